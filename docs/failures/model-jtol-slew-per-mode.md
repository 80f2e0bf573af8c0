# Jitter tolerance: one code a word is not the loop's slew in HR and FR

Seen: the expected low-frequency tolerance, (3,906 - 1,000) ppm / (pi f UI) from one code (31.25 ps) a word
(8 ns), assumes the loop steps in every word while it is behind. In HR a word holds 8 pairs and steps only when
more than three transitions vote alike; in FR, whose count carries over words, a step needs four transitions
(a word holds four bits).

Cause: the step rule (model.loop: early or late leading by more than three) against the pattern's transitions:
of PRBS7's words, 124 of 127 QR words have more than three transitions (3,814 ppm), about 66 % of HR words
(2,584 ppm), and FR steps once for each four transitions, 0.425 steps a word (1,661 ppm).

Fix: the expected line of each mode uses its own slew (model.jtol.slew_ppm, tests/test_model_jtol.py has the
known answers of alternating, constant and run-of-four patterns); the nominal 3,906 ppm line is printed beside it
(expected_nominal_ui_pp in the sweep's JSON). FR's headroom over +-1000 ppm is only 661 ppm, so its slew line is
about a quarter of QR's in time (2.10 against 8.96 ns pp at 100 kHz); the sweep (build/jtol, slow, model) found
3.49 ns pp for FR and 9.47 ns for QR there, FR's wider eye absorbing more of the error (docs/jtol.md).
