# Model bench block runs: what a larger time step moved (front end, sampler noise)

Seen (hand runs of the model bench's decks at tt and slow on the schematic cells, build/h7, 2026-12-20, while
making the front-end and sampler-noise runs short):
- Front end (bench/model/frontend.sp): the transient at a 10 ps maximum step (gear, KLU) instead of 4 ps
  moved the pads' pulse: its rising edge 2.5 ps (at half its peak), its main cursor -2.4 mV and the cursor
  before it +2.5 mV (of a 570 mV peak), and the clock buffer's delay +0.16 ps; the cursors after the main one
  held within 0.03 mV. At 6 ps (15 to 25 % less CPU) the main cursor moved -1.0 mV and the cursor before it
  +1.0 mV (1.2 to 2.3 mV) at tt and slow. KLU against SPARSE at the same 4 ps step changed no printed digit.
- Sampler noise (bench/model/sampler_noise.sp): with the window's transients at 2 ps maximum step (1 ps
  output) instead of 1 ps (0.5 ps), teff held within 0.2 %, but the window's centroid moved +0.28 ps (tt) and
  +0.22 ps (slow), and with it the bias point at which the noise is taken: XP/XN fall fast there, vx_v read
  17 mV (tt) and 8 mV (slow) lower, the flicker share fell from 15.1 to 13.8 % (tt), and noise_uv_rms fell
  0.58 % (tt) and 0.64 % (slow). Running the bias point's own transient at the fine step did not bring it
  back (the centroid comes from the scan). 1.5 ps (0.5 ps output) put the centroid at +0.35 ps: the
  centroid scatters with the step rather than converging.

Cause: the channel ladder's 30 ps transmitter edges need the small step (gear's damping at 10 ps smears
them); the noise figure's bias point is an instant in a fast transient, so a fraction of a picosecond of the
centroid is a few millivolts of bias.

Fix: the front end keeps 4 ps (on KLU, the dc sweep and .noise before it on SPARSE); the sampler noise deck
keeps 2 ps for its scan and states its noise figure as +-1 % of the step's scatter. The two shortened decks
together (this and the front end's 64 PRBS bits) moved the model's margin_ui by -0.0004 UI at tt and
-0.0005 UI at slow (bench/model/estimate.py at fixed data offsets 0, run folders build/h7/mc).
