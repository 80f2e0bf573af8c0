# CI history

The clean-clone CI runs of giquart before the one that the README's results table names, newest first, as the
README gave them when each was the latest (figures, wall and CPU times, what changed between them). The
README's table now comes from one named run alone; bench-by-bench times of each run are in docs/lane-cost.md.

## d3cb5f4 (2026-12-22)

The README's table of that time came from the clean-clone CI run of d3cb5f4 (8 cores, idle: 3,184 s, 22,025 CPU
s busy; SIGNOFF PASS on giquart.toml with spec 22 of 22, rotator.toml and sampler.toml). The run of e241179,
which the README's table now names (2,521 s, 17,322 CPU s), adds the logic's data output (rtl/data_gather.sv;
the project's rows data_port_errors, data_port_mismatches and data_port_bits on the lane's replay: 0, 0, 240
bits at every corner), the project's row ck_ckb_skew (9.38 ps at slow) with the converter fault aimed at it
(149.556 ps), the firmware's exit state, the test case regenerated from d3cb5f4's tt model bench and the front
end's model deck at 5 ps. Against d3cb5f4: the lanes' transistor figures, the rotator, supply, sampler and
boundary rows the same; model_agreement 2.97 / 1.56 / 0.33 % against 2.92 / 1.59 / 0.38 (the model's margin
0.4205 / 0.4229 / 0.4345 against 0.4207 / 0.4230 / 0.4348 UI); margin_1e12 0.3058 against 0.306 UI at slow (tt
0.3168 against 0.317, fast 0.2719 against 0.2883); reset_to_centred 17.75 against 17.718 us (HR 31.22 against
31.19, FR 2.36 against 2.33); the firmware's margin at tt 6 / 5 codes against 6 / 6, at fast 5 / 5 against 6 / 6;
flow setup +0.0629 against +0.0631 ns, hold +0.0556 against +0.0569; the logic 7.83 against 7.22 mW (the data
flowing); logic_bench 0 of 308 checks, no listed misses, against 0 of 276 and 5; the loop's fault caught by 9
failed checks against 8.

## 8ef0b1b (2026-12-21)

The README's table of that time came from the clean-clone CI run of 8ef0b1b (8 cores, idle: 2,913 s; its CPU not
recorded: the monitor wrote nothing; SIGNOFF PASS on giquart.toml, rotator.toml and sampler.toml). The run of
d3cb5f4, which the README's table then named (3,184 s, 22,025 CPU s busy by /proc/stat), gave every row's figure
equal to it to the digits printed: the same circuits; the sampler row's deck without its aperture searches (13 to
18 transients a sample against about 21; trip points, hysteresis, resolve, kickback and runts the same in all 16
samples of both configurations). rotator.toml's rotator_inl was 2.217 degrees there (its loads' samplers the
deck's schematics, where giquart.toml's are the extracted cell); the README of 8ef0b1b gave 2.158 for both
configurations, but nothing on rotator.toml's path changed between the two runs, so that was giquart.toml's
figure alone (8ef0b1b's log is gone and was not read again).

## bf05f69 (2026-12-21)

The README's table of that time came from the clean-clone CI run of bf05f69 (8 cores, idle: 1,743 s, 11,085 CPU
s; SIGNOFF PASS on giquart.toml and rotator.toml, OPEN on sampler.toml with its pending rows alone). The run of
8ef0b1b, which the README's table now names, has the matched, drawn sampler (extracted in all eight positions),
rx_inbuf at three times its current for its load, the rotator's make-before-break selectors and IB's shield,
rx_term's common-mode divider and the added wire estimates. Against bf05f69: energy 7.61 / 7.07 / 8.39 pJ/bit
against 5.44 / 5.03 / 6.07 (tt / slow / fast); eye 0.951 / 0.954 / 0.949 UI against 0.952 / 0.954 / 0.949; the
logic's codes 1 / 59 / 5 against 2 / 60 / 6; model_agreement 2.92 / 1.59 / 0.38 % against 1.08 / 2.97 / 0.21;
rotator_inl 2.158 against 2.159 degrees (boundary_excursion_ps 2.92 against 81.58); supply_sensitivity 0.534
against 0.525 ps/mV; sampler_resolve 384.9 against 375.8 ps (offset sigma 7.86 against 16.6 mV); margin_1e12
0.306 against 0.3242 UI at slow (tt 0.317 against 0.2972, fast 0.2883 against 0.305); margin_ui_hr 0.3078 /
0.3128 / 0.3087 against 0.3047 / 0.31 / 0.3132, margin_ui_fr 0.4064 / 0.4111 / 0.3998 against 0.398 / 0.413 /
0.4019; noise 1.29 / 1.17 / 1.19 against 1.19 / 1.37 / 1.07 mV rms. The new row boundary_excursion: 5.47 / 5.36 /
4.52 ps. The logic's, the flow's, the firmware's and the lock times are equal.

