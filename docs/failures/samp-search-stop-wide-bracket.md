# sampler decks: the secant searches stopped on a wide bracket

- Seen: the sampler trip deck's and the sampler row's bracketed secant searches (ended when two successive
  estimates agreed within 0.025 mV at the pads or 0.1 ps) gave, against searches run down to 0.01 mV and
  0.02 ps on the same mismatch samples, apertures up to 0.54 ps off (slow sample 6, rising step: 30.06 ps
  against 30.60; tt samples 2 and 5, falling step: 0.27 and 0.33 ps) and trip points up to 0.36 mV off (slow
  sample 6, trip_up); at fast up to 1.9 ps and 0.45 mV (sample 2, hand runs build/co/h/fold_s2 against
  tf_s2, on the model bench's headers switched to fast). The model bench's reference runs build/base/model_slow and model_tt (sampler_sN) against
  the hand runs build/co/h/ts_s6, tt_s2 and tt_s5 (schematic, 2026-12-21).
- Cause: two estimates can agree while the bracket is still 3 to 5 ps (or a few mV) wide: each is the ends'
  interpolation at an early readout of the latch's differential, where the latch's own offset (AP - AN at
  some -5 mV for the first 200 ps at slow, whatever the input: build/co/h/rd_s5) outweighs the input's part,
  so both land on the same wrong point.
- Fix: the searches now end on a closed bracket (the two decisions' latest trials within 0.15 mV at the
  pads or 0.5 ps) or on a trial within a quarter of that from its own estimate read where the readout's
  slope is steep enough that the offset moves it by less; see the decks' comments. The new figures lie
  within 0.08 mV and 0.21 ps of the fine searches on those samples (0.005 mV and 0.16 ps at fast).
- Also seen: near an aperture's flip the decision is not a clean function of the step's time at the 0.1 to
  0.2 ps level (slow sample 3: decision 0 with the step at 3.11524 ns in one run, decision 1 at 3.11509 and
  3.11516 ns in another, build/co/h/w4s_s3 and ts_s3), as each step time moves the transient's time
  points; an aperture is not worth resolving finer than that.
