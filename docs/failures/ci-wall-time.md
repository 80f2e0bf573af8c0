# CI: 70 to 86 minutes against the 30 that it aims at

Seen: `bash .ci/run` on a clean clone of commit 7e906cb (2026-12-19, 8 cores) took 4,225 s: install, build
and tests about 6 minutes, giquart's spec check 2,091 s, its faults check 1,680 s, the rotator's
configuration 383 s. It passed (SIGNOFF OPEN on both configurations, every failure on the pending list).

Cause: the benches share no results, so each lane corner runs the model's block simulations again (13 to 14
minutes on two ngspice slots) before its transistor deck (9 to 10 minutes), beside the model bench's own
three corners; and the fault on row tracking_ber reruns the model bench at all three corners, which signoff
ran after the spec check (28 minutes for the faults).

Not fixed yet. What would cut it without easing anything: the sampler row deck's resolve-time runs, which
the model does not use, skipped when the model bench runs it (a deck switch; about a third of the model's
block-run time); a third ngspice slot in the model bench; a tracking_ber fault aimed at a block run that
the model reads early, so that it fails fast. Each needs a rerun of the model bench at every corner.

Seen again: on a clean clone of commit 64513c7 (the rotator drawn and extracted in all four positions,
2026-12-19) CI took 5,140 s: giquart's spec check 2,704 s, its faults check 1,954 s, the rotator's
configuration about 7 minutes (its row 408 s, its layout fault 5 s). The extraction adds about a fifth to
each transistor deck (2.1 to 2.5 CPU s a bit against 1.6 to 2.0) and to the model's rotator and supply runs;
the three lane corners and the model bench then share the 8 cores. A second run, of commit 1670097, took
5,675 s (spec 3,028 s, faults 2,102 s). Still not fixed.

Seen again, with the firmware's bring-up in the model bench and the logic's flow added: CI of 5638a82
(2026-12-19) took more than 92 minutes (its log went with its clone before the last line was read) and
ended red: giquart's spec check passed 17 of 17 items in 2,743 s
(the flow bench 16.3 minutes on 3 threads beside the lanes), but its faults check (2,398 s) failed the
fault c2c_ck_pullup_length. signoff ran that fault's model bench at tt, slow and fast one after another (19
minutes each on two ngspice slots); at tt it gave log10_ber -2.74, a clear fail, but at slow the bring-up
firmware returned GQ_ERR_NEVER_CLEAN (the patched converter closes the eye there too), bench/bringup/bringup.py
exited 1, the model bench with it, and signoff counts a run that gives no value as an error, not as the
row going from pass to fail. Fixes (commit after 5638a82): bringup.py exits 2 on a firmware error, apart
from a failed build or simulation (1), and the model bench then keeps its estimates and gives no
lock_time_us (row reset_to_centred has no figure and fails, the other rows keep theirs); and the model
bench runs four ngspice slots instead of two, so that a corner's block runs are bounded by the rotator run
(about 11 of the 19 minutes when the machine is otherwise idle, as in the faults check).

