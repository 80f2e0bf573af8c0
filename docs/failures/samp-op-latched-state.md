# sampler decks: the operating point latched a StrongARM the wrong way

- Seen: bench/model/sampler_trip.sp's first form (hand runs at tt without mismatch, build/h2/run/f17_tt0,
  2026-12-20), which starts each trial from an operating point with the DUT's clock high: with -150 mV of
  preconditioning at the pads (a decision 0), the operating point had the DUT and the other samplers whose
  clock was high at AN = 0, AP = VDD (a decision 1), and trip_up / trip_dn came out -1.0 / +1.0 mV instead of
  positive / negative (the hysteresis of the wrong sign).
- Cause: a StrongARM latched with CLK high is a regenerative loop at DC: it has a second stable solution
  against its input, and the operating point's start found that one.
- Fix: in that form the latched samplers' AN and AP were set with .ic (the direction of the
  preconditioning), and the SR latches of the samplers that precharge at t = 0 likewise; the operating point
  then held them (f17c_tt0: +0.86 / -0.86 mV, against +0.71 / -0.71 mV from the two-cycle deck, today_tt0).
  The decks then went back to the two-cycle trial, whose operating point has every clock low and no latched
  StrongARM (samp-one-cycle-frame, a one-cycle trial from a preconditioned operating point moved trip_dn).
