# samp-noise-deck: three faults of the first sampler_noise deck (bench failures, not the circuit)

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
