# Model front-end deck: no integrated noise figure

Seen: the first runs of bench/model/frontend.sp (tt, development) printed no fe_noise_mv: "vector
onoise_total is not available"; an earlier one also "Noise input source vsw has no AC value".

Cause: the sweep source had no AC value, which .noise needs as its input; then `setplot noise2` picked the
noise spectrum, not the integrated noise: ngspice numbers its noise plots over the whole session (a small
test deck with a tran, a dc and a noise had the integrated noise in noise3).

Fix: `AC 1` on the sweep source, and onoise_total read from the current plot right after the noise command
(the integrated noise is the last plot made).
