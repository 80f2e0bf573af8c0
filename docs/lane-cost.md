# Lane cost

What the transistor lane (bench `lane`) costs on this machine, what was tried to bring a corner's whole bench
under 25 minutes, and how the figures of the settings chosen hold against a tight-tolerance run. Every
figure here is from the schematic (every block as its hand-written schematic, kit devices, estimated wire
loads; nothing extracted), at tt unless a corner is named, run on 2026-12-19. The machine is shared (8 cores,
load average 6 to 10 during these runs), so wall times run 5 to 25 % above CPU times.

## How it is counted

- **CPU s a bit**: the CPU seconds of the ngspice run of the transistor deck (the lane driver reads its
  finished child's time from /proc; `cost.txt` in the run folder and the bench's stderr) over the bits sent.
  It leaves out the model bench and the logic, which the whole bench runs first (their times are in
  `cost.txt` too).
- **Full runs** are `signoff sim signoff/giquart.toml lane --corner tt --out build/lane/RUN -j 1` with
  `GIQUART_SIM` naming the settings (bench/lane.tcl, `lane_settings`) and, for the runs before the logic's
  codes were wired in, `GIQUART_CODES=tests/cases/lane_codes.txt` (code 58, offset 0 at tt; the deck alone).
- **Probes** are 64-bit (34 ns) hand runs of the same deck (a script that sources bench/lane.tcl and calls
  its steps) in build/lane/probe_NAME. They ran without signoff's ngspice start-up file (SPICE_USERINIT_DIR,
  `ngbehavior=hsa`), which made ngspice's subcircuit and parameter expansion take 39 to 57 s instead of 2 s
  (docs/failures/lanecost-hand-runs-spiceinit.md): they are compared by time points, Newton iterations and
  ngspice's own transient analysis time, not by their total CPU time.

## Where the time goes

From ngspice's own accounting (`rusage all` at the end of each run's ngspice.log): on SPARSE (the reference
run) a Newton iteration costs 7.9 ms of device load, 5.3 ms of factorization and 1.2 ms of solve; on KLU
(run klu, the same ladder and step settings) 6.1 ms, 0.8 ms and 0.2 ms. So on KLU three quarters of the
transient time is the load of the deck's 1,500 or so BSIM4 devices, at 3.8 Newton iterations a time point.
Half the steps are the 10 ps maximum step and another tenth are under 2 ps (the bench phases' and the
transmitter's breakpoints). Beyond the solver, the levers are the number of time points and iterations and
the cost of a load.

## Settings tried

Full runs (308 bits sent and window 20 to 152 ns unless said, 264 bits compared; code file, code 58):

| settings | solver, options | channel | step / max | CPU s | CPU s a bit | time points | bits, errors | eye UI | eye at +-20 mV UI | pJ/bit | run folder |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first_cut (before this work) | SPARSE, gear 2 | RLGC ladder | 2 ps / 10 ps | about 1,950 for 172 ns | about 7 (5.7 to 7) | | 296, 0 (the older, longer window) | 0.959 | (not measured then) | 7.006 | the last run before this work (62 min wall), folder not kept; not rerun |
| reference | SPARSE, gear 2, reltol = 1e-4 | RLGC ladder | 2 ps / 10 ps | 2,792 | 9.07 | 56,647 | 264, 0 | 0.9550 | 0.9416 | 7.056 | build/lane/ref_tt (51.6 min wall) |
| klu | KLU, gear 2 | RLGC ladder | 2 ps / 10 ps | 599 | 1.95 | 21,115 | 264, 0 | 0.9596 | 0.9464 | 7.039 | build/lane/klu_tt |
| fit + bypass | KLU, gear 2, bypass = 1 | vector fit | 2 ps / 10 ps | 370 | 1.20 | 20,118 | 40 received: failed | | | | build/lane/fastA_tt (docs/failures/lane-bypass.md) |
| fit (308 bits) | KLU, gear 2 | vector fit | 2 ps / 10 ps | 527 | 1.71 | 20,384 | 264, 0 | 0.9560 | 0.9427 | 7.039 | build/lane/fastB_tt |
| **fast** (300 bits, window 16 to 148 ns) | KLU, gear 2 | vector fit | 2 ps / 10 ps | 508 | **1.69** | 19,869 | 264, 0 | 0.9543 | 0.9427 | 7.043 | build/lane/fastC_tt (8.6 min wall) |
| trap (300 bits, 16 to 148 ns) | KLU, trapezoidal | vector fit | 2 ps / 10 ps | 491 | 1.64 | 19,284 (0 rejected) | 264, 0 | 0.9521 | 0.9413 | 7.042 | build/lane/trap_tt |
| step20 (300 bits, 16 to 148 ns) | KLU, gear 2 | vector fit | 2 ps / 20 ps | 504 | 1.68 | 19,301 (3,332 rejected) | 264, 0 | 0.9539 | 0.9421 | 7.047 | build/lane/step20_tt |

The same runs measured over the fast settings' window (16 to 148 ns, 264 bits; bench/measure/lane_report.py
on the run's lane.raw):

| run | bits, errors | eye UI | eye at +-20 mV UI | pJ/bit |
|---|---|---|---|---|
| reference | 264, 0 | 0.9524 | 0.9416 | 7.046 |
| klu | 264, 0 | 0.9573 | 0.9464 | 7.043 |
| fit (308 bits) | 264, 0 | 0.9543 | 0.9427 | 7.043 |

The fit's 308-bit run over this window gives the fast run's figures to the last digit: a run's length does not
move them.

Probes (64 bits, hand runs; see above):

| probe | change | time points (rejected) | Newton iterations | transient analysis s | run folder |
|---|---|---|---|---|---|
| klu_ladder | KLU on the ladder | 4,578 (79) | 17,227 | 130 | build/lane/probe_klu_ladder |
| klu_fit | the first fit, 1 pF states | 8,104 (1,049) | 27,269 | 234 | build/lane/probe_klu_fit |
| fit14_ms10 | the fit with 10 fF states | 4,397 (62) | 16,797 | 98 | build/lane/probe_fit14_ms10 |
| fit14_ms20 | same, 20 ps maximum step | 4,123 (678) | 16,450 | 96 | build/lane/probe_fit14_ms20 |
| fit14_rel2 | same, reltol = 2e-3 | 4,286 (0) | 16,036 | 108 (a loaded moment) | build/lane/probe_fit14_rel2 |
| fit14_bypass | same, bypass = 1 | 4,418 (88) | 16,994 | 89 | build/lane/probe_fit14_bypass |

What each showed:

- **KLU** (`.options klu`): a factorization seven times cheaper an iteration than SPARSE's on this matrix
  (0.8 ms against 5.3 ms): 1.95 CPU s a bit against about 7 on SPARSE at the same tolerances, the largest single saving. The
  tight reference stays on SPARSE: on KLU its start fails (docs/failures/lanecost-ref-klu-start.md).
- **The channel as a vector fit** (bench/parts/channel_fit.sp, written by bench/channel_fit.py): the
  ladder's 4-port S-matrix from ngspice .ac, the transmission terms' 180 ps taken out and carried by lossless
  T lines (`rel=10`) behind the fit, 4 real poles and 13 complex pairs (the fastest at 31.6 GHz), a constant
  term; the largest error of any of the 16 terms to 30 GHz is 1.1e-3, SDD21 -4.10 / -6.39 / -10.96 dB at 1 / 2 /
  5 GHz against the ladder's -4.10 / -6.38 / -10.97. Its pulse at the lane's 10 ps maximum step is within 2 %
  of the FFT of the ladder's SDD21 (tests/test_channel_fit.py). It replaces some 1,350 circuit equations of the
  ladder's 8,663 and saves about a quarter of the transient analysis time in the probes, 12 % of the whole
  run's CPU in the full runs (527 s against 599 s). With 1 pF state nodes it first doubled the time points
  (docs/failures/lane-fit-state-cap.md); with 10 fF it does not. Its eye is 0.003 UI below the ladder's.
- **Maximum step 20 ps**: 18 % fewer points in the settled part of the probe but ten times the rejected
  points; over the whole run 3 % fewer time points, 3,332 rejected, as many Newton iterations (76,779
  against 76,559) and the same CPU time: no saving. Most steps are held near 10 ps by the truncation error
  itself, not by the maximum step.
- **The trapezoidal rule**: 3 % fewer iterations (74,458) and 3 % less CPU than gear order 2, with figures
  as close to the reference (eye 0.0003 UI below it over the same window). Not taken: the saving is within
  the machine's run-to-run spread, and the three corners had been run on gear order 2 when it was measured.
- **reltol = 2e-3**: 5 % fewer iterations; not taken.
- **bypass**: 13 % less load time an iteration in the probe, then lost the rotator's clocks in the full run
  (docs/failures/lane-bypass.md): never.
- **Shorter settling**: the sampler inputs' zero crossings against those of the same bits two PRBS7 periods
  (254 bits) later, in the klu run: up to 18 ps apart at 2 to 6 ns, 7.2 ps at 10 to 14 ns, 5.0 ps at 14 to
  18 ns, 2.6 ps at 18 to 22 ns, under 2 ps after 22 ns (the neighbour step at 60 ns moves them by under
  0.3 ps). The eye over a window starting at 16, 14 and 12 ns (and ending 4, 6 and 8 ns earlier, as a shorter
  run would) is 0.0023, 0.0043 and 0.0090 UI below the one from 20 ns; errors 0 and energy within 0.4 % in
  each. The fast settings start at 16 ns and send 300 bits (window 16 to 148 ns, 33 CLK250 cycles, 264 bits).

## The settings chosen: fast

KLU, gear order 2, 2 ps print step and 10 ps maximum step, default tolerances, the vector-fitted channel,
16 ns of settling, 300 bits. Against the reference (both at tt on the code file's code 58, offset 0; the
reference's raw file measured by the same bench/measure/lane_report.py and bench/model/margin.py with the
model parameters of build/lane/int_tt):

| figure | reference, window 20 to 152 ns (its own) | reference, window 16 to 148 ns | fast (16 to 148 ns) | fast against the reference's own | fast against the same window | bar |
|---|---|---|---|---|---|---|
| bits_checked, bit_errors | 264, 0 | 264, 0 | 264, 0 | same | same | the same errors |
| eye_width_ui | 0.95498 | 0.95243 | 0.95434 | -0.0006 UI | +0.0019 UI | within 0.01 UI |
| eye_width_20mv_ui | 0.94156 | 0.94156 | 0.94270 | +0.0011 UI | +0.0011 UI | (within 0.01 UI) |
| energy_pj_per_bit | 7.0557 | 7.0458 | 7.0430 | -0.18 % | -0.04 % | within 2 % |
| transistor_margin_ui (code 58) | | 0.37777 | 0.37861 | | +0.2 % | (no bar) |
| CPU s a bit | 9.07 | | 1.69 | 5.4 times less | | |

The sampler inputs' 139 zero crossings from 16 ns on are 0.90 ps later on the fast settings than on the
reference (1.17 ps at most). The ladder on KLU at default tolerances (run klu) lies farther from the reference
than the fit does: its eye is 0.0049 UI above it over 16 to 148 ns, the fit's 0.0019.

## The whole bench at each corner

The lane now runs the model bench (bench/model.tcl, its block simulations two at a time), the logic on the
model until locked (bench/logic/lock_codes.py), the transistor deck on the logic's own controls, and the margin
comparison (bench/model/margin.py), in that order:

Run as `signoff sim signoff/giquart.toml lane --corner CORNER --out build/lane/int_CORNER -j 1` on the fast
settings, one corner after another's model bench had finished (so that at most three of these simulations ran
at once on this shared machine: tt from 04:22, slow from 04:46, fast from 04:59 UTC, 2026-12-19). The code is
the one the logic held on the corner's model: the lower median (32nd of 64 sorted) of ROT0's code over the
64 words from the first word in which the sequencer is in TRACK (LOCKED), and the rotator controls are the
logic's own outputs rot_se/rot_so/rot_w with that code forced (bench/logic/lock_codes.py; bench/codes.py
--lock writes the control sources bit for bit from them and refuses them unless they decode to the code's
four rotator codes).

| corner | code, offset (lock time) | bits_checked, bit_errors | eye_width_ui | eye at +-20 mV UI (+20 / -20) | energy_pj_per_bit | model margin UI | transistor margin UI | margin_error_pct | model bench wall | deck: CPU s, CPU s a bit, time points | whole bench wall (signoff) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 57, 0 (129 words) | 264, 0 | 0.9525 | 0.9411 (0.9436 / 0.9411) | 7.038 | 0.4271 | 0.4571 | 6.55 | 829 s | 562, 1.87, 19,916 | 23.5 min (1406 s in the driver) |
| slow | 4, 0 (129 words) | 264, 0 | 0.9554 | 0.9449 (0.9467 / 0.9449) | 6.571 | 0.4189 | 0.4162 | 0.65 | 782 s | 487, 1.62, 19,589 | 21.4 min (1281 s) |
| fast | 60, 0 (129 words) | 264, 0 | 0.9509 | 0.9387 (0.9416 / 0.9387) | 7.753 | 0.4284 | 0.4161 | 2.98 | 827 s | 602, 2.01, 21,562 | 24.0 min (1439 s) |

