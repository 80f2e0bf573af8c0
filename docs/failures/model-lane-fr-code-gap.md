# Lane model: no reference code for FR at -1000 ppm when the crossing fell in a 2 ps gap

Seen: the second whole jitter-tolerance sweep (make jtol on the slow params.json of the clean-clone CI run of f942779 (its model bench), twelve frequencies, 26 minutes
of 2 processes) stopped with "no code puts the edge sampler on a crossing (the rotator table does not span a UI)"
from LaneModel.edge_code, called by track() for the loop's starting code, and wrote no results. Reproduced on FR at
-1000 ppm for a few amplitudes and start phases of the jitter (for example 2.79 UI pp at 4.45 MHz, phase 4 pi / 3).

Cause: FR's UI is the rotator's whole 2 ns period; at -1000 ppm the transmitter's UI is 2.002 ns, so the 64
codes span 2 ps less than a UI. code_at_phase looked for a code whose instant lies on a crossing and raised when
the crossing fell in that gap. Without jitter the FR start phase of the benches kept it out of the gap by chance;
the jitter moves the crossing at cycle 0 by J, which sometimes put it there.

Fix: where the table spans at least 99 % of the UI and the crossing lies in the gap, code 0 (the nearer end,
within 2 ps) is taken; a UI longer than the period by more than 1 % still raises
(tests/test_model_lane.py, test_edge_code_in_the_gap_of_a_ui_longer_than_the_period). The sweep now records a
search that raises as an error, writes every other result, and exits 1 (bench/model/jtol.py), so that one
failure no longer loses the rest.
