# Rotator: the selector without a cell still moves the clock

Seen (the extracted drawn rotator, loaded as ROT2; each octant boundary in two control words in the logic's
order, the selector changed while its pair has no cell):

- The boundary's intermediate word (the selectors of b - 1 with the cells of b) does not settle at code b's
  phase: CK sits 9 to 11 ps (tt) and 10 to 12 ps (slow) earlier than with b's own word, CKB 0 to 13 ps
  earlier, at all eight boundaries (the model's table deck, bench/model/rot_table.sp, hand runs in
  build/h1/tab2). The choice of the selector whose pair carries no tail current still moves the output by a
  third of a code. It lies between the two codes' phases, so it is no excursion by itself.
- When the even selector changes between its inputs S2 and S3 (boundary 39 | 40) or S3 and S0 (55 | 56),
  one CKB rising edge lands well outside the range from the old code's settled phase to the new code's. In
  the rotator row bench (bench/rows/rotator.sp, signoff sim in build/h1/row_tt and build/h1/row_slow), which
  crosses the sixteen boundaries at sixteen places in the period: 47.1 ps at 40 -> 39 (the selector's word,
  0.65 ns before that CKB edge) and 20.7 ps at 39 -> 40 at tt (47.2 and 20.4 ps at slow); every other
  crossing 7.1 ps or less. With all the controls of a boundary on one edge (the decode before it was
  sequenced; today's row deck's runs of the model bench in build/base, measured again by the new script) the
  same two crossings were the worst: 42.3 and 22.2 ps at tt, 42.1 and 21.9 ps at slow, and 0 -> 63 and 32 -> 31
  gave 15.6 to 19.4 ps, which the order removes (1.3 ps and 1.0 ps). The order therefore fixes the boundaries
  where the selector changed under a cell, but not the kick of the selector's own change at 39 | 40.
- Inner steps (cells only) going down, landing 0.2 to 0.3 ns before a CK or CKB edge, move that edge 9 ps
  (tt) to 14 ps (slow) beyond the two codes' range, in both orders (step_excursion_ps); cml_pi8's header
  names a tail dip when a cell's W falls.

Cause (not isolated by a run): in cml_sel4 and cml_pi8 the unselected pairs' sources float and their devices
feed through their gate-drain overlap (both blocks' headers say so). With no cell on the even pair, the even
selector's output still drives the eight cells' even-pair gates, whose feedthrough reaches the interpolator's
outputs: its phase pulls the blend, and its switching step, when the selector changes, kicks the next crossing.

Fix: none in the design here (the rotator's blocks are not this work's); a glitch (a missing or extra edge) was
not seen, code_step_glitches stays 0. The benches now measure it: a boundary's intermediate word is a dwell
of its own (idle_selector_shift_ps, the largest move), each code's phase is taken from its own word's dwell,
and each step's edges, from its first word to the next step, are judged against the old and new codes'
settled phases (boundary_excursion_ps, per crossing boundary_excursion_OLD_NEW_ps). A first cut of the table
merged the intermediate dwell into its code's: code 0 came out 4.5 ps off (c0_repeat_ps), and CKB at codes 40
and 56, measured 2.4 ns after the selector's kick, 4 ps early: the table now counts the edges after a
boundary's second word from 6 ns.

Since (2026-12-21): the kick of the selector's own change at 39 | 40 and 55 | 56 was mostly SE3 coupling
onto IB in the layout, then the tail's collapse mid-change and the interpolator's break-before-make when a
W falls; all three are fixed (docs/failures/rot-sel4-boundary-kick.md). The idle selector's steady shift
of the phase remains (idle_selector_shift_ps about 17.6 ps at slow in the rotator row bench).
