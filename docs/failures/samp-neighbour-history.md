# samp-neighbour-history: the sampler's trip point depends on the other samplers' previous decisions

- Seen: bench sampler, slow, 16 mismatch samples (build/samp/sampler_slow, 2026-12-19, schematic): hyst_mv (trip point after a decision 0 less the trip point
  after a decision 1, at the pins) from -4.94 to 0 mV, mean -1.97 mV: the decision leans towards changing.
  At slow without mismatch the same deck gives -0.55 mV; a scratch copy of the deck with the seven other
  samplers taken off the input nets gives -0.08 mV, which is one bisection step (0.08 mV), i.e. none. At tt
  without mismatch: +1.41 mV with the other samplers. (These three runs without mismatch and the scratch copy
  kept no run folder; they were not repeated.)
- Cause: not the sampler alone (its own memory, the SR latch, stays below the step); the other samplers on the
  shared inputs. The preconditioning cycle sets their previous decisions too, and whether each of them flips
  on the test value depends on that. The likely path, not isolated here: the sampler clocked 250 ps earlier
  (E1 for D1) sees an input near its own trip point, resolves slowly, and its regeneration and output flip
  fall in the DUT's aperture, with a kick on the shared inputs (kickback_mv, 2.1 to 3.6 mV differential at
  slow) whose sign follows its history. In the lane the same coupling is data dependent.
- Fix: none in the circuit within this task (the row sampler_resolve holds: 260.4 to 268.5 ps at slow over
  the 16 samples, build/samp/sampler_slow). The bench
  keeps the other samplers, since they are the real load; it prints trip_mv as the mean of the two trip
  points and hyst_mv beside it, so that the statistical model can carry hyst_mv / 2 as a data-dependent
  input error of each sampler.
