# samp-bench-first-run: the sampler bench's first runs lost a vector and let a neighbour see the preconditioning

- Seen: the first run of bench `sampler` at tt (signoff sim, two mismatch samples before it was stopped) logged
  "vector vsup is not available" after the first trial, and printed no clk_rise_ps, aperture or kickback
  figures (the print line that held them failed); trip and resolve figures were printed.
- Cause: (1) `destroy all` after each trial removes every plot's vectors, the operating point's too, so a
  value kept as a vector (`let vsup = v(vdd)`) was gone at the next use. (2) The preconditioning pulse on the
  pads lasted until 2.0 ns; the sampler clocked 1000 ps before the DUT (D3, on the complement of the DUT's
  clock) samples at about 2.08 ns, while the pins were still settling from the preconditioning, and its
  precharge starts exactly at the DUT's test edge, where its kick follows its own decision. The DUT's trip
  search would then have counted that sampler's history as the DUT's.
- Fix: values that outlive a trial are shell variables (`set name = $&vector`); the preconditioning ends at
  1.7 ns, so every sampler clocked between it and the DUT's test edge decides on the test value. Run since:
  bench sampler, slow, 16 samples (build/samp/sampler_slow, 2026-12-19, schematic: every search bracketed,
  every figure printed); the tt and fast runs of the earlier session kept no run folder.
