# Firmware report: a margin called "found" on a bring-up that never swept

Seen: the first cut of the firmware's data-rate modes printed, for HR and FR, `margin_low = found` and
`margin_high = found` unless a flag said otherwise. Run on the logic from before the MODE register
(`bench/bringup/bringup.py the tt params.json of the clean-clone CI run of f942779 (its model bench) --mode hr --ppm 1000`, run folder build/co/bu_hr_nomode),
the firmware stopped at once with GQ_ERR_MODE_NOT_IN_EFFECT (MODE read back 0), with no lock and no sweep,
and its report still said both margins were "found".

Cause: the text turned the absence of a flag (margin_flags 0) into a claim; a report that never reached the
sweep has no flag either.

Fix: the text prints the flags as they are, `margin_not_measured`, `margin_low_at_least` and
`margin_high_at_least` (0 or 1), and no word of its own; a margin found is read from the status (GQ_OK, or an
error after the centre was chosen) and the edge fields, as in QR. The firmware's tests check the three lines.
