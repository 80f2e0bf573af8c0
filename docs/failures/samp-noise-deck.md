# samp-noise-deck: four faults of the first sampler_noise deck (bench failures, not the circuit)

- Seen: bench sampler_noise at tt: (1) "doAnalyses: TRAN: Timestep too small; initial timepoint" in every
  transient; (2) "vector onoise_total.m.xnz.xmt... is not available"; (3) "vector noise_xmt_share is not
  available".
- Cause: (1) the 1 GH inductors that hold the StrongARM's inner nodes for the noise analysis stall a
  transient (their companion conductance is about 1e-22 S at a 0.5 ps step); (2) ngspice keeps each device's
  noise contribution only when the `noise` command has its points-per-summary argument; (3) a vector made in
  the plot noise2 is not seen from noise1.
- Fix: the inductors are 1 nH (a short, on the noise instance only) through the transients and are altered
  to 1 GH before the operating point and the noise analysis; `noise ... 1`; values passed between plots as
  shell variables. The deck has run since at tt, slow and fast.
- Seen later (bench sampler_noise, fast, build/samp/noise_fast, 2026-12-19, schematic): "the impulse
  response is not linear: ratio 0.944381", so noise_uv_rms = failed; tt and slow passed (0.9998, 1.000).
- Cause: at fast the latch regenerates so quickly that a 0.1 mV, 4 ps probe is already compressed in AN - AP
  300 ps after the edge; the check (within 5 % of linear) is right to refuse it.
- Fix: the probe is 20 uV (area 20 uV x 4 ps). Runs since (2026-12-19, schematic): fast isf_linearity
  0.988, noise_uv_rms 596.7 (build/samp/noise_fast2); tt 0.99998, 628.9 (build/samp/noise_tt2, against
  628.6 with the 0.1 mV probe); slow 1.000, 689.2 (build/samp/noise_slow2, against 688.7). Every
  analysis on SPARSE 1.3 (the log's solver line), none on KLU.