Then the clean-clone CI run of de22f75 (started 17:45, 2026-12-19): its spec check ended ERROR, 11 of 17
items, in 3,997 s: every lane corner passed the bench's 60-minute time-out. With four slots, the three
lanes' model steps (12 ngspice runs) ran beside the row benches and then the model bench's three corners
(12 more) on 8 cores, load average 17: the lanes' model steps alone took 2,382 to 2,524 s of wall time
(3,884 to 4,308 s of CPU), against about 14 minutes of wall time before, and their transistor decks could
not finish in the hour. The rows from the other benches (rotator, supply, sampler, model with the bring-up,
logic, flow) passed. Fix (the commit after 67c6259): two slots again, as in every CI run that passed its
spec check, and the lane bench's time-out 90 minutes instead of 60 (a run limit, not a limit of the
specification). Not rerun in this session: a whole CI run takes 90 to 100 minutes and the session ended
first; the run of de22f75 was ended by its process ids during its faults check, before the session's end
(the c2c fault's model bench at tt and slow had not finished).

Seen again after the short model decks (2026-12-20): the clean-clone CI run of 45ec432 (this machine, 8
cores, nothing else running but for the last 15 minutes: a logic bench, two placement runs and a pytest run
of the next change) started 03:12:23 UTC. Build and pytest (442 passed, 2.7 minutes) ran beside the two
signoff runs; signoff/rotator.toml ended SIGNOFF PASS at 19 minutes. giquart's spec check: signoff started
its benches in the order of the locked rows (the lanes' and the row benches first, the model at 20 minutes,
the logic, and the flow, whose rows come last, at 29 minutes), eight at a time, while each lane and model
bench ran its four block slots: load 15 to 20 for the first 30 minutes. Lanes 45 to 50 minutes wall each
(the model step 17 to 22 minutes, 1,500 to 1,960 CPU s, against about 7 minutes and 1,413 CPU s at load 5;
the deck 27 to 28 minutes, 1,044 to 1,192 CPU s, 3.5 to 4.0 CPU s a bit against 2.1 to 2.5 idle); model
benches 7 to 11.5 minutes; the flow 35.7 minutes on its three threads. Every lane row met (0 errors in 264
bits at each corner; eye 0.953 / 0.956 / 0.951 UI; 7.22 pJ/bit at tt; model agreement 0.17 / 3.62 / 2.20 %),
sampler_resolve, tracking_ber, reset_to_centred and the logic rows met; rotator_inl and supply_sensitivity
gave no value: their decks at slow passed their limits of 25 and 12 minutes at that load (the same rotator
deck finished in the rotator configuration's run: 1.614 degrees); the flow's setup row missed (-0.9079 ns at
slow, docs/failures/flow-rot-ctrl-half-period.md): spec 14 of 17 items. The faults check began at 62.5
minutes and passed 1 of 3 in 1,090 s: the supply fault could catch nothing (its row had no clean figure), the
converter fault gave no catch (docs/failures/c2c-fault-firmware-centre.md). CI's wall time 4,829 s, exit 1.
Fix of the limits (the commit after it, not run whole): rotator 60, supply 40, lane 90, model 40, flow 60,
sampler 15 minutes, above what that run saw. The machine's
CPU over the first 80 minutes of the run: about 29,600 CPU s (/proc/stat), some 490 CPU minutes, of which
some 40 were the next change's runs: far over the 200 CPU minutes aimed at, and the contention itself (load
15 to 20 on 8 cores) makes each run's CPU time 1.4 to 2.5 times its idle figure.

What stands in the way of 30 minutes (not fixed): signoff starts the flow last (the locked rows' order) and
runs at most eight benches at once, so the flow's 15 to 36 minutes follow the lanes' start instead of running
beside them; the faults check runs only after the whole spec check; the three lanes each repeat the model's
block runs (now some 10 idle CPU minutes a corner, where 8 were aimed at: the eight sampler samples are the
largest part); and the lane's deck itself is 11 to 13 CPU minutes a corner on one thread. Candidates: signoff
run -j with more benches than cores (the flow then starts at once), fewer sampler trials, the faults aimed at
one-corner rows.

Then, with the flow's timing fixed and the converter fault's model bench giving a figure at slow: the
clean-clone CI run of 8d38598 (2026-12-20, this machine, 8 cores, nothing else running) took 1,746 s (29.1
minutes) and ended green, SIGNOFF PASS on both configurations; the machine's CPU over it, 11,517 CPU s (192
CPU minutes, /proc/stat). Each bench's wall and CPU time: docs/lane-cost.md, "CI, bench by bench". Nothing
in the benches' work changed against 45ec432 that would cut its cost; what made the difference is the
machine: no other runs beside it, so the lanes took 20 to 22 minutes instead of 45 to 50 (1.60 to 1.89 CPU s
a bit against 3.48 to 3.97), and the faults check took 350 s (its converter fault's three model runs in
parallel, 2.4 to 3.4 minutes each) instead of 1,090 s. Fixed for an idle machine, with little to spare: the
spec check ends at 22.5 to 23.2 minutes (the fast lane, then the flow, which signoff starts at 15.6 minutes),
and the faults check follows it. What stands in the way of more margin is as above: the order in which
signoff starts the benches, the faults check after the spec check, and the model's block runs repeated by
each lane.

And with load: the same commit's CI on a fresh clean clone with eight CPU-bound processes beside it (`yes >
/dev/null`, this session's own, ended by their ids afterwards) took 2,949 s (49.2 minutes), green, SIGNOFF
PASS on both configurations, the same figures to the last digit; every bench below half its `minutes`
(docs/lane-cost.md). On a machine with two cores alone the 192 CPU minutes would need about 96 minutes at
the least, inside CI's 120-minute limit but close to it; not tried.