## 5db4ced (2026-12-21)

The README's table of that time came from the clean-clone CI run of 5db4ced (8 cores, idle: 1,703 s, 10,988 CPU
s). The run of bf05f69, which the README's table now names, has the loop that ships as a second-order tracking
mode and each mode's word one decision (docs/loop.md), the firmware's centring towards 0, the logic bench's new
cases and the flow's repair margin of 0.10 ns; against 5db4ced it differs in the lock times (17.72 us at every
corner against 19.64 / 18.82 / 19.64; HR 31.19 against 32.15, FR 2.33 against 3.33), margin_1e12 (0.3242 UI at
slow against 0.3274; tt 0.2972 against 0.318, fast 0.305 as before; the firmware's offsets 0 / 0 against -1 / +1),
the lower modes' margins (margin_ui_hr 0.3047 / 0.31 / 0.3132 against 0.3238 / 0.3286 / 0.3205, margin_ui_fr
0.398 / 0.413 / 0.4019 against 0.4225 / 0.4206 / 0.4290), the logic bench's counts (276 checks and 42 tests
against 224 and 34), the logic's fault (8 failed checks against 9 failed cases), the flow's slacks (setup
+0.0631 / +2.8680 ns against +0.0151 / +2.8468, hold +0.1912 / +0.0569 against +0.1017 / +0.0576) and the
logic's power (7.22 mW against 6.23). The transistor lane's, the rotator's, the sampler's and the supply's
figures are equal to the last digit.

## f2a9349 (2026-12-21)

The README's table of that time came from the clean-clone CI run of f2a9349 (8 cores, idle: 1,707 s, 10,965 CPU
s), every row's figure equal to e1d6441's. The run of 5db4ced, which the README's table now names, differs in the
lock times (19.64 / 18.82 / 19.64 us against 17.81 at every corner; HR 32.15 against 31.05: the firmware's
repairs) and the flow's slacks (setup +0.0151 / +2.8468 ns against +0.0878 / +2.7285, hold +0.1017 / +0.0576
against +0.0746 / +0.0661: the lower-power clock tree), the logic bench's counts (224 checks and 34 tests
against 217 and 33) and the converter fault's figure (-1.76 against -4.559 at slow).

## e1d6441 (2026-12-21)

The README's table of that time came from the clean-clone CI run of e1d6441 (8 cores, idle: 1,851 s, 10,937 CPU
s; 2 cores, `taskset -c 0,1`: 5,274 s). The clean-clone CI run of f2a9349, which the README's table now names,
gave every row's figure equal to the last digit (the flow on 3 threads, the sampler decks' saved vectors and the
model bench's scheduling changed the cost alone: docs/lane-cost.md, "CI at less CPU").

## The runs up to 65eabeb (2026-12-20), and the changes between them

The README's results table of that time (every row's figure from the clean-clone CI run of b5be0f1):