Run folders build/lane/int_tt, build/lane/int_slow, build/lane/int_fast (each with cost.txt, model/, logic/,
lane.raw). The logic ran 6 to 8 s a corner. Eye plots: docs/plots/eye_tt.png, eye_slow.png, eye_fast.png
(window 16 to 148 ns).

A corner's whole bench now takes 21 to 24 minutes on this machine, of which the model bench's block
simulations are 13 to 14 minutes; the transistor deck costs 1.6 to 2.0 CPU s a bit (8 to 10 minutes), against
about 7 CPU s a bit (about 40 minutes) before. The spread of the deck's CPU time between runs of the same
settings (508 s and 562 s at tt, within 0.3 % of each other's Newton iterations) is the shared machine's load.

## With the drawn rotators extracted

The same bench with the rotator drawn (layout/rotator.tcl) and simulated as its extraction (capacitance
only, 768 wire capacitors a rotator) in all four positions, from `bash .ci/run` on a clean clone of commit
64513c7 (2026-12-19; the three corners' lanes ran together with the other benches, so the walls are of a
loaded machine):

| corner | code, offset | bits_checked, bit_errors | eye_width_ui | eye at +-20 mV UI | energy_pj_per_bit | model margin UI | transistor margin UI | margin_error_pct | model bench wall | deck: wall, CPU s a bit, time points | whole bench wall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1, 0 | 264, 0 | 0.9518 | 0.9393 | 7.221 | 0.3759 | 0.4011 | 6.28 | 1802 s | 752 s, 2.28, 19,786 | 2568 s |
| slow | 59, 0 | 264, 0 | 0.9560 | 0.9450 | 6.736 | 0.3951 | 0.4087 | 3.34 | 1716 s | 725 s, 2.14, 19,589 | 2453 s |
| fast | 6, 0 | 264, 0 | 0.9509 | 0.9385 | 7.950 | 0.4275 | 0.4385 | 2.50 | 1871 s | 821 s, 2.54, 21,621 | 2702 s |

The extraction costs the deck about a fifth more CPU a bit (2.14 to 2.54 against 1.62 to 2.01). The same
bench at tt run before that CI run (build/lane/tt, with fewer runs beside it) gave the same figures to the
last printed digit and the same 19,786 time points, at 2.19 CPU s a bit and 1,794 s wall in all (the model
bench 1,120 s of it).

## The model's block runs, short (2026-12-20)

Benches share no results, and the lane is the model bench going on, so every corner runs the model's block
simulations twice (the model bench and the lane's first step), and the faults check runs the model bench
again at every corner for the converter fault. Those runs are now plain decks of their own, each as short as
its figures allow; the row benches keep their own decks (rotator up-and-down sweep and glitch count, supply
sixteen codes and three supplies, sampler resolve part), now on KLU with the largest step that holds them.

What each model deck is now (comments in each deck give the reasons):

| run | deck | what changed | CPU before / after, loaded machine (tt; slow) | figures against today's decks |
|---|---|---|---|---|
| rotator | bench/model/rot_table.sp (bench/measure/rot_table.py) | one sweep up through the 64 codes and the wrap (72 control words, 359 ns) for the 128 changes of 8 ns and 40 ns of settling of the row deck; an `.ic` of the converter's inputs from the operating point (20 ns start); 4 ns a code, 10 ns after a boundary; KLU, 10 ps | about 1,830 / 256 s; 1,830 / 236 s | INL 1.91 / 1.61 deg against 2.05 / 1.64 (the row deck's mean of its up and down sweeps, what the model took), DNL 1.63 / 1.28 against 1.66 / 1.38 (tt / slow): within 0.2 deg; per code CK within 1.1 / 2.1 ps, CKB within 3.5 / 3.6 ps (the row deck's own up and down values differ by up to 5.6 ps at code 39) |
| supply_m, supply_p | bench/model/supply_gain.sp (bench/measure/supply.py --slices) | two slices side by side, one a supply (vdd - 20 mV, vdd + 20 mV: the gain is their central difference), eight codes (the middle of each octant, the worst at slow), the same sequence in both so that the settling after each jump cancels; KLU, trapezoidal rule, 10 ps (gear at 10 ps shifted delays: docs/failures/supply-gear-step.md) | 1,376 / 122 s; 1,336 / 128 s | worst gain 0.3900 against 0.3916 ps/mV (-0.4 %) at tt, 0.5262 against 0.5286 (-0.46 %) at slow: within 3 %; clk_delay 84.19 against 83.79 ps, 111.66 against 111.37 |
| sampler_s1..8 | bench/model/sampler_trip.sp | trip points and apertures only (no resolve or kickback part), a bracketed secant search on the latch's differential (16 to 23 transients a sample for 56), each trial ending 320 ps after the test edge, KLU; the two-cycle trial kept (a one-cycle trial from a latched operating point put trip_dn 0.9 mV off: docs/failures/samp-one-cycle-frame.md) | 313 to 324 / 64 to 91 s a sample; 284 to 316 / 56 to 79 | trip points within 0.11 mV, apertures within 0.15 ps (tt samples 1 to 3, slow 1 to 4, same seeds) |
| frontend | bench/model/frontend.sp | the transient 65 ns for 100.5 (64 PRBS7 bits for 135: the pulse comes from the step record, the bits only feed the output pole's fit and the crossing check, which compares 55 bits), KLU for the transient (the dc sweep and .noise stay on SPARSE) | 408 / 236 s; 434 / 260 s | pulse, transfer curve, front-end noise and clock-buffer delays to the last printed digit; output pole and delay within 0.5 ps |
| sampler_noise | bench/model/sampler_noise.sp | the impulse scan on 56 points for 85 (fine only over the main lobe), 2 ps steps in the scan, .noise at 25 points a decade for 100 | 224 / 90 s; 220 / 91 s | noise -0.58 % (tt), -0.64 % (slow); window within 0.2 % |
| droop | bench/model/droop.sp | unchanged | 0.5 s | |

The CPU seconds are of one ngspice process, user time, on this machine while it was loaded (load average 7
to 13 on 8 cores, from other runs of the same work), before and after in the same hour; on this machine a
loaded CPU second is about a third of an idle one (the supply row deck: 1,336 to 1,376 s loaded against
about 470 s idle before). Hand runs: build/h1/tab2, build/h2/run, build/h7 (CPU), against the model bench
runs of today's decks in build/base/model_tt and build/base/model_slow (which passed their 60-minute limit
on the loaded machine in their sampler runs, so no params.json came from them at tt).

End to end at slow (the model's figures, estimates): params.json from today's decks (build/h6/slowp, the
base runs finished by hand) against the new decks' model bench (build/co/model_slow1), both through the same
estimate (bench/model/estimate.py, the specification's loop at offset 0): margin_ui_spec 0.1334 against
0.1336 UI, log10_ber below 1e-30 in both, eye centre 600.21 against 600.25 ps (build/co/cmp). The margin
holds within 0.005 UI.

The row decks:

| row deck | before | after (loaded CPU) | figures |
|---|---|---|---|
| bench/rows/rotator.sp (row rotator_inl) | 5 ps, SPARSE, about 1,830 s | KLU, 10 ps, with the sequenced boundaries and the restart's ramp (1.45 us for 1.07): 1,005 / 971 / 1,031 s (tt / slow / fast); today's schedule alone at KLU, 10 ps: 762 s at slow | today's deck at 10 ps KLU against 5 ps: INL 1.865 against 1.854, DNL 1.475 against 1.480 deg, glitches 0 (20 ps moved INL by 0.22 deg at fast, so 10 ps) |
| bench/rows/supply.sp (row supply_sensitivity) | 1,336 s at slow | KLU, trapezoidal, 10 ps, an `.ic` start, 30 ns for code 0: 452 s | 0.5283 against 0.5286 ps/mV at slow (build/h2/supply_slow) |
| bench/rows/sampler.sp (row sampler_resolve) | 284 to 316 s a sample at slow | the same search as the model's deck with its resolve part: 58 s a sample | trip points within 0.04 mV, resolve within 0.14 ps (four samples at slow, build/h2/samp_slow); 268.5 ps, the row's figure unchanged |

## CI with the data-rate modes (2026-12-20)

The run below is of b5be0f1, whose model benches took the block runs that the lanes' first steps had made (a cache between the two benches, since taken out: docs/failures/ci-modes-wall-time.md); without it CI took 2,113 s (45efc81, below the table) and the run of the tree as it is now is in the README.

`bash .ci/run` on a clean clone of commit b5be0f1 (nothing else running): 1,671 s (27.9 minutes), 10,742 CPU
s busy (/proc/stat), green, SIGNOFF PASS on both configurations. Minutes from CI's start:

| bench (corner) | start | end | note |
|---|---|---|---|
| lane (tt / slow / fast) | 0.5 | 16.7 / 16.2 / 17.9 | its first step made the corner's block runs (408 / 399 / 463 s wall, 607 / 579 / 750 CPU s) and kept them (build/model_cache) |
| supply row (slow) | 0.5 | 8.2 | |
| rotator row (slow) | 0.5 | 11.9 | |
| model (tt / slow / fast) | 7.3 / 7.1 / 8.2 | 9.2 / 9.7 / 9.2 | the block runs taken from the lanes' first steps; model_bench_s 63.1 / 92.5 / 66.8 (the jitter run at slow 92.5 s, the bring-up in HR and FR at tt 41.2 s, both beside QR's bring-up and estimate) |
| logic | 9.0 | 12.5 | |
| flow | 9.2 | 21.0 | 11.4 flow minutes on 6 threads, CI's last bench to end |
| faults: logic_step_threshold, clkbuf_pullup_length, c2c tt / slow | 21.0 | 24.7 / 25.0 / 24.8 / 25.0 | |
| faults: c2c fast | 24.8 | 27.8 | after a slot |

The clean-clone CI run of 45efc81 before it, whose model benches made their own block runs, took 2,113 s:
model benches 8.8 to 17.3 / 18.0 / 19.2 minutes (model_bench_s 513 / 544 / 585), the flow waiting for a slot
until 17.3 and ending at 29.3, the faults after it (docs/failures/ci-modes-wall-time.md).

## CI, bench by bench (2026-12-20)

`bash .ci/run` on a clean clone of commit 8d38598 (2026-12-20, this machine, 8 cores, nothing else running
but a 5-second process monitor of this project's own): 1,746 s (29.1 minutes) from start to its last line,
green (SIGNOFF PASS on both configurations). The machine's CPU over the run, from /proc/stat: 11,517 CPU
seconds (192 CPU minutes). Times are minutes from CI's start, from the run folders' files (build/signoff/ of
that clone); CPU seconds where a bench or the process monitor gives them ("-": not measured per bench).

| bench (corner) | ngspice or tool processes at once, and why | start | end | wall | CPU s |
|---|---|---|---|---|---|
| venv, build (yosys, iverilog, the rotator's layout in Magic), then pytest (443) and the firmware's tests | one at a time, beside the signoff runs | 0.0 | about 3 | about 3 | - |
| lane (tt / slow / fast) | the model step's block runs 4 at a time (bench/model.tcl: 13 runs in its first wave, the longest the front end and the rotator table, 3 to 6 minutes here; four slots end the wave in about the longest run), then the logic, then the deck on one thread | 0.5 | 20.6 / 20.2 / 22.5 | 20.2 / 19.8 / 22.0 | model step 751 / 734 / 855, deck 512 / 481 / 567 (1.71 / 1.60 / 1.89 CPU s a bit for 300 bits sent, 264 checked) |
| rotator row (slow), giquart configuration | one | 0.5 | 16.6 | 16.2 | 472 |
| rotator row (slow), rotator configuration (its DRC, LVS and extraction before it: seconds) | one | 0.5 | 8.3 | 7.9 | - |
| supply row (slow) | one (three transients in turn) | 0.5 | 10.2 | 9.7 | 247 |
| sampler row (slow), 16 mismatch samples | one a sample; signoff runs as many samples as it has free slots | 0.4 | 10.2 | 0.4 to 2.9 a sample | - (sample 16: 30) |
| model (tt / slow / fast) | the block runs 4 at a time, then the bring-up (one Icarus process), then the estimate's four loop runs in four Python processes | 9.3 / 9.3 / 10.2 | 15.6 / 15.7 / 17.0 | 6.3 / 6.4 / 6.8 (model_bench_s 379 / 386 / 409) | 583 / 573 / 706 |
| logic | one Icarus process | 10.2 | 15.7 | 5.5 | 173 |
| logic_reset | one | 15.6 | 15.6 | under 0.1 | - |
| flow | ORFS on 3 threads (NUM_CORES: detailed routing, the longest step, uses them) | 15.6 | 23.2 | 7.6 (flow_minutes 7.5) | - |
| faults: logic_step_threshold (logic) | one | 23.3 | 26.4 | 3.1 | 150 |
| faults: clkbuf_pullup_length (supply, slow) | one | 23.3 | 26.7 | 3.4 | 168 |
| faults: c2c_ck_pullup_length (model, tt / slow / fast) | as the model bench; signoff ran fast after the others | 23.3 / 23.3 / 26.6 | 26.6 / 26.7 / 29.1 | 3.3 / 3.4 / 2.4 | 472 / 467 / 377 |

What sets the wall time: signoff starts benches in the locked rows' order, eight at a time: the three lanes,
the row benches and the sampler's samples first, the model benches as the samples end (9 to 10 minutes),
the logic and the flow last (15.6 minutes). The spec check ended with the fast lane at 22.5 minutes and the
flow at 23.2, and the faults check (5.8 minutes) followed it. The load average was 14 to 18 in the first ten
minutes and 4 to 9 after. Every bench's `minutes` in signoff/giquart.toml is at least three times its wall
time in this run: lane 90 (22.0), model 40 (6.8), rotator 60 (16.2), supply 40 (9.7), sampler 15 (2.9 a
sample), logic 20 (5.5), logic_reset 5, flow 60 (7.6); the rotator configuration's 60 (7.9).

Against the clean-clone CI run of 45ec432 (the same benches, on a machine then loaded by other runs for
its last 15 minutes): 4,829 s there. What changed in between is the
vote_pipe timing fix (no bench's cost), the supply slices' last code 1 ns longer (the model's supply slices
19 to 52 s a run in this run), and that nothing else ran beside this one: the lanes took 20 to 22 minutes
here against 45 to 50 there, at 1.60 to 1.89 CPU s a bit against 3.48 to 3.97.

The same commit on a loaded machine: `bash .ci/run` on a fresh clean clone of 8d38598 right after (2026-12-20),
with eight CPU-bound processes of this session's own beside it from its start to its end (`yes > /dev/null`,
ended by their process ids afterwards), took 2,949 s (49.2 minutes) and ended green, SIGNOFF PASS on both
configurations, with every figure of the spec check equal to the idle run's to the last printed digit. The
machine was busy all through (/proc/stat: 24,854 CPU s busy, 4 s idle, over the run); the CI's own processes
took about 10,900 CPU s (a 5-second monitor of the processes working in the clone), the rest went to the
eight. Wall times (minutes from CI's start): lanes 0.6 to 33.1 / 34.0 / 36.6 (tt / slow / fast; the model step
679 / 679 / 925 s, the deck 1,303 / 1,247 / 1,200 s of wall time at 1.92 / 1.79 / 2.19 CPU s a bit); rotator
row 26.8 (the rotator configuration's 5.6); supply 14.9; sampler samples 1.3 to 3.2 each, all done at 14.9;
model 10.9 / 11.2 / 12.9 from 12.9 to 14.9; logic 9.3; flow 14.1 (flow_minutes 13.9) from 23.8; the spec
check 2,236 s; the faults check 676 s (the logic fault 7.6, the supply fault 8.8, the converter fault's model
runs 8.1 / 8.5 / 3.0 minutes, fast after the others). Every bench stayed below half its `minutes`.

The model bench's block runs against the 8 CPU minutes a corner aimed at: in the idle run the whole model
bench took 583 / 573 / 706 CPU s (9.7 / 9.6 / 11.8 CPU minutes at tt / slow / fast), its block runs, the
bring-up (one Icarus process, about 20 s) and the estimate (four Python processes) together, on a machine at
load 9 to 18 while its block runs ran; the block runs' own share was not separated. So the aim is not shown
met: the eight sampler searches (38 to 117 s of wall time each in that run) and the front end (241 to 367 s)
are the largest parts.

The next commit's CI (cb39f95, 2026-12-20, a fresh clean clone, nothing else running): 1,619 s (27.0
minutes), 10,210 CPU s (170 CPU minutes, /proc/stat), green. Minutes from CI's start: lanes 0.6 to 17.5 /
16.8 / 19.4 (tt / slow / fast; the model step 350 / 349 / 432 s of wall time and 540 / 524 / 641 CPU s, the
deck 657 / 611 / 680 s and 482 / 440 / 548 CPU s, 1.61 / 1.47 / 1.83 CPU s a bit); rotator row 12.9; supply
7.3; model 5.9 / 5.9 / 6.2 from 6.7 to 7.6; logic 5.0; flow 8.1 from 12.6; the spec check 1,213 s, the faults
check 372 s (20.8 to 27.0). The same benches as 8d38598's but for the lane's three more saved clocks and the
instants' measurement; why it took two minutes less was not analysed (the run of 8d38598 had a 5-second
process monitor beside it, this one nothing).

## Balanced clock loads, and the clock paths run (2026-12-20)

giquart_afe now gives every rotator output one clk_buf (its sampler's clock), takes RCK and RCKB through one
more clk_buf from E1's and E3's sampler clocks, and balances the other six sampler clocks with unloaded
cmos_inv inputs (rx/giquart_afe.sp). The model bench gained one block run, clk_paths
(bench/model/clk_paths.sp: three extracted rotators at code 0 for 26.5 ns), which moves the rotator table's
phases to giquart_afe's loads and gives the clock path; it runs last in the first wave.

The whole lane at each corner, `signoff sim signoff/giquart.toml lane --corner CORNER --out
build/co/lane_CORNER -j 1`, one corner at a time (other projects' runs on the machine beside them; schematic
leaves, extracted rotators):

| corner | code, offset (lock time) | bits_checked, bit_errors | eye_width_ui | eye at +-20 mV UI (+20 / -20) | energy_pj_per_bit | instant_skew_ps (spacings) | model margin UI | transistor margin UI | margin_error_pct | model step: wall, CPU | deck: wall, CPU s a bit, time points | whole bench wall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1, 0 (129 words) | 264, 0 | 0.9509 | 0.9382 (0.9422 / 0.9382) | 7.339 | 5.17 (248.0 to 255.2 ps) | 0.4047 | 0.4136 | 2.15 | 207 s, 603 s | 592 s, 1.84, 19,690 | 808 s |
| slow | 59, 0 (129 words) | 264, 0 | 0.9556 | 0.9447 (0.9461 / 0.9447) | 6.840 | 1.89 (248.1 to 251.4 ps) | 0.4278 | 0.4200 | 1.86 | 253 s, 551 s | 599 s, 1.81, 19,584 | 862 s |
| fast | 6, 0 (129 words) | 264, 0 | 0.9503 | 0.9378 (0.9411 / 0.9378) | 8.061 | 2.25 (247.8 to 251.6 ps) | 0.4545 | 0.4500 | 0.99 | 278 s, 737 s | 630 s, 2.09, 21,184 | 916 s |

Against the clean-clone CI run of cb39f95 (the trees on ROT2's pins, one table for all four rotators):
instant_skew_ps 28.2 / 32.0 / 21.6, margin_error_pct 0.17 / 3.62 / 2.20, eye_width_ui 0.953 / 0.956 / 0.951
at tt / slow / fast; energy_pj_per_bit 7.22 / 6.74 / 7.95 (the extracted runs above). On the deck alone at one
code (GIQUART_CODES=tests/cases/lane_codes.txt, code 58, tt) the change costs 0.11 pJ/bit (7.222 to 7.336;
build/co/deck_base_tt on the commit before it, build/co/deck_a_tt) and takes instant_skew_ps from 26.8 to 2.5
ps; both runs had bit errors there (2 and 1 of 264), because code 58 now puts the data samplers on the
crossings (the edge samplers some 245 ps from them, in both runs), so the code file no longer suits the deck
alone.
The model's sampling instants against the transistors' (the lane at tt, code 1, the model without droop
against the lane's sampler clocks, build/co/lane_tt): 2.2 to 5.0 ps later in the transistors for all eight,
so within 2.9 ps of one another.

The model bench at tt before and after, `signoff sim signoff/giquart.toml model --corner tt` under
/usr/bin/time (whole bench: block runs, bring-up, estimates), one after another on this machine at load 5 to
6 from other runs: before (the commit before the change, build/co/model_base_tt and model_base2_tt in a
work tree of it) 160.6 s wall, 537 CPU s and 191.7 s, 599 CPU s; after (build/co/model_a_tt, model_a2_tt)
228.7 s, 718 CPU s and 174.3 s, 576 CPU s. The spread between runs of the same bench is the load's (the
rotator table alone took 81.6 to 103.2 s of wall time over the four); the clock paths run costs 34 CPU s
on an idle core (build/co/cp_tt) and 24 to 36 s of wall time inside the wave, the last run to start in it
(whether it lengthens the wave was not measured apart). The model's margin_ui (stretch row margin_1e12) moved from 0.2989
to 0.3066 UI and margin_ui_spec from 0.1765 to 0.1846 at tt with the moved table.

## CI on the sampler's NAND latch, the balanced clocks and the lower-energy blocks

The clean-clone CI run of 3fdfbe2 (2026-12-20; `bash .ci/run`, this machine, 8 cores; a retime hand run
of this session's on one core ended in its first four minutes): 1,711 s (28.5 minutes), about 177 CPU
minutes (/proc/stat), red on one fault (the converter fault's model bench gave no value:
docs/failures/model-clk-paths-one-side.md). Minutes from CI's start, from the run folders' files
(build/signoff/giquart/spec/BENCH/CORNER of that clone):

| bench (corner) | start | end | wall |
|---|---|---|---|
| lane (tt / slow / fast): model step 417 / 420 / 460 s wall and 623 / 606 / 736 CPU s, deck 677 / 634 / 695 s wall at 1.68 / 1.56 / 1.76 CPU s a bit | 0.6 | 19.0 / 18.3 / 20.0 | 18.4 / 17.7 / 19.4 |
| rotator row (slow) | 0.6 | 13.8 | 13.2 |
| supply row (slow) | 0.6 | 8.0 | 7.4 |
| sampler row (slow), 16 mismatch samples, one a sample | 0.6 | 9.2 | 0.5 to 2.8 a sample |
| model (tt / slow / fast) | 8.3 | 14.2 / 14.1 / 14.9 | 6.0 / 5.8 / 6.6 |
| logic | 9.2 | 13.9 | 4.7 |
| flow (flow_minutes 9.2, with the power replay) | 13.8 | 23.3 | 9.5 |
| faults: logic, supply, converter (tt / slow / fast; the model benches stopped at their parameters) | 23.4 | 26.1 to 28.5 | 2.4 to 3.1 |

The spec check took 1,366 s (22.8 minutes): the flow, the last to start (when the rotator row ended), ends
it. Every bench's `minutes` is at least three times its wall time here: lane 90 (19.4), model 40 (6.6),
rotator 60 (13.2), supply 40 (7.4), sampler 35 (2.8 a sample), logic 20 (4.7), flow 60 (9.5). The sampler
row's samples cost about 39 CPU s each on the NAND-latch cell (23.5 before: more trials for the larger
offsets and the four held runt trials a sample).

The clean-clone CI run of 93655ee after it (2026-12-20, nothing else running): 1,803 s (30.05 minutes),
about 184 CPU minutes, green (SIGNOFF PASS on both configurations). Minutes from CI's start: lanes 0.5 to
19.2 / 18.8 / 20.0 (tt / slow / fast); rotator row 0.5 to 14.2; supply row 0.5 to 8.9; model 8.6 to 14.7 /
14.6 / 15.5; logic 9.9 to 14.5; flow 14.2 to 24.0 (detailed routing alone 6.3 minutes on 3 threads, while
the lanes' decks ended); faults 24.0 to 30.1 (the logic fault 2.7 minutes, the supply fault 3.4, the
converter fault's model benches 3.0 / 3.0 at tt / slow and then fast 3.0, after them: each fault run gets
two of signoff's eight slots). The spec check took 1,408 s and the faults check 365 s. So the flow (it
starts when the first of the eight running benches ends, the rotator row here) and the converter fault's
third corner set the wall time. The flow now runs on 6 threads: on an idle machine its whole bench took
6:57 (build/co/flow6 of the working tree, route 4.3 minutes) with every figure equal to the 3-thread run's.

The clean-clone CI run of f942779 (2026-12-20, nothing else running; the flow on 6 threads): 1,726 s (28.8
minutes), about 190 CPU minutes, green, SIGNOFF PASS on both configurations with every figure of the spec
check equal to 93655ee's; the spec check 1,294 s, the faults check 399 s; the flow's bench 8.1 flow minutes
(detailed routing 4.5 minutes, against 6.3 on 3 threads).

## The rotator row, the rotator table and the clock paths at a lower cost (2026-12-21)

What changed: the rotator row deck (bench/rows/rotator.sp) and the model's rotator table deck
(bench/model/rot_table.sp) integrate by the trapezoidal rule at a 20 ps maximum step (gear at 10 ps before)
on the bench phases without breakpoints (bench/parts/phases_fn.sp: phases.sp's waveforms as functions of
time); the row also starts from the table deck's `.ic` (first word at 20 ns, not 40 ns; glitches counted
from 10 ns) and saves only what its post script reads. The clock paths deck (bench/model/clk_paths.sp)
keeps gear at 10 ps and ends at 12.5 ns (26.5 ns), its windows from 6.7 ns. The rotator's circuit, the
schedules (the logic's 8 ns step, every dwell, the ramp) and every check are as they were. All on the
extracted rotator. CPU is user + system of the ngspice process on a machine that six helpers shared
(load 9 to 11 on 8 cores), so every figure there is above an idle run's; the old and the new row deck ran at
the same time at each corner, the reference block runs (build/base/model_tt, model_slow) on an idle machine.

| run | CPU s before, tt / slow | CPU s after, tt / slow | figure: before -> after, tt / slow (tolerance) | run folders (after; before) |
|---|---|---|---|---|
| rotator row (signoff sim) | 460 / 465 (loaded; 181,115 time points at slow) | 203 / 195 (loaded; 73,443 / 72,839 time points) | inl_deg 2.212 -> 2.270 / 2.164 -> 2.159; ckb_inl_deg 2.212 -> 2.270 / 2.091 -> 2.070; dnl_deg 1.969 -> 1.973 / 1.754 -> 1.710 (0.2 deg); code_step_glitches 0 -> 0; boundary_excursion_ps 83.47 -> 83.64 / 81.77 -> 81.58; delay_c0_ps 569.44 -> 569.82 / 722.90 -> 723.23; single codes within 0.80 / 0.55 ps; rotator_phases.csv written | build/co/fn_tt, fn_slow; build/co/old_tt (a hand run of the old deck as signoff writes it), old_slow |
| rotator table (hand runs as bench/model.tcl writes them) | 110 / 106 (idle; 145,684 / 142,849 Newton iterations) | 41 / 38 (loaded; 70,353 / 67,369 iterations) | per-code CK and CKB within 0.76 / 0.63 ps (1 ps); inl_deg 2.037 -> 2.075 / 2.069 -> 2.079; dnl_deg 1.686 -> 1.692 / 1.667 -> 1.688 (0.2 deg); glitches 0 -> 0; boundary_excursion_ps 52.45 -> 52.76 / 61.49 -> 61.12 | build/co/x/tab_fn_tt, tab_fn_slow; build/base/model_tt, model_slow (rotator) |
| clock paths (hand runs) | 34 / 35 (idle; 10,894 / 10,725 iterations) | 21.3 / 20.4 (loaded; 5,049 / 5,025 iterations, about 16 s idle by that ratio) | corr_ck -17.763 -> -17.778 / -20.743 -> -20.730; corr_ckb -8.967 -> -8.979 / -10.585 -> -10.592; paths within 0.08 ps (0.3 ps) | build/co/x/cp_new_tt, cp_new_slow; build/base/model_tt, model_slow (clk_paths) |
| model margin_ui (replayed, see below) | | | 0.3186 -> 0.3187 / 0.3274 -> 0.3277 (0.005 UI); margin_ui_spec 0.1793 -> 0.1792 / 0.1914 -> 0.1914; lock_time_us 17.806 -> 17.806 at both | build/co/replay_tt_fn, replay_slow_fn; replay_tt_base, replay_slow_base |

The row's bench in its own configuration (signoff/rotator.toml, the rotator alone listed, `signoff sim` at
slow, build/co/an_slow) gives the same figures as build/co/fn_slow (inl_deg 2.15872, dnl_deg 1.7097, no
glitch; row rotator_inl met on the extracted netlists) in 218 CPU s, run beside the whole test suite.

The model bench was not run whole: its first wave starts four block runs at a time, over the two simulation
processes a helper may run here. Instead its later steps were replayed (bench/model/build_params.py,
bench/bringup/bringup.py with seed 1, bench/model/estimate.py) on copies of the reference runs' folders, the
rotator and clk_paths runs replaced by the new decks' (replay_*_fn); the same replay with the reference runs
unchanged (replay_*_base) gives the reference's figures exactly. One change beyond the tolerances' list: at
slow the firmware's bring-up at +1000 ppm no longer engages its holdoff (fw_holdoff_engaged_p1000 1 -> 0),
so lock_time_p1000_us goes 15.918 -> 17.806 (the row's lock_time_us, the worse ppm, stays 17.806) and
fw_margin_ui 0.3125 -> 0.375; the trapezoidal table on phases.sp alone (replay build/co/replay_slow, per-code
changes of 0.27 ps at most) does the same, so that bring-up sits on an edge that sub-picosecond table changes
cross. tt's bring-up is unchanged.

Tried and left: the trapezoidal rule at 20 ps on the clock paths deck moved its paths by up to 0.32 ps
(build/co/x/cp_trap20_slow); at 40 ps on the table, codes moved by 2.7 ps (build/co/x/tab_trap40_slow).
Shorter dwells were not tried: on the old row deck's raw file at slow, edges 2 to 4 ns after a word still lie
up to 2 to 7 ps from the code's last edge, and 4 to 8 ns after it 0.2 to 0.8 ps rms (build/co/old_slow), so
the 4 ns settle, the logic's 8 ns step and the ramp stay.

At fast (hand runs of the table and clock paths decks, old and new side by side, on a header of the kit's ff
corner with res and cap low, 1.89 V, -40 C, written as the slow one is: build/co/x/fast): the table's
per-code CK and CKB within 0.85 and 0.99 ps, inl_deg 2.161 -> 2.103, dnl_deg 1.998 -> 1.993, ckb_inl_deg
2.984 -> 2.952, glitches 0 -> 0, boundary_excursion_ps 35.72 -> 35.71, 98 -> 55 CPU s (148,289 -> 77,841
iterations); the clock paths within 0.045 ps, 42.6 -> 21.2 CPU s. The row at fast and the whole model bench
at fast were not run.

## The model bench's front-end and sampler-noise runs (2026-12-21)

Hand runs of bench/model/frontend.sp and bench/model/sampler_noise.sp as bench/model.tcl writes them (the
reference model runs' corner header and netlist, signoff's ngspice start-up file), schematic throughout, the
former deck (5c5072a) and the new one side by side on the shared machine (load 8 to 14 on its 8
cores, so every figure here is above an idle machine's), CPU = user + system of each ngspice process,
wall in brackets; build/co/t_fe_* and t_sn_*.

| run | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| frontend CPU s (wall) | 93.4 (108.2) | 51.3 (65.8) | 101.6 (124.4) | 55.7 (80.8) |
| sampler_noise CPU s (wall) | 41.9 (53.5) | 24.2 (35.3) | 31.8 (36.9) | 21.6 (27.1) |
| sampler_noise time points | 45,209 | 23,639 | 45,151 | 24,951 |

What changed. Front end: the transient by the trapezoidal rule at a 7 ps maximum step (gear at 4 ps before),
56 ns for 65 (8 bits of hold for 12, 50 of PRBS7 for 64), saving only the vectors it reads; the dc sweep in
20 mV steps for 10. Sampler noise: one run for the impulse scan's flat precharge stretch (53 runs for 56),
CLK's source 0.55 ns earlier with the reference run's null pulse kept at its place against it, each run
ending 20 ps after the observation instant (the failure note "Sampler noise window: the flat tail of the
impulse sensitivity is an offset of the reference run" says what the flat stretch is).

| figure (tt; slow) | before | after | tolerance |
|---|---|---|---|
| pads' pulse, worst sample | | 2.6 mV (0.46 % of the peak); 2.8 mV (0.44 %) | 1 % of the peak |
| pulse peak, mV at ps | 570.42 at 688.05; 652.28 at 688.84 | 570.51 at 688.29; 652.38 at 688.90 | |
| buf_tau_s, buf_delay_s | 46.50, -5.25 ps; 58.50, -4.50 ps | the same | 0.5 ps |
| clk_rise / clk_fall_delay_ps | 126.29 / 126.14; 163.15 / 163.35 | +0.00 / -0.04; +0.01 / -0.04 | 0.5 ps |
| fe_noise_v | 0.8209 mV; 1.0340 mV | the same | 1 % |
| idd_frontend_ma | 2.2000; 2.1873 | -0.25 %; -0.24 % (window 20 to 55 ns) | |
| pulse_in_dc_v | 2.38 mV; 2.33 mV | +0.28 mV; +0.28 mV | |
| buf_out_v, worst point | | 0.13 mV; 0.14 mV | |
| sampler teff_ps | 30.124; 48.949 | 30.121; 48.948 | 1 % |
| isf_centre_ps | 21.935; 30.525 | 21.946; 30.533 | |
| sampler_noise_v | 859.78 uV; 893.05 uV | +0.08 %; +0.001 % | 1 % |
| margin_ui | 0.3186; 0.3274 | 0.3182; 0.3270 | 0.005 UI |
| margin_ui_spec | 0.1793; 0.1914 | 0.1790; 0.1902 | 0.005 UI |
| margin_ui_hr, margin_ui_fr | 0.3301, 0.4207; 0.3286, 0.4206 | 0.3300, 0.4207; 0.3286, 0.4206 | |
| channel check (agrees; peak time diff) | 1, 7.24 ps; 1, 7.57 ps | 1, 7.01 ps; 1, 7.51 ps | agrees |

The margins come from the reference model runs with their frontend and sampler_noise folders replaced by the
new runs (build/co/hyb_tt, hyb_slow: build_params, estimate.py at the reference's firmware offsets, and the
lower modes' estimate with the channel check; the bring-up not rerun); the same pipeline on the reference's own
folders (build/co/hyb_ref_tt) gives its params.json and margins exactly. The lanes' model_agreement was not
checked here (no transistor lane run to hand): the full lane gives it. Tried and dropped: the trapezoidal
rule at 10 ps (the pulse's peak 4.3 ps early at slow, and the channel check's peak-time gap 11.9 ps, over its
10) and at 8 ps (9.6 ps); a 3 ps step in the scan's runs (the centroid 11 ps late at slow); KLU for the
sampler's transients (more CPU than SPARSE there); three copies of the sampler in one run.

## The supply decks on two slices and a centred start (2026-12-21)

The row deck (bench/rows/supply.sp) now runs the model deck's method: two slices at vdd -+ 20 mV (the row's
figure is their central difference; the third transient at vdd went), sixteen codes at 6 ns a code, each
read from its last edge 4 to 6 ns after the jump (the settling after a jump is nearly the same in both
slices), 200 ns of transient where it had 810. Both decks' bench phases start at 0.45 ns (row, code 0) or
0.33 ns (model, code 4) instead of 1 ns: the 1 ns hold charged the converter's coupling capacitors some
17 mV off centre, which took 20 ns to settle (failure note "supply decks: the bench phases' 1 ns hold
charged the converter's coupling capacitors"); the first code now needs 10 ns. The model deck
(bench/model/supply_gain.sp) reads each code from one edge 2 to 4 ns after the jump, 4 ns a code: 38.2 ns a
slice where it had 77. Extracted rotator; CPU is user + system seconds of each run on the loaded shared
machine, old and new side by side (the row by `signoff sim`, the slices as hand runs with signoff's header and
start-up file).

| run | CPU s before, after (tt) | CPU s before, after (slow) | figure, before / after (tt) | figure, before / after (slow) | tolerance | run folders (build/co/) |
|---|---|---|---|---|---|---|
| supply row | 224, 54 (wall 276, 73 s) | 252, 77 (wall 328, 110 s) | delay_ps_per_mv 0.4026 / 0.4031 (+0.15 %) | 0.5232 / 0.5247 (+0.3 %) | 3 % | old_tt, new_tt; old_slow, new_slow |
| supply row, clk_buf fault | | 72 | | 1.393 / 1.394 ps/mV (fails, at most 0.8) | fails | fault_slow |
| model slices supply_m + supply_p | 34.7, 18.8 | 36.4, 18.7 | gain 0.3991 / 0.4036 ps/mV (+1.1 %); delay_c4 795.92 / 795.94 ps | 0.5254 / 0.5266 (+0.2 %); 972.18 / 972.16 ps | 3 %, 0.3 ps | sl_old_tt_*, sl_new_tt_*; sl_old_slow_*, sl_new_slow_* |
| model bench (two ngspice slots here, four in the bench) | 732 (reference), 647 | 706 (reference), 638 | margin_ui 0.3186 / 0.3185, margin_ui_spec 0.1793 / 0.1792; clk_delay_supply_ps 107.96 / 107.98 | margin_ui 0.3274 / 0.3274, margin_ui_spec 0.1914 / 0.1913; 140.02 / 140.00 | 0.005 UI | model_tt, model_slow (against build/base/model_tt, model_slow) |

Per code, the row's slopes stay within 1.3 % of the former deck's (single edges soon after a jump still
carry part of the jump's tail; the worst code over both outputs is the figure, and it moved by 0.3 % or
less). The currents (rotator, clk_buf, sampler) are now the mean over whole periods of the first code's
dwell: the former window ran 0.05 period past whole periods, which moved the clk_buf's current by up to 3 %.
The model benches (run from a copy of this branch with two job slots instead of four, which changes no
figure) gave every figure of the reference runs unchanged but those that follow the supply gain and the
currents (78 of 516 figures at tt, 37 of 457 at slow): the margins by 0.0001 UI at most, the loops' edges
and centres by 0.42 ps or less. Their CPU is not side by side with the reference runs, so it shows only
that the slices' saving (some 17 CPU s a corner) is in it. A CI run makes the slices nine times and the
row twice (spec check and the clk_buf fault): about 150 + 350 CPU s less.

## The sampler's trip searches: secant searches on the latch's readouts (model bench and sampler row)

bench/model/sampler_trip.sp (the model bench's eight block runs sampler_s1..8) and bench/rows/sampler.sp
(row sampler_resolve) search each mismatch sample's trip points and apertures with a secant search on the
DUT latch's readouts (AP - AN at 14 times after the test edge): the nearest earlier trial as the slope's
partner, trip_dn's and the falling aperture's first trial from the slopes of the search before, and a stop
on a closed bracket (0.15 mV at the pads, 0.5 ps) or on a trial within a quarter of that from its estimate
where the readout is steep. The trial itself (the two-cycle frame, 10 ps maximum step, KLU, trapezoidal
rule, every device) is unchanged. Figures before are today's decks (the model bench's reference runs, or
the former deck run here), after the new decks, same seeds, schematic.

| run | CPU s before / after | figures before / after | run folders |
|---|---|---|---|
| the eight trip searches at slow, side by side (hand runs on the model bench's headers, machine load 10 to 11) | 225.1 / 184.6 (150 / 111 transients; 274 s of ngspice time on the idle machine before) | trip points within 0.32 mV, trip_mv within 0.17 mV, step apertures within 0.49 ps, aperture_ps within 0.25 ps; margin_ui 0.3274 / 0.3275, margin_ui_spec 0.1914 / 0.1914 | build/co/h/pold_s1..8, pnew_s1..8, vs_s1..8; build/co/h/mg_slow_vs |
| the eight trip searches at tt | 289 s of ngspice time on the idle machine / 166.7 CPU s at a load of about 10 (153 / 98 transients) | trip points within 0.16 mV, trip_mv within 0.08 mV, step apertures within 0.32 ps, aperture_ps within 0.21 ps; margin_ui 0.3186 / 0.3184, margin_ui_spec 0.1793 / 0.1790 | build/base/model_tt (reference), build/co/h/vt_s1..8; build/co/h/mg_tt_vt |
| sampler row at slow, 16 samples, two slots, one run after the other | 706 / 596 (44 / 37 a sample; wall 455 / 395 s; 408 / 324 transients) | resolve_ps 375.76 / 375.78 ps (each sample within 0.14 %); trip points within 0.32 mV except samples 11 and 12 (0.53 and 1.55 mV, where the former search stopped short: see below); hyst_mv -1.33 .. 0.41 / -0.48 .. 0.37; runt_mv 75.6 .. 77.1 / 75.9 .. 77.6 mV; aperture_ps within 0.55 ps | build/co/row_old_slow, row_new_slow |
| sampler row at tt, 4 samples | 191 / 128 (94 / 72 transients) | resolve_ps 284.79 / 284.79 ps (within 0.02 %), trip points within 0.16 mV, runt_mv within 0.8 mV | build/co/row_old_tt4, row_new_tt4 |

Where the new figures differ from today's by more than 0.15 mV or 0.2 ps, searches run down to 0.01 mV and
0.02 ps on the same samples (build/co/h/tt_s2, tt_s5, ts_s3, ts_s6) put them within 0.08 mV and 0.21 ps of
the new figures and up to 0.36 mV and 0.54 ps from today's; on row samples 11 and 12 the new deck's own
trials above today's trip_up answers decided 0 (docs/failures/samp-search-stop-wide-bracket.md).

At fast (hand runs on the model bench's headers switched to ff, low resistors and capacitors, -40 C,
1.89 V; samples 1 to 5, build/co/h/fold_s*, fold2_s*, fnew_s*, fnew2_s*): 75 against 98 transients; today's
deck there is off by up to 0.58 mV (trip_up, sample 3) and 1.9 ps (sample 2's falling aperture) from the
new figures, and searches run down to 0.01 mV and 0.02 ps (build/co/h/tf_s2, tf_s4) lie within 0.005 mV and
0.16 ps of the new figures and up to 0.45 mV and 1.9 ps from today's.

Not reached: about 80 CPU s for the eight searches and 30 CPU s a row sample. A trial costs the same as
before (some 460 time points at 3.5 Newton iterations, three quarters of it the devices' load; trials near
the trip point take a little more, as the latch hovers longer), and 11 to 19 trials a sample remain (12 to
25 with the row's resolve and held runs). Tried and left: a 20 ps maximum step (trip points 0.19 mV and
apertures 0.6 to 0.8 ps off on slow sample 1: build/co/h/old20_s1); saving only the vectors the searches
read (no change in CPU beyond the machine's noise: build/co/h/one, one_sv).

## The bench phases without breakpoints, the trapezoidal rule at 15 ps (2026-12-21)

The deck alone on the reference model parameters (GIQUART_PARAMS = the model bench's params.json of today's
decks at the corner, the logic locking on it: code 2 at tt, code 60 at slow, offset 0), extracted rotators, every
other block its schematic; `signoff sim signoff/giquart.toml lane --corner CORNER --out build/co/RUN -j 1` with
GIQUART_SIM naming the settings (bench/lane.tcl, `lane_settings`). The machine was shared with other runs (load
average 3 to 13 on 8 cores), so every CPU figure here is a loaded one: the old and the new deck are compared in
pairs that ran side by side.

Where the steps went on the old default (fast10 now; run base_tt): 19,673 time points, 11,479 steps at the 10 ps
maximum, 4,397 under 5 ps, and 3,677 of those within 30 ps after a corner of the bench phases' PULSE sources.
The eight phases have sixteen corners every 2 ns; ngspice makes each a breakpoint, and after a breakpoint it
goes back to order one with a tenth of the last step (about 1 ps), then doubles its way back up. The phases are
now behavioural voltages of time (bench/parts/phases_b.sp, since replaced by the same waveforms of bench/parts/phases_fn.sp, which the rotator decks use): the same trapezoids (equal to phases.sp's within
1e-15 V on a 1 ps grid, tests/test_phases.py), the same 50 ohm, no breakpoints. With them and the trapezoidal
rule (bsrc_trap) 14,451 of 16,112 steps were the 10 ps maximum, the rest after the transmitter's corners, so the
maximum step set the cost: at 15 ps, 6,266 of 11,811 steps are at it and the rest are held by the truncation
error. The transmitter keeps its PWL corners (its 30 ps edges are hit exactly).

| run (settings) | corner | change | Newton iterations | time points (rejected) | CPU s, CPU s a bit (the pair it ran in) | run folder |
|---|---|---|---|---|---|---|
| fast10 (the old default) | tt | | 78,259 | 19,673 (229) | 748, 2.49 (with base_slow) | build/co/base_tt |
| fast10 | slow | | 73,116 | 19,593 (151) | 722, 2.41 (with base_tt) | build/co/base_slow |
| bsrc | tt | phases behavioural, gear 2, 10 ps | 69,178 | 16,519 (219) | 611, 2.04 (with bsrc_trap_tt) | build/co/bsrc_tt |
| bsrc_trap | tt | and the trapezoidal rule | 67,224 | 16,115 (3) | 573, 1.91 (with bsrc_tt) | build/co/bsrc_trap_tt |
| fast10 | tt | | 78,259 | 19,673 (229) | 645, 2.15 (with bsrc_trap15_tt) | build/co/base2_tt |
| **fast** (run as bsrc_trap15) | tt | and 15 ps | 53,701 | 12,147 (336) | 467, **1.56** (with base2_tt) | build/co/bsrc_trap15_tt |
| fast10 | slow | | 73,116 | 19,593 (151) | 646, 2.15 (with bsrc_trap15_slow) | build/co/base2_slow |
| **fast** (run as bsrc_trap15) | slow | and 15 ps | 50,391 | 12,115 (320) | 413, **1.38** (with base2_slow) | build/co/bsrc_trap15_slow |
| fast10 | tt | | 78,259 | 19,673 (229) | 638, 2.13 (with new3_tt; load 2.5 to 4) | build/co/base3_tt |
| **fast** (the bench's default, no GIQUART_SIM) | tt | | 53,701 | 12,147 (336) | 414, **1.38** (with base3_tt) | build/co/new3_tt |

Side by side the new deck took 0.72 and 0.65 of the old one's CPU at tt (two pairs) and 0.64 at slow, and 0.69 of
its Newton iterations at both corners: 1.38 CPU s a bit at tt and at slow in the pairs in which the old deck
cost 2.13 and 2.15. The bench's default (new3_tt) gives bsrc_trap15_tt's figures to the last printed digit,
and the old deck's three runs at tt gave the same figures as one another. On the old deck's 1.5 to 1.9 CPU s
a bit of the idle CI runs above, the same ratio is about 1.0 to 1.35. Not run: the fast corner (the old deck's
costliest, 1.76 to 2.09 CPU s a bit in the runs above; by the same ratio about 1.2 to 1.5).

The figures, the old deck against the new (the runs above; the same seeds, codes and model parameters):

| figure | tt: fast10 | tt: fast | change | slow: fast10 | slow: fast | change | bar |
|---|---|---|---|---|---|---|---|
| bits_checked, bit_errors | 264, 0 | 264, 0 | same | 264, 0 | 264, 0 | same | the same |
| eye_width_ui | 0.95345 | 0.95192 | -0.0015 UI | 0.95534 | 0.95403 | -0.0013 UI | 0.005 UI |
| eye_width_20mv_ui | 0.94486 | 0.94261 | -0.0023 UI | 0.94734 | 0.94523 | -0.0021 UI | 0.005 UI |
| energy_pj_per_bit | 5.4378 | 5.4396 | +0.03 % | 5.0346 | 5.0328 | -0.04 % | 1 % |
| transistor_margin_ui | 0.45192 | 0.45071 | -0.0012 UI (-0.12 points) | 0.42985 | 0.43007 | +0.0002 UI (+0.02 points) | 0.5 points |
| margin_error_pct | 1.233 | 0.966 | -0.27 points | 2.838 | 2.785 | -0.05 points | 0.5 points |
| model_margin_ui | 0.44635 | 0.44635 | same (the model's) | 0.44204 | 0.44204 | same | |
| instant_skew_ps (no row) | 7.33 | 7.27 | -0.05 ps | 3.59 | 3.54 | -0.05 ps | |

Of the steps alone (tt): the behavioural phases moved no figure by more than 0.0003 UI or 0.05 % (bsrc against
base_tt); the trapezoidal rule at 10 ps took the eye 0.0010 UI lower (bsrc_trap); 15 ps took it another 0.0005
lower and the 20 mV eye 0.0014 lower. The channel fit's pulse at a 15 ps maximum step on its own is within 0.23 %
of the ladder's FFT pulse in height and 0.25 ps at its half-height crossing (tests/test_channel_fit.py).

## The flow and the logic bench at less CPU (2026-12-21)

Both benches run once (no transistor corner: signoff files them under tt; there is no slow run of either).
CPU is user+system of the whole bench (`/usr/bin/time -v` around `signoff sim signoff/giquart.toml BENCH
--out build/co/NAME -j 1`), on this machine while other work loaded it (load 10 to 13 on 8 cores), so the
same step's CPU varied by up to 20 % between runs (global routing's pin access, the same work: 271 and 212
CPU s); the flow with NUM_CORES=2, the logic bench beside one flow. `signoff sim ... -j 1` gives the bench
one core (its affinity): the run before this change took NUM_CORES=2 as given (two threads on that core),
the run after it took nproc's 1 (flow: NUM_CORES = 2 is more than the 1 cores this process may use).

| run | CPU s before / after | wall before / after | figures before / after | run folders |
|---|---|---|---|---|
| flow | 2,805.3 / 1,910.5 | 40:33 / 33:01 (flow_minutes 39.9 / 32.4) | route_violations 0 / 0; setup slow +0.0878 / +0.0878, fast +2.7285 / +2.7285; hold slow +0.0746 / +0.0746, fast +0.0661 / +0.0661 ns (tolerance 0.02 ns); session setup -1.0179 / -1.0179, hold +0.0631 / +0.0631; cells 6,676 / 6,676, tap 1,930 / 1,930; antenna diodes 3 / 2 and fill 14,068 / 14,067 (below); utilisation 41.73 / 41.73 %; power_mw 8.9162 / 8.9162 (clock 3.1064, sequential 3.5019, combinational 2.3079 both); power_vectorless_mw 32.9825 / 32.9824; activity_mismatches 0 / 0 | build/co/flow_base, build/co/flow_new1 |
| logic | 233.9 / 145.5 | 7:39 / 4:39 | failures 0 / 0, listed misses 5 / 5, stuck_lane_error 1 / 1; logic_results.jsonl (every check and figure) and the four tracking traces byte for byte the same | build/co/logic_base, build/co/logic_new1 |
| logic with the fault logic_step_threshold (a copy of the tree) | - / 162.5 | - / 5:06 | failures 9 (caught), listed misses 5 | build/co/logic_fault_new |

The flow: its threads are the cores the process may use (nproc; NUM_CORES where set and no larger). Where
its CPU went (ORFS's per-step logs, build/co/flow_base): detailed routing 2,146 CPU s of 2,743 (its own
pin access 268 s, the routing to 0 violations about 890 s, and the antenna repair's two reruns after it, each
with its own pin access, 202 and 275 s, and about 95 s of routing), global routing 398 (its pin access 271), global placement
65, the clock tree 33, synthesis 23, the final report 13 to 24, the bench's own sessions (activity, power,
two timing sessions) about 60. Left out, none of which any figure reads, with the layout unchanged (every
step's database hash of flow_new1 equal to flow_base's, through global routing: 3_1 4f7a6f30, 3_3 3e991dc4,
3_5 a67e5967, 4_1 606ef1d4, 5_1 5412ee3a): the stock report_metrics of every step before the final one,
the routing's first pin access (-no_pin_access: the global routing step's, kept up to date through its
repair), the final session's IR drop analysis and pictures (on flow_base's fill layout, build/co/final_stock
and final_new: 23.8 against 20.1 CPU s). Not changed: the antenna reruns' pin access (the diodes they add
are not in the global routing step's), the iteration settings of global and detailed routing and the
routability-driven placement (each moves the layout).

The logic bench (cocotb's profile, COCOTB_ENABLE_PROFILING, build/co/logic_prof: 407 profiled s): the lane
model's front end 164 s (FrontEnd.pads, twice a clk250 edge), the crossing delay of the front end 70 s
(computed anew for each of the 33 cases' models: now once a process for equal parameters), the decoding of
the control words 30 s and the order check's words 24 s (now kept for the words seen), the harness's handle
lookups about 5 s (now once a case). Icarus builds once; no waveform is dumped. Not done: the front end's
sum itself (an exact rewrite of its interpolation was no faster here).

The one difference in the layout: the antenna repair after detailed routing added 2 diodes and stopped
(flow_new1) where it added 2, found one violation more and added a third (flow_base); both end with 0
antenna violations (reports/.../drt_antennas.log) and 0 route violations, and every slack, the logic
cells and the power are equal to the last digit. The first detailed_route of both runs went through the
same violation counts (3,705, 1,870, 1,703, 369, 3, 0); the reruns' routing differed, on one thread
against two. Not tried: the antenna reruns with the global routing step's pin access as well (each costs
202 to 275 CPU s afresh; the diodes they add are new cells).

## CI at less CPU (2026-12-21)

What the whole of `bash .ci/run` costs after the changes of the sections above (the short decks of the model
bench, the rotator and supply rows, the sampler searches, the lane's phases and step, the flow's and the logic
bench's savings) and after the bench counts of processes were taken from the cores they may use. CPU is the
machine's busy time (user plus system, /proc/stat, start to end: everything on the machine, so the CI's own
processes and the monitor's about 100 s), and bench by bench from tools/cpu_monitor.py beside the run (each
process counted once by its SIGNOFF_DIR; processes that live under its 2 s interval are missed, so the labelled
total is 10,415 of the 10,937). Minutes are from CI's start.

### The whole run, before and after

| run | machine | wall | CPU | verdict |
|---|---|---|---|---|
| 65eabeb (the review's clean-clone run, 2026-12-20) | 8 cores, idle | 2,812 s (46.9 min) | 296 CPU min | green (spec 21 of 21 in 2,175 s, faults 3 of 3 in 588 s) |
| 65eabeb (the review's, `taskset -c 0,1`) | 2 cores | 8,426 s (140 min) | (not given) | green, past 120 minutes |
| 33782ca (this work's first clean-clone run) | 8 cores, idle | ended by hand at 1,184 s | 6,484 CPU s by then | sampler.toml red (its deck's blocks not served); every bench counted 1 core (nproc obeys signoff's OMP_NUM_THREADS=1): the model's block runs one at a time, the flow on one thread |
| 5df1b7e | 8 cores, idle | 1,797 s (29.95 min) | 11,755 CPU s (196 CPU min) | green: SIGNOFF PASS, PASS, OPEN (sampler, its pending rows alone) |
| **e1d6441** | 8 cores, idle | **1,851 s (30.9 min)** | **10,937 CPU s (182 CPU min)** | green: SIGNOFF PASS on giquart.toml (spec 21 of 21 in 1,271 s, faults 3 of 3 in 536 s) and rotator.toml, OPEN on sampler.toml |
| e1d6441, `taskset -c 0,1` (a clean clone, nothing else on cores 0 and 1) | 2 cores | **5,274 s (87.9 min)** | 9,132 CPU s (152 CPU min) busy on cores 0 and 1 (/proc/stat's per-core lines; 83 % of their time) | green: SIGNOFF PASS on giquart.toml (spec 21 of 21 in 3,892 s, faults 3 of 3 in 1,341 s) and rotator.toml, OPEN on sampler.toml |
| **f2a9349** (the flow on 3 threads, the sampler decks' saved vectors, the model bench's block runs onto idle cores at nice 10) | 8 cores, idle | **1,707 s (28.45 min)** | **10,965 CPU s (183 CPU min)** | green: SIGNOFF PASS on giquart.toml (spec 21 of 21 in 1,220 s, faults 3 of 3 in 446 s) and rotator.toml, OPEN on sampler.toml; every row's figure equal to e1d6441's to the last digit |
| f2a9349, `taskset -c 0,1` (a clean clone; six processes of other work on cores 2 to 7 throughout) | 2 cores | 6,326 s (105.4 min) | 10,937 CPU s busy on cores 0 and 1 (86 % of their time) | green: SIGNOFF PASS on giquart.toml (spec 21 of 21 in 4,524 s, faults 3 of 3 in 1,754 s) and rotator.toml, OPEN on sampler.toml; past the 90 minutes aimed at |
| 5db4ced (the README's run: f2a9349's benches with the idle-core count from /proc/stat, nice on four cores or more, and the firmware's repairs, the jitter measurement, the loop's study and the lower-power logic merged) | 8 cores, idle | **1,703 s (28.4 min)** | 10,988 CPU s (183 CPU min) | green: SIGNOFF PASS on giquart.toml (spec 21 of 21 in 1,172 s, faults 3 of 3 in 488 s) and rotator.toml, OPEN on sampler.toml; the rows' figures equal to f2a9349's but the lock times (the firmware's repairs: 19.64 / 18.82 / 19.64 us) and the flow's slacks (the lower-power clock tree) |
| 3b971e0 (5db4ced's benches; docs and plots changed alone) | 8 cores, idle | 1,967 s (32.8 min) | 12,761 CPU s (213 CPU min) | green, every row's figure equal to 5db4ced's; spec 21 of 21 in 1,473 s (1,172 in 5db4ced), faults 3 of 3 in 443 s: each bench took about a fifth more CPU (the lanes 1,050 / 1,035 / 1,271 CPU s against 850 / 833 / 1,033), the host's steal time 123 s against 28: past the 30 minutes on the same work |
| bf05f69 (the README's run: the second-order tracking mode, each mode's one decision a word, the faster lane model, the firmware's centring towards 0, the logic bench's new cases; the benches' decks as before) | 8 cores, idle | **1,743 s (29.05 min)** | 11,085 CPU s (185 CPU min; steal 26 s) | green: SIGNOFF PASS on giquart.toml (spec 21 of 21 in 1,263 s, faults 3 of 3 in 432 s) and rotator.toml, OPEN on sampler.toml; the lane's, rotator's, sampler's and supply's figures equal to 5db4ced's; bench by bench (CPU s, tools/cpu_monitor.py): the flow 2,022 (1,831), the lanes 910 / 878 / 1,056 (850 / 833 / 1,033), the model benches 554 / 562 / 655 (548 / 554 / 630), the logic bench 129 (152), the converter fault 1,686 (1,917), the logic's fault 120 (176) |

So the CPU is 62 % of the review run's, not the half aimed at (150 CPU minutes): missed after three attempts
(below; best 182 CPU minutes, e1d6441). The wall time on 8 cores, 51 s over the 30 minutes aimed at in e1d6441,
is 28.45 minutes in f2a9349. On 2 cores the run of e1d6441 was green in 87.9 minutes, within the 90 aimed at
(140 before), with this session's own lighter work on cores 2 to 7 (a flow run on three of them, the plots, the
docs); that of f2a9349 in 105.4 minutes, with six processes of other work (a flow on three threads, model sweeps)
on cores 2 to 7 throughout: the same benches took a fifth more CPU there (10,446 CPU s labelled against 8,718;
the lanes' decks 1.74 / 1.66 / 1.80 CPU s a bit against 1.58 to 1.63 on the loaded 8 cores), and the model bench
at fast, at nice 10 beside the flow's two threads, 21.9 minutes of wall (11.5 in e1d6441's). Neither 2-core run
had an idle machine beside it, so the 90 minutes on an idle machine are not measured since e1d6441; the nice is
now taken on four cores or more only.

### Bench by bench, e1d6441 on 2 cores

Minutes from CI's start, CPU s by tools/cpu_monitor.py (pinned to core 2, outside the CI's cores). signoff ran
two benches of giquart.toml at once, and one each of rotator.toml and sampler.toml beside them.

| bench (corner) | start | end | wall, min | CPU s | `minutes` (at least twice the wall) |
|---|---|---|---|---|---|
| lane tt / slow / fast | 0.7 / 0.7 / 21.0 | 21.8 / 20.9 / 36.5 | 21.1 / 20.2 / 15.5 | 727 / 730 / 909 | 90 |
| model tt / slow / fast | 34.5 / 36.5 / 43.5 | 43.4 / 45.5 / 55.0 | 8.9 / 9.0 / 11.5 | 504 / 511 / 528 | 40 |
| rotator row, giquart.toml / rotator.toml | 21.9 / 1.0 | 24.7 / 7.5 | 2.8 / 6.5 | 169 / 209 | 60 / 60 |
| supply row | 24.7 | 25.5 | 0.8 | 51 | 40 |
| sampler row, 16 samples, giquart.toml / sampler.toml | 25.6 / 0.7 | 34.5 / 14.4 | 8.9 / 13.7 (0.6 to 0.9 a sample) | 517 / 583 | 35 a sample |
| logic | 45.5 | 47.6 | 2.1 | 127 | 30 |
| flow (2 threads) | 47.7 | 65.5 | 17.8 | 1,660 | 90 |
| faults: c2c_ck_pullup_length (model at tt, slow, fast, one after another) | 66.5 | 87.9 | 21.4 (about 7 a corner) | 1,191 | 40 a corner |
| faults: logic_step_threshold / clkbuf_pullup_length | 65.6 | 67.7 / 66.3 | 2.1 / 0.7 | 126 / 45 | 30 / 40 |

Every bench's `minutes` is at least twice its wall time here. The faults check is the tail: signoff runs the
converter fault's three corners one after another, and each model bench, on a quarter of 2 cores, ran its block
runs on one slot and its processes after params.json one at a time, so one core idled for most of those 21
minutes. The model bench's share of the cores (the quarter) is of a machine on which many benches run at once;
in the faults check they do not: on 2 cores its block runs on both (min(4, cores), as in 5df1b7e) would take some
10 minutes off this run, not yet run.

### Bench by bench, e1d6441 on 8 cores

| bench (corner) | start | end | CPU s | against 65eabeb (the review's wall on a saturated machine) |
|---|---|---|---|---|
| lane tt / slow / fast | 0.8 | 19.4 / 18.7 / 21.9 | 868 / 853 / 1,071 (model step 346 / 353 / 462, deck 527 / 507 / 611: 1.76 / 1.69 / 2.04 CPU s a bit) | 1,721 to 1,861 s each; model step 769 to 990 CPU s, deck 795 to 895 |
| model tt / slow / fast | 6.2 / 6.3 / 6.7 | 14.0 / 14.5 / 15.9 | 593 / 601 / 696 (model_bench_s 560 / 496 / 470) | about 800 CPU s of block runs each |
| rotator row (giquart.toml / rotator.toml), slow | 0.8 | 6.7 / 3.6 | 181 / 167 | 1,232 s each |
| supply row, slow | 0.8 | 4.1 | 75 | 636 s |
| sampler row, slow, 16 samples (giquart.toml / sampler.toml) | 0.7 | 6.7 / 5.1 | 575 / 489 (29 to 53 a sample) | 47 to 211 s a sample (giquart.toml alone) |
| logic | 6.8 | 11.3 | 174 | 531 s |
| flow (8 threads, 14.0 flow minutes) | 6.8 | 21.4 | 2,261 (global placement 33, global routing 413, detailed routing 1,697) | 942 s of wall on 6 threads |
| faults: c2c_ck_pullup_length (model, three corners) | 22.1 | 30.8 | 1,477 | (588 s of wall for the three faults) |
| faults: logic_step_threshold / clkbuf_pullup_length | 22.0 | 24.4 / 22.9 | 143 / 56 | |
| the project's root (make, pytest, the build) | 0.0 | 30.9 | 124 (and most of the 522 unlabelled: pytest's runs in temporary folders) | |

### Bench by bench, f2a9349 on 8 cores

| bench (corner) | start | end | CPU s | against e1d6441 |
|---|---|---|---|---|
| lane tt / slow / fast | 0.7 | 17.0 / 16.7 / 20.0 | 831 / 823 / 1,023 (model step 351 / 359 / 463, deck 489 / 473 / 569: 1.63 / 1.58 / 1.90 CPU s a bit) | 868 / 853 / 1,071 (decks 1.76 / 1.69 / 2.04 CPU s a bit) |
| model tt / slow / fast (nice 10; block runs on 2 / 2 / 3 slots at most) | 5.3 / 5.5 / 5.5 | 17.6 / 17.8 / 16.6 | 570 / 583 / 629 (model_bench_s 736 / 743 / 668) | 593 / 601 / 696 |
| rotator row (giquart.toml / rotator.toml), slow | 0.7 | 5.9 / 3.9 | 199 / 189 | 181 / 167 |
| supply row, slow | 0.7 | 2.9 | 64 | 75 |
| sampler row, slow, 16 samples (giquart.toml / sampler.toml) | 0.7 | 5.7 / 5.2 | 609 / 517 | 575 / 489 |
| logic | 5.7 | 8.3 | 154 | 174 |
| flow (3 threads, 14.4 flow minutes) | 6.0 | 21.0 | 2,012 | 2,261 (8 threads, 14.0 flow minutes) |
| faults: c2c_ck_pullup_length (model, three corners, two at once; block runs on up to 4 slots) | 21.1 | 28.4 | 1,847 | 1,477 (two slots each), 8.7 minutes |
| faults: logic_step_threshold / clkbuf_pullup_length | 21.1 | 24.2 / 22.4 | 185 / 76 | 143 / 56 |
| the project's root (make, pytest, the build) | 0.0 | 28.4 | 128 (and most of the 520 unlabelled) | 124 |

The spec check ended at 21.1 minutes (21.2 in e1d6441) and the faults check took 7.3 minutes (8.7): the
converter fault's model benches ran their block runs on up to four slots where the machine had idle cores, for
370 CPU s more. The lanes' decks, on a machine where the model benches yield to them, took 7 % less CPU a bit.
The flow on 3 threads took 249 CPU s less than on 8 in the same place (1,716 against 2,261 by hand on an idle
machine). The sampler decks' saved vectors, 7 to 20 % less CPU alone, did not show beside the rest (the two
sampler rows 1,126 against 1,064). The machine's CPU is the same 183 minutes: what one bench saved, the others
spent, on a machine where a process's CPU time grows with the number running at once.

### What was tried for the CPU and the wall time, with the figures they gave

1. The model bench's four ngspice slots and its processes after params.json from the cores (nproc), the flow's
   threads likewise (5df1b7e): 196 CPU min, 29.95 min. The lanes' first steps took 413 / 417 / 555 CPU s on
   four slots against 324 / 336 / 436 on one (33782ca), the flow 2,801 CPU s on 8 threads (global placement
   650 CPU s in 206 s of wall, OpenMP's waiting threads spinning).
2. The block runs on a quarter of the cores (two slots on 8), the processes after params.json on half, and the
   flow's OpenMP threads waiting passively (e1d6441): 182 CPU min, 30.9 min. The lanes' first steps fell to
   346 / 353 / 462 CPU s but their decks rose from 479 / 461 / 533 to 527 / 507 / 611 (the same work on a
   machine as loaded), global placement fell to 33 CPU s, detailed routing rose to 1,697 (1,445 before); the
   faults check took 536 s against 357, its three model benches on two slots each, so the wall time passed
   30 minutes.
3. Where the rest is: the flow (2,261, a fifth), the three lanes (2,792), the six model benches (three and the
   converter fault's three, 3,367), the two sampler rows (1,064). On this machine a process's CPU time grows
   with the number of processes running at once (the same deck 10 to 25 % dearer in CI than alone), so a run
   that keeps 8 cores busy for 30 minutes pays for it.
4. The flow on 3 threads, by hand (NUM_CORES=3, cores 5 to 7, beside the 2-core CI run; build/co/flow_t3 of
   the project's main tree): 1,716 CPU s in 12.4 minutes (detailed routing 1,292 CPU s in 8.3 minutes), every
   figure the same (0 violations, setup +0.0878 / +2.7285 ns, hold +0.0746 / +0.0661 ns, 6,676 cells, 8.9162
   mW), against 2,261 CPU s in 14.0 flow minutes on 8 threads in CI.
5. A cache of single ngspice block runs keyed by the SHA-256 of everything a run reads (its deck with its
   includes, the cells it instantiates, the kit files, ngspice's version and start-up file), so that the lane's
   first step and the model bench at a corner would make the block runs once and the converter fault rerun only
   the runs that hold the rotator: some 1,900 CPU s a CI by estimate, equal figures on two model benches at tt
   one after the other (the second reused all 16 runs). Taken out before CI ran it: benches share no results,
   the rule for which the former cache of params.json was taken out (docs/failures/ci-modes-wall-time.md).
6. The third attempt (f2a9349): the flow on 3 threads; the sampler decks (the model's trip deck and the row)
   saving only the vectors they read (the same figures to the last digit, 7 to 20 % less CPU on slow samples 3,
   5 and 8 alone, build/co/samp of the project's main tree); the model bench's block runs started onto idle
   cores (one always, up to four while fewer tasks are runnable than cores) and its processes at nice 10 (the
   lane's first step at the normal priority): 183 CPU min, 28.45 min (above). The wall time aim is met; the CPU
   aim is missed after three attempts, its best figure 182 CPU minutes (e1d6441). Not tried: the antenna
   repair's reruns with the global routing step's pin access (some 480 CPU s on one thread, a new layout to
   check), fewer loop words in the model's estimates (the figures move), faster code in the model's estimates
   (scipy's logsumexp and the front end's pad sums take 30 of the QR estimate's 66 CPU s at tt, profiled by
   hand: build/co/est).

### The figures against 65eabeb's

The same rows from the same circuits, the decks changed (65eabeb's figures are those of the clean-clone CI run
of b5be0f1, equal by the review; e1d6441's from its own run):

| figure | 65eabeb | e1d6441 | tolerance | held |
|---|---|---|---|---|
| lane bit errors, bits checked | 0, 264 at each corner | 0, 264 at each corner | the same | yes |
| eye_width_ui tt / slow / fast | 0.9535 / 0.9553 / 0.951 | 0.9519 / 0.9540 / 0.9489 | 0.005 UI | yes (-0.0016 / -0.0013 / -0.002) |
| energy_pj_per_bit tt | 5.44 (5.4378) | 5.4396 | 1 % | yes (+0.03 %) |
| margin_error_pct tt / slow / fast | 1.233 / 2.838 / 0.25 | 1.076 / 2.969 / 0.213 | 0.5 points | yes |
| rotator INL / DNL, slow | 2.164 / 1.754 deg | 2.159 / 1.710 deg | 0.2 deg | yes |
| supply_sensitivity, slow | 0.523 ps/mV (0.5232 in the deck's side-by-side run) | 0.5247 ps/mV | 3 % | yes (+0.3 %) |
| sampler resolve, slow, worst of 16 | 375.8 ps | 375.78 ps | 2 % | yes |
| sampler trip points, slow | -35.3 to +21.1 mV | -35.30 to +21.13 mV; each sample within 0.32 mV but samples 11 and 12 (0.53 and 1.55 mV: the former search stopped short there, the section on the sampler's searches) | 0.5 mV | all but two samples, where the former figure was the wrong one |
| margin_ui tt / slow / fast | 0.3186 / 0.3274 / 0.3054 | 0.318 / 0.3274 / 0.305 | 0.005 UI | yes |
| margin_ui_spec tt / slow / fast | 0.1793 / 0.1914 / 0.1805 | 0.1786 / 0.1902 / 0.1812 | 0.005 UI | yes |
| margin_ui_hr tt / slow / fast (no row) | 0.3301 / 0.3286 / 0.3250 | 0.3238 / 0.3286 / 0.3205 | (0.005 UI) | no at tt (-0.0063): the rotator table's deck alone moves it (below) |
| margin_ui_fr tt / slow / fast (no row) | 0.4207 / 0.4206 / 0.4210 | 0.4225 / 0.4206 / 0.4290 | (0.005 UI) | no at fast (+0.008), not traced |
| lock_time_us, _hr, _fr | 17.806 / 31.054 / 3.334 | 17.806 / 31.054 / 3.334 | 2 % | yes |
| log10_ber, _hr, _fr | -30 everywhere | -30 everywhere | | yes |
| flow slacks (setup slow / fast, hold slow / fast) | +0.0878 / +2.7285 / +0.0746 / +0.0661 ns | the same | 0.02 ns | yes |
| logic failures, listed misses | 0, 5 | 0, 5 | | yes |

margin_ui_hr at tt: the estimate of HR (bench/model/estimate.py --modes) on e1d6441's tt parameters gives 0.3238
UI; with the former run's rotator table (rot_ck_s, rot_ckb_s, ph0_s) swapped in alone, 0.3299 (the former
figure 0.3301); with the former sampler, front-end or supply parameters swapped in instead, it stays near 0.3238
(build/co/hrswap of the project's main tree, summary.txt). The table's per-code phases moved by 0.76 ps at most
(the section on the rotator row above): the specification's loop at offset 0 in HR dithers about a code, and
where that dither settles moves with a sub-picosecond change of the table. The row (tracking_ber_hr) is -30 in
both.

## CI with the drawn sampler, bench by bench (2026-12-22)

The clean-clone CI run of d3cb5f4 (8 cores, nothing else running): green in **3,184 s (53.1 min)**, **22,025 CPU
s busy (367 CPU min; /proc/stat start to end; idle 3,383 s, steal 60 s)**: spec 22 of 22 in 2,359 s, faults 3
of 3 in 756 s. Its one change of cost against 8ef0b1b (2,913 s, CPU not recorded): the sampler row's deck without
its aperture searches (the model deck's; 13 to 18 transients a sample at slow against about 21, the same
figures). CPU s by bench (tools/cpu_monitor.py beside the run, 2 s interval, each process counted once; a lower
bound, 22,087 s for the machine over the monitor's 3,421 s):

| bench | CPU s | wall (s from CI's start) |
|---|---|---|
| flow (3 threads) | 3,230 | 883 to 2,293 |
| faults: c2c_ck_pullup_length (model at tt and slow side by side, then fast; block runs up to four slots) | 3,184 | 2,442 to 3,184 |
| lane tt / slow / fast (model step 953 / 996 / 1,225 CPU s, the deck 658 / 613 / 835: 2.19 / 2.04 / 2.78 CPU s a bit) | 1,606 / 1,606 / 2,057 | 74 to 1,966 / 1,932 / 2,416 |
| model tt / slow / fast (nice 10) | 1,241 / 1,336 / 1,580 | 689 to 2,299 / 2,355 / 2,428 |
| sampler row, 16 samples, giquart.toml / sampler.toml | 1,351 / 1,218 (62 to 104 a sample) | 72 to 762 / 72 to 716 |
| rotator row, giquart.toml / rotator.toml | 555 / 438 | 74 to 881 / 76 to 516 |
| boundary tt / slow / fast | 306 / 275 / 314 | 1,032 to 1,932 |
| logic, logic's fault, clk_buf's fault, supply, the project's root | 263, 221, 139, 193, 219 | |

Where the wall time goes: the spec check is CPU-bound (the machine busy to the end of the lanes), and the lane at
fast is its last bench: its model step makes the corner's fifteen block runs one at a time (a saturated machine
gives the block runs no idle core), 1,488 s, then its deck, 839 s. The faults check then runs the converter fault's
three model benches, two and then one, with cores idle. The 30 minutes on 8 cores would need about half of this
CPU: the three corners' block runs are made three times each (the lane's first step, the model bench, the
converter fault's model bench; some 3,000 CPU s a set of three), which the project's rule that every bench's
figures come from its own simulations keeps (docs/failures/ci-modes-wall-time.md), and the rest is the benches'
own work (the flow, the lanes' decks, the sampler rows, the rotator rows). Recorded as missed in signoff/pending
(docs/failures/ci-wall-drawn-sampler.md).

## The front-end deck and the lane against converged runs (2026-12-22)

### The front-end deck's step

The model bench's front-end deck (bench/model/frontend.sp) by hand, its transient alone (the dc sweep and the
noise are the same runs at any step), on the corner headers and netlist of the clean-clone CI run of d3cb5f4,
schematic, signoff's ngspice start-up file, one run at a time on the shared machine (load 8 to 10 on 8 cores);
build/fe/CORNER_NAME. The converged run is the trapezoidal rule at 1 ps: gear at 1 ps gives its pulse within
0.52 ps at the peak and 0.09 % of the peak on every sample (tt), and the channel check's Network (the FFT of the
ladder's S-parameters) puts its peak 0.23 ps (tt), 0.39 ps (slow) and 0.43 ps (fast) after it. Against it (the
7 ps figures of slow and fast from the CI run's own frontend folders; fast: the peak at 1 ps 507.32 mV at
694.26 ps; at 7 ps -6.32 ps and 6.72 mV, 1.33 %; at 5 ps -3.04 ps and 3.61 mV, 0.71 %, 43,424 iterations):

| step (trapezoidal rule) | tt: peak's time | tt: worst sample, % of the peak | slow: peak's time | slow: worst sample | Newton iterations, tt (slow) | transient CPU s, tt (loaded) |
|---|---|---|---|---|---|---|
| 7 ps (before) | -6.86 ps | 7.17 mV, 1.25 % | -7.39 ps | 7.74 mV, 1.18 % | 32,167 | 77 |
| 6 ps | -5.47 ps | 5.53 mV, 0.97 % | -5.57 ps | 5.96 mV, 0.91 % | 36,640 (34,231) | 117 |
| **5 ps (now)** | **-3.52 ps** | **3.87 mV, 0.68 %** | **-3.95 ps** | **4.20 mV, 0.64 %** | 41,178 (39,384) | 127 |
| 4 ps | -2.97 ps | 2.57 mV, 0.45 % | | | 48,415 | 151 |
| 1 ps (the reference) | 571.72 mV at 695.38 ps | | 653.86 mV at 696.39 ps | | 170,963 gear (171,026) | 541 (slow 648) |

The deck's tolerance is 1 % of the peak on the worst sample: 7 ps misses it at every corner, 6 ps holds it by
0.03 points at tt, so the step is 5 ps. At every step the output pole and its delay (tt 50.0 / -6.25 ps, slow 62.0 / -5.75 ps),
the fitted chain's crossing errors, pulse_in_dc_v and idd_frontend_ma (within 0.02 %) stay (fast: the pole
and delay 42.0 / -6.25 ps at 5 and 7 ps, 41.5 / -6.00 ps at 1 ps, one step of the fit's 0.5 ps grid); the clock buffer's
delays are within 0.08 ps of the reference at 5 ps (0.16 ps at 7 ps); the main cursor is 1.00 mV (tt), 1.14 mV
(slow) and 0.85 mV (fast) low at 5 ps (1.75, 2.04 and 1.53 mV at 7 ps) and the pre-cursor as much high. Cost: the transient's
Newton iterations +28 % and its time points +36 % (12,686 for 9,329); the CPU seconds in the table ran on a
loaded machine one after another and spread more than that (the whole 7 ps deck took 144 CPU s in one run and
its transient alone 77 in another). By iterations the whole deck (its dc sweep some 6,000 more) costs about 23 %
more: some 100 CPU s a run on an idle machine for about 80, about 170 CPU s more over the nine front-end runs of
a CI run (the three corners' lane first steps, model benches and converter-fault model benches), under 1 % of
its 22,025. The channel check's peak-time bar is 6 ps for 10 (the 5 ps deck reads 3.75, 4.34 and 3.46 ps at
tt, slow and fast against the Network: 1.6 ps of margin or more).

The model bench at tt on the 5 ps deck (`signoff sim signoff/giquart.toml model --corner tt --out
build/co/model_fe -j 1`, on one core of the shared machine), against the clean-clone CI run of d3cb5f4's:

| figure (tt) | CI run (7 ps) | 5 ps deck | row |
|---|---|---|---|
| log10_ber (tracking_ber) | -30 | -30 | met (at most -12) |
| lock_time_us (reset_to_centred) | 17.718 | 17.718 | met (at most 100) |
| margin_ui (margin_1e12) | 0.317 | 0.3168 | met (at least 0.3) |
| margin_ui_spec | 0.1529 | 0.1608 | |
| margin_ui_hr, margin_ui_fr | 0.3078, 0.4064 | the same | |
| log10_ber_hr, _fr; lock_time_us_hr, _fr | -30, -30; 31.19, 2.326 | the same | met |
| fw_margin_ui (the firmware's sweep, 1024 bits a point; no row) | 0.375 (6 / 6 codes) | 0.3125 (6 / 5 codes at -1000 ppm) | |
| channel check: agrees; peak's time | 1; 7.09 ps | 1; 3.74 ps (bar 6 ps) | |
| channel check: peak, main cursor, pre-cursor, widest sample | +0.22 %, +0.15 %, -0.96 mV, 5.42 mV | +0.13 %, +0.10 %, -0.71 mV, 2.92 mV | |
| model_bench_s (wall) | 1,611.9 (CI, 8 cores busy) | 1,059.8 (one core, load 8 to 10) | |
| the front-end run (wall) | 232.2 s | 141.3 s | |

The front-end run's figures there equal the hand run's at 5 ps (clk_buf_delay_ps 139.38, fe_noise 0.5105 mV).
The firmware's margin moved by one code on one side at -1000 ppm: it counts offsets with no error in 1024
bits on the time-domain model (an error rate of about 1e-3), and the pulse's half-height crossings moved by
+0.49 ps (rising) and +0.28 ps (falling) from the 7 ps deck's.

### The lane's default against a converged setting

bench/lane.tcl's settings now hold `converged` (the default `fast` at a 5 ps maximum step, the trapezoidal
rule) and `converged_gear` (the same with gear, second order), selected by GIQUART_SIM: the settings that the
default is judged against. fast10 (gear at 10 ps), first_cut and reference (10 ps, reference at reltol 1e-4)
are no converged run: their step is a third of the transmitter's 30 ps edges. Runs at tt on the lane model
parameters of the clean-clone CI run of d3cb5f4 (GIQUART_PARAMS = its lane's params.json at tt, the logic
locking on them at its code 1, offset 0, as in that run), extracted rotators, the other blocks their
schematics, `signoff sim signoff/giquart.toml lane --corner tt --out build/co/RUN -j 1` on one core of the
shared machine (load 8 to 10):

| figure (tt, code 1, offset 0) | fast (the default: build/co/lane_fast, equal to the CI run's) | converged (build/co/lane_conv) | default - converged | converged_gear (build/co/lane_convgear) |
|---|---|---|---|---|
| bits_checked, bit_errors | 264, 0 | 264, 0 | same | 264, 0 |
| eye_width_ui | 0.950993 | 0.951269 | -0.0003 UI | 0.951685 |
| eye_width_20mv_ui (+20 / -20 mV) | 0.940868 (0.944241 / 0.940868) | 0.941315 (0.944359 / 0.941315) | -0.0004 UI | 0.941749 (0.94475 / 0.941749) |
| energy_pj_per_bit | 7.61019 | 7.60658 | +0.05 % | 7.6074 |
| transistor_margin_ui | 0.43338 | 0.43342 | -0.00004 UI | 0.43388 |
| model_margin_ui (the model's, the same params) | 0.42072 | 0.42072 | same | 0.42072 |
| margin_error_pct | 2.921 | 2.929 | -0.008 points | 3.033 |
| instant_skew_ps (no row) | 9.454 | 9.277 | +0.18 ps | 9.346 |
| Newton iterations, time points (rejected) | 51,120, 12,151 (337) | 110,470, 31,364 (18) | 0.46, 0.39 | 109,356, 31,310 (2) |
| the deck's CPU s, CPU s a bit | 698, 2.33 (the CI run: 658, 2.19) | 1,614, 5.38 | 0.43 | 1,583, 5.28 |

The default holds every figure within what its settings were chosen to hold (eye 0.005 UI, energy 1 %,
margin 0.5 points): it stays the default, and CI's cost does not change. The two runs ran one after the other
on the same core (lane_conv, lane_fast, then lane_convgear). The two converged settings agree with each other
within 0.0004 UI on the eyes, 0.01 % on the energy and 0.0005 UI on the transistor margin (0.10 points of margin
error): the 5 ps step is converged to about that, and the default lies within 0.0007 UI of both.

## CI with the data output, bench by bench (2026-12-22)

The clean-clone CI run of e241179 (8 cores, nothing else running): green in **2,521 s (42.0 min)**, **17,322 CPU s
busy** (/proc/stat from CI's start to some 5 minutes after its end, when the machine was idle: user 13,623,
nice 3,456, system 237; idle 5,386, steal 35): spec 26 of 26 in 2,134 s, faults 3 of 3 in 328 s. Against the run
of d3cb5f4 (3,184 s, 22,025 CPU s): the converter fault on the rotator row's ck_ckb_skew instead of three model
benches, and the design's changes of that commit (the data output, the front end's model deck at 5 ps, the
firmware's exit state, the regenerated test case). CPU s by bench (tools/cpu_monitor.py beside the run, 2 s
interval, each process counted once; 17,356 s for the machine over the monitor's 2,843 s):

| bench | CPU s | wall (s from the monitor's start) |
|---|---|---|
| flow (3 threads) | 3,325 (its second detailed route after the post-route antenna repair about 690) | 685 to 2,114 |
| lane tt / slow / fast (model step 898 / 930 / 1,202 CPU s, the deck 667 / 645 / 743: 2.22 / 2.15 / 2.48 CPU s a bit; the replay 1) | 1,557 / 1,570 / 1,939 | 60 to 1,859 / 1,873 / 2,154 |
| model tt / slow / fast (nice 10) | 1,080 / 1,113 / 1,272 | 548 to 2,050 / 556 to 2,184 / 584 to 2,190 |
| sampler row, 16 samples, giquart.toml / sampler.toml | 1,056 / 892 (41 to 86 a sample) | 58 to 608 / 60 to 528 |
| rotator row, giquart.toml / rotator.toml | 412 / 367 | 60 to 683 / 60 to 431 |
| boundary tt / slow / fast | 360 / 272 / 347 | 840 to 1,826 |
| faults: the converter fault (one rotator row at slow) / the loop's / clk_buf's | 317 / 195 / 99 | 2,194 to 2,518 |
| logic, supply, the project's root | 227, 156, 211 | |

The spec check stays CPU-bound, and the lane at fast is its last bench (2,096 s: its model step's block runs one at
a time, 1,336 s, then its deck, 745 s). Each bench took some 5 to 20 % less CPU than in the run of d3cb5f4
(the flow 3 % more), on the same benches but for the front end's deck at 5 ps (about a fifth more Newton
iterations); the cause is not traced (the machine's speed from run to run). The 30 minutes need about 70 % of
this CPU (docs/failures/ci-wall-drawn-sampler.md).

## CI on a faster host (2026-12-22)

Three clean-clone CI runs whose commits change documents alone since e241179 (3cb710b twice, 44de1e2 once); in
each, every row's figure equal to e241179's to the digits printed (build/signoff/giquart/report.json of the
clones compared) and SIGNOFF PASS on giquart.toml (spec 26 of 26, faults 3 of 3), rotator.toml and sampler.toml:

| run | machine | wall | CPU | spec / faults (giquart.toml) |
|---|---|---|---|---|
| 3cb710b | 8 cores, nothing else running | **1,107 s (18.5 min)** | not recorded (no monitor ran) | 898 s / 175 s |
| 3cb710b, `taskset -c 0,1` (a clean clone; on cores 2 to 7 the README's `make lane`, `fw`, `logic`, `logic-reset`, `bringup` and `plots` for its first 9 minutes, then nothing) | 2 cores | **3,886 s (64.8 min)** | 7,377 CPU s (123 CPU min: user 7,250.5, system 126.1, as /usr/bin/time counted CI and the processes it waited for) | 3,620 s / 237 s |
| 44de1e2 | 8 cores, nothing else running | 1,243 s (20.7 min) | not recorded | 1,040 s / 167 s |

The benches are those of e241179; the host is about twice as fast. The lanes' decks took 1.05 / 0.99 / 1.19 CPU s
a bit at tt / slow / fast on 8 cores (1.10 / 1.07 / 1.15 on 2) against 2.22 / 2.15 / 2.48 in e241179's run, on
the same 12,151 / 12,131 / 12,501 time points at tt / slow / fast; the lanes 721 / 727 / 861 s wall on 8 cores
(1,069 / 1,020 / 790 on 2). So the 30 minutes on 8 cores, the 90 on 2 and the 150 CPU minutes are met on this
host, by the host and not by the design: on a host like e241179's the same CI would again take some 40 minutes on
8 cores and, by the CPU's ratio, some 2 hours on 2.
