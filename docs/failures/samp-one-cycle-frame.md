# sampler decks: a one-cycle trial from a preconditioned operating point moved trip_dn

- Seen: a trial of the sampler decks that starts 1.7 ns into the two-cycle frame (an operating point holding
  each sampler's preconditioned state by .ic, the DUT deciding at its first edge; 1.75 ns instead of 3.95 ns)
  matched the two-cycle deck's trip_up within 0.1 mV and its rising aperture within 0.1 ps on mismatch
  samples, but trip_dn came out 0.89 mV off on tt sample 1 (0.08 mV on slow sample 2), and the falling
  aperture 1.0 ps off (hand runs build/h2/run/st3_tt_s1, st3_slow_s2 against build/base/model_tt and
  model_slow, 2026-12-20). An earlier form with S3 clocked 100 ps late was off by up to 3 mV.
- Cause: not isolated. The pins' mean over the 250 ps before the DUT's edge differed by 0.26 mV between the
  two frames at the same input (build/h2/run/pins_new, pins_old): the other samplers' kicks there follow
  decisions that the operating point sets differently from a cycle run through (the bias node did not move).
- Fix: none; the decks keep the two-cycle trial and end it 320 ps after the test edge instead (3.4 ns).