Every row of the specification, as the clean-clone CI run of b5be0f1 (2026-12-20) gave it
(below the table: the run, and what changed before it). "extracted" means the rotator as drawn
(`layout/rotator.tcl`) and extracted by signoff (capacitance only) in all four positions; the other blocks
are their hand-written schematics (kit devices, junction areas, estimated wire loads between blocks), so
signoff still labels the lane's rows "met on the schematic". "model" means the statistical model (`model/`)
with its parameters from that corner's block simulations (the rotator's extracted): its error rates and
margins are **estimates** that assume random data, Gaussian noise at the sampler inputs (front end by `.noise`
at the balanced point, 0.75 to 0.98 mV rms with the sampler's own input-referred noise, by corner) and an
assumed Gaussian random jitter of 2 ps rms on each sampling instant (its Gaussian now uncut, so the bench
prints log10_ber floored at -30, "below 1e-30"). Pending rows are listed in
`signoff/pending` with their reasons; only `signoff run` judges them.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| prbs_errors_tt | at most 0 errors | 0 errors in 264 bits | tt | transistor lane, extracted rotators (the logic's code 2) | lane, tt |
| prbs_errors | at most 0 errors, every corner, extracted rotators | 0 errors in 264 bits at each of tt, slow and fast (codes 2 / 60 / 6) | all | transistor lane, extracted rotators | lane, tt / slow / fast |
| prbs_bits | at least 254 bits | 264 / 264 / 264 | tt / slow / fast | transistor lane, extracted rotators | lane, tt / slow / fast |
| eye_width | at least 0.5 UI | 0.953 / 0.955 / 0.951 UI (at +-20 mV: 0.945 / 0.947 / 0.942) | tt / slow / fast | transistor lane, extracted rotators | lane, tt / slow / fast |
| energy_per_bit | at most 50 pJ/bit | 5.44 pJ/bit, 10.9 mW (slow 5.03, fast 6.06, not judged); the logic another 4.46 pJ/bit (8.92 mW, routed, on a tracking lane's activity in QR; 3.79 pJ/bit before the data-rate modes): 9.90 pJ/bit the whole receiver; HR 10.86 and FR 21.71 pJ/bit for the analog lane (hand runs, docs/lane-modes.md) | tt | transistor lane, extracted rotators | lane, tt |
| model_agreement | at most 20 % | 1.23 / 2.84 / 0.25 % (sampling margin, model 0.4464 / 0.4420 / 0.4522 UI, transistors 0.4519 / 0.4299 / 0.4534 UI) | tt / slow / fast | model and transistor lane, same codes | lane, tt / slow / fast |
| rotator_inl | at most 15 degrees | 2.164 degrees in both configurations, the worse of CK's 2.164 and CKB's 2.091 (DNL 1.754; no code-step or ramp glitch), boundary_excursion_ps 81.77 (CKB, codes 40 to 39; 47.18 before the 100 uA selectors); 3.60 on the schematic (before) | slow | extracted rotator (row bench rotator, both configurations) | rotator, slow (each configuration's) |
| supply_sensitivity | at most 0.8 ps/mV | 0.523 ps/mV (its sampler clocks with giquart_afe's balancing gates); 0.348 on the schematic (before) | slow | extracted rotator and schematic clk_buf (row bench supply) | supply, slow |
| sampler_resolve | at most 400 ps, 16 mismatch samples | 375.8 ps, the worst of 16 (366.3 to 375.8); runt_mv 75.6 to 77.1 mV, the worst excursion of Q or QB from its rail at 0.1, 1 and 20 mV beyond the trip point (at most 10 % of VDD, 171 mV, in the bench's comments; no row) | slow | schematic (row bench sampler) | sampler, slow |
| tracking_ber | log10 at most -12 | estimates -30 / -30 / -30, printed floored: below 1e-30 at both +1000 and -1000 ppm at each corner (noise 1.19 / 1.37 / 1.07 mV rms, 2 ps rms jitter assumed) | tt / slow / fast | model (extracted rotator's phases), the specification's loop | model, tt / slow / fast |
| reset_to_centred | at most 100 us | 17.81 / 17.81 / 17.81 us at tt / slow / fast (the worse of +-1000 ppm; the firmware's offset sweep 64 words an offset, 14 to 17 offsets) | tt / slow / fast | model: the C++ firmware on the RTL (Icarus, cocotb) closed around the time-domain model | model, tt / slow / fast |
| margin_1e12 (stretch) | at least 0.3 UI | estimate 0.3274 UI (tt 0.3186, fast 0.3054): met; the tracking mode's (HOLDOFF = 1), its dither about 3.2 codes peak to peak (the specification's loop: 0.1914, dither about 7 codes) | slow | model | model, tt / slow / fast |
| logic_bench | 0 failed checks | 0 of 156 (and 5 listed misses: the check as first written, the largest phase error after lock at most 4.0 codes, missed by 0.01; bench/logic/README.md); 24 of 24 cocotb tests passed; lock in 129 words from five start codes, tracking at +-1000 and +-3500 ppm, the tracking mode at +-1000 to +-3000 ppm | (RTL) | RTL on the model, tt parameters | logic |
| stuck_lane_flag | flag set | set, 513 words after the start (time-out 512) | (RTL) | RTL on the model | logic |
| reset_unknowns | 0 unknown outputs | 0 of 98 output bits (87 checkpoints; 0 unknown in reset) | (RTL) | RTL (Icarus) | logic_reset |
| tracking_ber_hr | log10 at most -12 (the project's row) | estimates -30 / -30 / -30 in HR, 1 Gb/s (margin_ui_hr 0.3301 / 0.3286 / 0.3250 UI, no row) | tt / slow / fast | model, the specification's loop at offset 0, +-1000 ppm, the bench channel as a scikit-rf Network | model, tt / slow / fast |
| tracking_ber_fr | log10 at most -12 (the project's row) | estimates -30 / -30 / -30 in FR, 500 Mb/s (margin_ui_fr 0.4207 / 0.4206 / 0.4210 UI, no row) | tt / slow / fast | model, as HR | model, tt / slow / fast |
| reset_to_centred_hr | at most 100 us (the project's row) | 31.05 us | tt | model: the firmware on the RTL in HR | model, tt |
| reset_to_centred_fr | at most 100 us (the project's row) | 3.33 us (no sweep in FR) | tt | model: the firmware on the RTL in FR | model, tt |
| flow_route_violations | 0 | 0 | (flow) | routed layout (ORFS sky130hd) | flow |
| flow_setup_slack | at least 0 ns | +0.0878 ns (slow +0.0878, fast +2.7285; one corner a session, slow on the kit's maximum RC, fast on its minimum; the flow's two-corner session -1.0179 / +2.7412, its corners' clock latencies mixed: docs/flow.md); +0.1680 before the data-rate modes | slow / fast cells, 5 % derate | routed layout | flow |
| flow_hold_slack | at least 0 ns | +0.0661 ns (slow +0.0746, fast +0.0661) | slow / fast cells, 5 % derate | routed layout | flow |

Every figure of the table comes from `bash .ci/run` on a clean clone of commit b5be0f1 (2026-12-20, this
machine, 8 cores, nothing else running; run folders build/signoff/giquart/spec/BENCH/CORNER of that clone,
and for the rotator configuration build/signoff/rotator/spec/rotator/slow), except the schematic figures of
rotator_inl and supply_sensitivity (`signoff sim ... --schematic`, build/cmp/rot_sch_slow and
build/cmp/sup_sch_slow, made before, on the decks before). CI took 1,671 s (27.9 minutes) and about 179 CPU
minutes (/proc/stat) and ended green: SIGNOFF PASS on signoff/giquart.toml (spec 21 of 21 items in 1,232 s,
the four rows of the data-rate modes among them, the stretch row margin_1e12 met, 0.3274 UI at slow; faults
3 of 3 in 410 s: logic_step_threshold caught by logic_bench, 9 failed cases; clkbuf_pullup_length by
supply_sensitivity, 1.393 ps/mV at slow; c2c_ck_pullup_length by tracking_ber, -2.994 at slow, -30 at tt and
fast) and SIGNOFF PASS on signoff/rotator.toml (DRC, LVS, extraction, rotator_inl 2.164 degrees at slow, its
fault caught). In that run the model benches took the block runs that the lanes' first steps had made at
the same corner (a cache between the two benches, since taken out: a bench's figures come from its own
simulations; docs/failures/ci-modes-wall-time.md); the clean-clone CI run of 45efc81 before it, whose model
benches made their own, gave every figure of the spec check the same in 2,113 s (35.2 minutes; the flow
waited for a slot until 17.3 minutes), and caught 2 of 3 faults: the converter fault's jitter run at slow,
finding no amplitude that passed, exited as a failed run, which is now a result. The tree as it stands (no
cache, b11c737): 2,023 s (33.7 minutes), green, SIGNOFF PASS on both configurations, spec 21 of 21 in 1,529 s, faults 3 of 3 in 463 s, every figure the same: over the 30 minutes aimed at, a miss (the datasheet, "Not met"). The lanes'
transistor decks cost about 1.7 CPU s a bit. The logic's codes were 2 / 60 / 6. The clean-clone CI runs of
93655ee and f942779 (before the data-rate modes: 1,803 and 1,726 s, green) gave every figure of the rows
that both have the same, but the flow's (setup +0.1680 ns at slow, hold +0.0665 ns, 5,431 cells, 7.59 mW).
The clean-clone CI run of 3fdfbe2 before it had the same figures but model_agreement (1.22 / 2.83 / 0.24 %)
and supply_sensitivity (0.519 ps/mV, without the balancing gates on the row's sampler clocks), and was red on
one fault: on c2c_ck_pullup_length the model bench stopped on its clock paths' spread and gave no value
(docs/failures/model-clk-paths-one-side.md); the commit after it lets each side's clock path move its own
table.

The two clean-clone CI runs of 8d38598 before it (2026-12-20; the commit before the rotator row took the
worse of CK and CKB, and the lane's instants) gave every figure of the table the same but rotator_inl
(1.614, CK's alone): idle, 1,746 s (29.1 minutes) and 192 CPU minutes, green; with eight CPU-bound processes
beside it (`yes > /dev/null`), 2,949 s (49.2 minutes), green, SIGNOFF PASS on both configurations. Each
bench's wall and CPU time in those runs: docs/lane-cost.md ("CI, bench by bench").

The clean-clone CI run of 45ec432 (2026-12-20), the same benches but for the flow's RTL and the supply
slices' length, had failed: rotator_inl and supply_sensitivity gave no value at a load of 15 to 20 (their
limits were then 25 and 12 minutes; now 60 and 40), flow_setup_slack was missed (-0.9079 ns at slow), and its
faults check caught 1 of 3 (the supply fault could catch nothing without a clean figure; the converter
fault's model bench gave no value at slow: the supply slices' last code held two edges, since fixed). The
landing CI run of the commits after it missed flow_setup_slack by 0.3596 ns and took 4,303 s
(docs/failures/flow-rot-ctrl-half-period.md, docs/failures/ci-wall-time.md).

The clean-clone CI run before, of 5638a82 (2026-12-19), passed 17 of 17 items of its spec check (the
stretch row margin_1e12 printed as missed, 0.133 UI) and failed one of three faults: on the patched copy of
c2c_ck_pullup_length the bring-up firmware returned an error at slow and the model bench gave no value
there, which signoff does not count as the row failing (docs/failures/bringup-fault-no-value.md). Commit
de22f75 fixes that (a firmware error keeps the model's estimates and leaves only reset_to_centred without a
figure); its clean-clone CI run then failed in another way (four ngspice slots a model bench made the lanes
pass their time-out, docs/failures/ci-wall-time.md).

What changed after cb39f95 (2026-12-20), and so in the CI run above:
- the sampler's output stage is a NAND SR latch behind inverters whose switching point sits below the
  StrongARM's losing node's dip (Q and QB never both low; the sampler bench prints runt_mv), its input pair
  3/0.15 (offsets sd 17 mV, noise about 0.86 mV rms at tt);
- every rotator output drives one clk_buf, the retiming trees a second stage, the other sampler clocks
  balancing gates; the model moves the rotator table to those loads and takes the clock paths from a short
  block run of its own (bench/model/clk_paths.sp);
- energy: the selectors at 100 uA, smaller bias diodes and none in the converter, the bias block's rotator
  outputs at 69.4 uA, rx_inbuf at half its current, the decap damped by a kit resistor (analog lane 7.22 to
  5.44 pJ/bit at tt); the logic's power on a tracking lane's activity (the flow bench replays the RTL into the
  routed netlist and OpenSTA reads the VCD) and clock gates (26.98 mW vectorless to 7.59 mW on that activity).

What changed on 2026-12-20 before that, in commits 45ec432 to cb39f95:
- the model bench's block runs are short decks of its own (bench/model/: the rotator table, the supply gain
  in two slices, the sampler's trip point and aperture; the front end and the sampler noise shortened), on
  four ngspice slots again (two while its block runs were the row decks, whose length then made four too
  many beside the lanes), and its estimate runs its four loop runs in four processes; the row decks of the
  rotator, supply and sampler run on KLU with larger steps, and the rotator's row deck sequences its octant
  boundaries, adds a restart ramp and prints boundary_excursion_ps ("The model bench's block runs", below);
- the logic ramps every code load one code a word and sequences octant boundaries across clk125's rising
  and falling edges, and has the hold-off tracking mode (LOOP_CFG, 0x4C), which the firmware sets after lock;
  the firmware's centring rule for an even clean run changed;
- the model estimates both loops (above), floors log10_ber at -30 with the random jitter's Gaussian uncut,
  and uses each sampler's own aperture;
- the flow times the ports from their real clocks, slow on the kit's maximum RC and fast on its minimum, and
  the logic meets setup at slow there: rot_ctrl's boundary controls and codes registered, the offset ramp's
  and the load ramp's directions judged a word ahead, vote_pipe's newer transfer counted ahead of the B edge;
- the model's supply slices hold their last code 1 ns longer, so that a late converter gives a figure;
- CI runs `signoff run` on each configuration side by side with the tests ("Running it");
- the rotator row's INL and DNL are the worse of CK and CKB, the lane prints the spacing of the sampling
  instants, and two hand-run targets record the rotator under mismatch and the front end at the ends of the
  input common-mode range (make rotator-mismatch, make lane-cm).
Hand runs of each part on a loaded machine, with their run folders, are in the datasheet (sections 5 and 6),
`model/README.md` and `docs/flow.md`.


## The logic's flow in earlier CI runs (the README's paragraph of 65eabeb)

Hand runs of 2026-12-20 (2 cores, a loaded machine): on the RTL of the CI
run of 5638a82, setup +0.1530 / +2.8629 ns and hold +0.0806 / +0.0549 ns (slow / fast), 0 route violations
(build/h3/head/build/flow); on an earlier state of the present RTL, setup -2.2238 ns at slow, missed, on
rot_ctrl's falling-edge flops (build/h3/live/build/flow), which rot_ctrl now feeds from registers. The
clean-clone CI run of 8d38598 (2026-12-20) routed that commit's RTL (build/signoff/giquart/spec/flow/tt of
that clone, 3 threads, 7.5 flow minutes): 0 route violations, setup +0.1688 / +2.7807 ns (slow / fast),
hold +0.0634 / +0.0456 ns; its worst setup paths at slow, the OFFSET register into rot_ctrl's offset ramp
(+0.17 ns) and the loop's comparison into the controls (+0.28 ns); 5,387 cells, core 109,459 um2 (48.1 %
used), 26.98 mW at tt (OpenSTA's estimate, d8/e8 at 0.5 transitions a cycle). The clean-clone CI runs of
3fdfbe2 and 93655ee (2026-12-20) routed the clock-gated RTL (17 gates over 335 flops, the kit's dlclkp): 0 route
violations, setup +0.1680 / +2.7426 ns, hold +0.1188 / +0.0665 ns, 5,431 cells, and 7.59 mW at tt on the
activity of a locked, tracking lane (the RTL case bench/logic/test_activity.py replayed into the routed
netlist in Icarus, 0 mismatches in 3,355 samples; OpenSTA's read_vcd, 18,743 of 18,744 pins annotated),
26.77 mW on OpenSTA's own activity (power_vectorless_mw); docs/flow.md. The clean-clone CI run of
45ec432 had missed setup at slow by 0.9079 ns and the landing CI run after it by 0.3596 ns
(docs/failures/flow-rot-ctrl-half-period.md). With the data-rate modes (the clean-clone CI run of b5be0f1,
2026-12-20): 0 route violations, setup +0.0878 / +2.7285 ns, hold +0.0746 / +0.0661 ns, 6,676 cells, core
147,490 um2 at 35 % utilisation (the floorplan opened from 40 % so that global placement converges: 188 s
before, 17 s after; docs/failures/flow-placement-time.md), 8.92 mW at tt on the tracking lane's activity;
the register bus's read first missed setup at slow by 0.57 ns and was repaired by a clock gate a register
(docs/failures/flow-reg-read-shared-decode.md, flow-mode-before-b-edge.md). The routed block:

## The lane's cost in earlier CI runs (the README's paragraph of 65eabeb)

Cost (`docs/lane-cost.md`): the transistor deck runs on KLU with the fitted channel at 2.1 to 2.5 CPU s a bit
with the extracted rotators (tt 2.28, slow 2.14, fast 2.54 in the clean-clone CI run of 5638a82; 1.6 to 2.0 with
the schematic rotators), against about 7 CPU s a bit before (SPARSE, the ladder) and 9.07 on the
tight-tolerance reference at tt (SPARSE, reltol 1e-4, schematic), whose errors, eye (within 0.002 UI) and
energy (within 0.2 %) the chosen settings hold. A corner's whole lane bench took 41 to 45 minutes in that CI
run, three corners and the other benches together on 8 cores: 29 to 31 for the model's block runs (the row
decks then, on two slots), 12 to 14 for the deck. In the clean-clone CI run of 45ec432 (2026-12-20), with
the short block decks on four slots and a machine loaded by other runs for part of it, it took 2,784 / 2,728 /
2,991 s (tt / slow / fast; 3.73 / 3.48 / 3.97 CPU s a bit for the deck). In the clean-clone CI run of 8d38598
(2026-12-20, nothing else on the machine) it took 1,210 / 1,186 / 1,320 s: the model's step 508 / 510 / 590 s
(751 / 734 / 855 CPU s), the logic 9 / 8 / 14 s, the deck 691 / 665 / 714 s of wall time and 512 / 481 / 567
CPU s (1.71 / 1.60 / 1.89 CPU s a bit, 300 bits), beside the other benches (docs/lane-cost.md, "CI, bench by
bench").

## The model bench's block runs in earlier CI runs (the README's section of 65eabeb)

`bench/model.tcl` (bench `model`, and the lane's first step) runs its own block decks, not the row benches':
the rotator table (bench/model/rot_table.sp: one sweep up through the 64 codes on the rotator row deck's
circuit, 359 ns), the supply gain (bench/model/supply_gain.sp in two slices side by side, vdd - 20 mV and
vdd + 20 mV, eight codes each), the sampler's trip point and aperture on eight mismatch samples
(bench/model/sampler_trip.sp, the row deck's searches without its resolve part), and the front end and the
sampler noise, shortened (bench/model/frontend.sp, 65 ns on KLU; bench/model/sampler_noise.sp, a 56-point
impulse scan); four ngspice runs at a time, one thread each, then the droop deck. Its estimate runs its four
loop runs (two loops at two ppm) in four processes. On hand runs of 2026-12-20 on a loaded machine the
decks took 236 to 256 s (rotator table), 60 to 64 s (a supply slice), 56 to 91 s (a sampler sample), 236 to
260 s (front end) and 90 s (sampler noise) of CPU a run, against 1,830, 1,340 to 1,380, 284 to 324, 408 to
434 and 220 to 224 s for the decks they replace (`model/README.md` names the run folders), and the model's
figures held: rotator INL and DNL within 0.2 degrees of the row deck's mean table, the supply gain within
0.5 %, trip points within 0.11 mV and apertures within 0.15 ps, and the shorter front-end and
sampler-noise decks moved the estimate's margins by 0.0005 UI at most. The row decks of the rotator, the supply and the sampler (bench/rows/) now run on KLU with larger steps
(10 ps for the rotator and the supply; the sampler's transients end 320 ps after the test edge), and the
rotator's sequences its octant boundaries in the logic's order, ends with a restart ramp and prints
boundary_excursion_ps. The model bench's whole wall time with these decks was 1,118 / 1,099 / 1,195 s at tt / slow / fast in the
clean-clone CI run of 45ec432 (2026-12-20) and 379 / 386 / 409 s in that of 8d38598 (model_bench_s;
build/signoff/giquart/spec/model/CORNER of each clone, beside the lanes, the row benches and the logic bench).

Each bench makes its own block runs at its own corner: the lane's first step and the model bench run the
same decks twice a corner. A cache of them between the two benches (commit b5be0f1) took CI from 2,113 to
1,671 s, but it made the model bench's figures come from another bench's runs, so it was taken out again
(docs/failures/ci-modes-wall-time.md).

## The faults in earlier CI runs (the README's paragraph of 65eabeb)

Signoff's faults check plants each deliberate test bug of `tests/faults/` in a copy of the project and needs
its check to fail there (`[[fault]]` in the configurations). In signoff/giquart.toml:
`clkbuf_pullup_length.patch` (clk_buf's output pull-up ten times too long; row supply_sensitivity: 1.15
ps/mV at slow against 0.387 clean, by hand on a copy of the schematic-rotator design, before the rotator was
drawn; 1.287 ps/mV at slow with the extracted rotator and the present row deck, `signoff sim ... supply` on a
patched copy, 2026-12-20, build/h2/fault_slow), `c2c_ck_pullup_length.patch` (cml2cmos's CK pull-up w=0.42 for w=2, in its schematic and the
rotator's layout alike, so that they still match; CK late against CKB; row tracking_ber: log10 -2.74 at tt
at offset 0, bench model on the patched copy with the extracted rotator, build/model_tt of that copy; since
the model takes the firmware's centred offsets, -3.253 at slow, where the centring cannot take up the skew,
-29.25 at tt and below 1e-30 at fast, the faults check of the clean-clone CI run of 8d38598) and
`logic_step_threshold.patch` (the loop steps when a count leads by three or more; row logic_bench: 2 failed
checks, by hand on a copy; with the load ramps and the order of change it still applies, and the trajectory
case fails, 752 of 804 words, on a patched copy, 2026-12-20, build/h4/dev/fault1.log; 7 failed cases in the
faults check of the clean-clone CI run of 8d38598; clkbuf_pullup_length 1.287 ps/mV there). In signoff/rotator.toml, the layout fault `pi8_tail_width.patch`: one of the
interpolator's unit tails drawn 3.8 um wide for 4 um in the layout script; signoff's LVS reports "Xpi/XMT3
is nfet_01v8 W=4 L=0.5 in the schematic and W=3.8 L=0.5 in the layout" (signoff extract on a patched copy).

## Figures with no row, and which loop each row takes, as the README of 65eabeb gave them

Other figures, no row: the spacing of the eight sampling instants at the sampler CLK pins (the lane's
instant_skew_ps, the worst deviation from 250 ps): 7.3 / 3.6 / 1.9 ps at tt / slow / fast (spacings 247.6
to 257.3 ps at tt; the CI runs of 3fdfbe2 and 93655ee), every rotator output driving one clk_buf (28.2 / 32.0 / 21.6 ps
when ROT2's pins drove the retiming trees too). The sampler's runt_mv (the worst excursion of Q or QB from
its rail at 0.1, 1 and 20 mV beyond its trip point): 75.6 to 77.1 mV over 16 mismatch samples at slow,
against the bench's 10 % of VDD. The retiming across the data offset (bench `retime`, schematic, hand runs
build/co/int_retime_slow and int_retime_fast on the balanced clocks and the NAND-latch sampler) holds from
-26 to +13 codes at slow and -25 to +18 at fast; the OFFSET register is clamped to -24..+13, whose upper
end keeps 26.9 ps at slow against the 43.6 ps the logic's rule allows (rtl/giquart_logic.sv). The model's plots:
`docs/plots/model_bathtub_tt.png`, `model_bathtub_slow.png`, `model_stateye_slow.png` (model, extracted
rotator, the clean-clone CI run's model benches); the logic's training trace at +1000 ppm:
`docs/plots/training_trace.png` (RTL on the model, bench logic); the lane's eyes: `docs/plots/eye_tt.png`,
`eye_slow.png`, `eye_fast.png` (transistor lane, extracted rotators, the clean-clone CI run's lane runs);
the rotator's layout: `docs/plots/rotator_layout.png`.

### Which loop each row takes

The logic has two loops: the specification's (LOOP_CFG.HOLDOFF = 0, its reset value) and a hold-off tracking
mode (HOLDOFF = 1: after a step, no second step the same way for two words, engaged only while the loop
tracks with a net slew below about 1,100 ppm), which the firmware sets after lock. The binding rows take the
specification's loop (HOLDOFF = 0): tracking_ber is the model's log10_ber with HOLDOFF = 0 at the firmware's
centred offsets; the lane's rows hold the rotators at the code that the logic locks to in that loop (no loop
runs on transistors); logic_bench checks the specification's loop in its cases and the tracking mode in its
own (word for word against model.loop in both). reset_to_centred is the firmware's whole bring-up, which
sets HOLDOFF after lock. The stretch row margin_1e12 takes the tracking mode at the firmware's
centred offsets (the model's margin_ui); the model bench prints the specification's loop's margin beside it
(margin_ui_spec) and the mode's error rate (log10_ber_holdoff). Hand runs of 2026-12-20 (model, a loaded
machine; the datasheet, section 6): margin_ui 0.302 UI at slow, margin_ui_spec 0.169 (build/h6/tail_slow); the clean-clone CI run of 8d38598 (2026-12-20): 0.2985 and 0.1752 at slow (build/signoff/giquart/spec/model/slow of that clone; 45ec432's gave the same).
