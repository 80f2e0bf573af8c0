# Lane in HR and FR: the make target stopped before printing the figures

Seen: the first `make lane-hr` and `make lane-fr` (build/lane_hr, build/lane_fr, 2026-12-20, tt) ran the deck to
its end and the lane printed every figure (0 errors in 264 and 266 bits), but make stopped with "Error 1" after
`signoff sim` and never reached the lines that print the figures and the run's cost. signoff had judged the rows
prbs_errors, prbs_bits, eye_width and energy_per_bit met, and model_agreement "not measured: no line
'margin_error_pct = number' was printed", and exited 1 for that row.

Cause: below the quarter rate the lane does not run its margin step (bench/model/margin.py measures the quarter
rate's four data samplers at 2 Gb/s and has no mode), so the row model_agreement has no figure in a lower mode,
and the recipe took signoff's exit status as the target's.

Fix: the recipe keeps signoff's output (RUN.log beside the run folder) and its exit status, prints the knobs,
the figures and the cost from the run folder, and then fails when any row other than model_agreement is not
met, or when the lane printed no figures; with model_agreement alone unmeasured it says so and succeeds. The
margin in HR and FR is left not done: it needs a mode in the model's margin and in its bench script.
