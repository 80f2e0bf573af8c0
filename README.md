# giquart

giquart is a 2 Gb/s quarter-rate receiver IP on SKY130 (1.8 V +-5 %, -40 to 125 C) for a plesiochronous
chip-to-chip link across one package substrate. It is a 2x-oversampled phase-tracking CDR: eight StrongARM
samplers take four data and four edge samples a 500 MHz period on clocks from four CML phase rotators, and
TSPC flops retime them in two ranks to one rotator's clock and demultiplex them 1:2 to 8 data and 8 edge bits
at 250 MHz.

```
 bench: TX PRBS7 50R/side 1.45 Vppd 30 ps -- channel 4 cm (vector fit + T line, 200 fF each end) --+   package RLC + neighbour steps -- VDD VSS
                                                                                                   v
 RXP RXN - rx_term - rx_inbuf -+- 4 data sa_sampler (D0..D3) -+
                               +- 4 edge sa_sampler (E0..E3) -+- retime, two ranks (tspc_dff) - demux 1:2 (tspc_dff, div2) - D0..D7 E0..E7 CLK250 -+
 PH0..PH7 (bench, 500 MHz) - 4 x rotator (2 x cml_sel4 - cml_pi8 - cml2cmos) - clk_buf - sampler and retiming clocks                                  |
 IBIAS (bench) - bias - tails of rx_inbuf and the CML blocks;  decap - on-die decoupling                                                           |
                                                                                                                                                   v
 giquart_logic (rtl/, 125 MHz after its own 1:2 stage): 16-bit words - Alexander votes - loop step (a count leads by more than 3; the hold-off
   tracking mode LOOP_CFG.HOLDOFF after lock) - code counter (loads ramp one code a word) + data offset (ramps) - decode -> the four rotators'
   SE0..3 SO0..3 W0..7 (from flops; octant boundaries across clk125's rising and falling edges);  PRBS7 checker;  sequencer with stuck-lane
   and lock time-outs;  register block (8-bit address, 32-bit data, rtl/README.md)
```

The transistor lane drives the rotator controls from the logic's own outputs at the code that the logic holds
after locking on the corner's model (below, "The lane").

**The datasheet is `docs/datasheet.md`**: function, pins and levels, supplies and currents, the register map,
the bring-up, every row with its figure at each corner and its source, areas, the model's assumptions, the
plots, and what is not met.

## Results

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

A short run proves no low error rate: each lane figure comes from one noiseless transient of the stated
number of bits (ngspice's devices are silent in transient), so "0 errors" means none in those bits. The
error rates of the model are estimates with the noise and jitter stated above, not measurements. The
channel, package and transmitter are the project's own bench models; no compliance with a standard is
claimed.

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

## Data-rate modes

The logic's MODE register (0x50) selects QR (2 Gb/s, the reset value), HR (1 Gb/s) or FR (500 Mb/s): the same
eight samplers and four rotators, with the roles of their samples changed (von Bueren et al., section III.B
and Fig. 3): in HR the edge samples are not read, the even data samples act as edges and the odd ones as
data (8 pairs a word); in FR the odd data samples are alternately edge and data (4 pairs), and the loop's
count carries over words (a word's own count could not follow +-1000 ppm there:
docs/failures/fr-per-word-count.md). OFFSET moves ROT3 against ROT1 in HR and no sampling point in FR. The
definitions are model/modes.py and rtl/README.md ("Data-rate modes"); the datasheet gives the registers,
the figures per mode and the jitter tolerance.

- **Rows of the project's own** (signoff/giquart.toml, not in the locked limits): tracking_ber_hr and
  tracking_ber_fr (the model bench's log10_ber_hr / _fr, every corner, at most -12, as tracking_ber) and
  reset_to_centred_hr / _fr (the bring-up in HR and FR, tt, at most 100 us, as reset_to_centred).
- **The model bench** runs the lower modes' estimates (bench/model/estimate.py --modes hr,fr, offset 0, the
  specification's loop, 2,000 words a run) as a process of its own beside the bring-up, with their pulses
  from the bench channel as a scikit-rf Network (model/channel.py) checked against the front-end transient
  at 2 Gb/s; at tt the bring-up in HR and FR (bench/bringup/bringup.py --modes hr,fr); at slow the jitter
  tolerance at 10 MHz (jtol_uipp_10mhz, QR, bench/model/jtol.py --short).
- **The logic bench** locks in HR and FR from three start codes, tracks +-1000 ppm with the RTL's code word
  for word against model.loop.Loop(1, mode), counts planted errors, times a lane with no transitions out,
  and changes mode (QR, HR, FR, QR) one code a word.
- **Not in CI** (make targets, results in docs/lane-modes.md, docs/jtol.md and the datasheet):
  `make lane-hr` and `make lane-fr` (the transistor lane at tt in the mode: knob GIQUART_MODE, about 16 and
  32 minutes for the deck), `make jtol` (the jitter tolerance of the three modes at slow on the model, about
  27 minutes on two processes; docs/plots/jtol_slow.png), `make bringup-modes` (the firmware in the three
  modes on the test case's parameters).

## Running it

`signoff` is a tool that this project needs: it is the project's sign-off command, installed on the
machine, and it judges every row against the specification's limits. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make lane        # the lane at typical (signoff sim ... lane --corner tt): model, logic, transistor deck; about 25 minutes before the short model decks; 20 to 22 minutes a corner in the clean-clone CI run of 8d38598, all three beside the other benches
    make test        # the firmware's C++ unit tests (make fw-test), then the pytest tests

Also: `make fw` (the firmware library, build/fw/libgiquart_fw.so and .a), `make fw-test` (its test runner
on the register fake; CI reads its closing line), `make flow` (the logic through the stock OpenROAD flow in
build/flow: about 12 minutes on 4 cores on an idle machine in the runs of 2026-12-19, `make flow NUM_CORES=4`;
25.5 to 37.7 minutes on 2 cores on a loaded one, 2026-12-20, docs/flow.md), `make bringup` (the firmware on the logic
and the tt model, build/bringup/tt), `make bringup-sweep` (the longer sweep over seeds, start codes and
+-1000 / +-3500 ppm, not in CI; its results in docs/datasheet.md and bench/bringup/README.md), `make layout` (Magic draws the rotator from `layout/rotator.tcl` into build/gds/rotator.gds; `make
build` does it too, and every signoff run needs it), `make lane-slow`, `make lane-fast`, `make logic`, `make logic-reset`, `make rotator-slow`,
`make supply-slow`, `make rotator-mismatch` (the rotator row bench at slow on eight fixed-seed mismatch
samples, not in CI; results in docs/rotator-layout.md), `make -j 4 lane-cm` (the lane's deck alone at tt and
slow with the far-end transmitter's common mode at 1.0 and 1.4 V, not in CI; results in the datasheet),
`make plots`, `make signoff` (the whole run, all corners), and
`bash .ci/run` (what CI runs: install, build, then `signoff run` on each configuration started at once, side
by side with `make test`, each its own log in build/ci/, printed when it ends; a failed test ends CI and the
signoff runs with it; last the pending list and CI's wall time). CI needs the shared lock folder
`../shared/lock` beside the clone for signoff's lock check, and fails at once without it. Before the signoff
runs it unsets every `GIQUART_` variable (the benches' knobs: GIQUART_SIM, GIQUART_BITS, GIQUART_CODES,
GIQUART_MODEL_PARAMS_ONLY and any other), printing each name it unsets, so that no knob reaches a sign-off
figure; a bench run by hand with a knob set prints it (`# knob NAME = 'VALUE' is set`) in its report and on
stderr. A test that can't run (a missing tool or file) fails; none is skipped. `make venv` makes `.venv` from `requirements.txt` (NumPy, SciPy, scikit-rf, Matplotlib, pytest, cocotb);
every package named by the specification was served, so nothing stands in for one.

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

## The rotator's layout

`layout/rotator.tcl` draws the phase rotator in Magic from the kit's device generators, by coordinates
(`make layout`; `docs/rotator-layout.md` has the floorplan and `docs/plots/rotator_layout.png` the picture).
81.08 x 100.00 um, 8,108 um2, at a pitch of 83.08 um in a row of four; 718.5 fF of wiring capacitance
(signoff's `rotator.area_um2` and `rotator.wiring_fF`). `signoff run signoff/rotator.toml`: DRC clean in the
kit's KLayout deck and Magic's full rules, LVS matched, rotator_inl met on the extraction. In
signoff/giquart.toml the rotator is a listed cell with that layout, so the lane, model, rotator and supply
benches simulate its extraction (capacitance only) in all four positions.

Schematic against extraction, slow corner, 2026-12-19 (benches rotator and supply; schematic runs by
`signoff sim ... --schematic` in build/cmp/rot_sch_slow and build/cmp/sup_sch_slow, extracted runs in
build/signoff/rotator and build/cmp/sup_ext_slow):

| figure | schematic | extracted |
|---|---|---|
| INL | 3.60 degrees | 1.85 degrees |
| DNL | 2.50 degrees | 1.48 degrees |
| CK delay at code 0 | 433 ps | 764 ps |
| supply sensitivity (with clk_buf) | 0.348 ps/mV | 0.529 ps/mV |
| rotator current from VDD | 900 uA | 954 uA |

The drawn wires load the CML nodes far beyond the first cut's estimates (each selector output about 47 fF
of wiring against 12 fF estimated): slower CML edges, a more linear blend, 330 ps more delay and half again
of supply sensitivity; both rows stay met. These are the row decks as they were then (one word a step,
SPARSE, 5 ps). The rotator's row deck now crosses each octant boundary in the logic's order (two words 4 ns
apart) and ends with a restart ramp; on it, 10 ps KLU, the extraction gave CK's INL 1.614 degrees at slow
(DNL 1.387; tt 2.056, fast 2.709; the row now takes the worse of CK and CKB, 1.834 at slow), no code-step or ramp glitch, and boundary_excursion_ps 47.2 at slow (45.6 to
47.2 at the three corners), set by the even selector's own change at 39 | 40, which the order does not fix
(docs/failures/rot-idle-selector.md); hand runs of `signoff sim ... rotator` on a loaded machine,
2026-12-20, build/h1/row_tt, row_slow and row_fast.

## The firmware and its bring-up

`fw/` is the bring-up firmware: a C++17 library with C linkage built by g++ from the Makefile, with one
header, `fw/include/giquart_fw.h`. It reaches the logic only through the caller's register accessors (read,
write, wait a number of words, and optionally pulse rst_n). `gq_bringup` resets, waits for the sequencer's
lock (with the firmware's own time-out), sets the loop's tracking mode (LOOP_CFG.HOLDOFF) once locked,
sweeps the data offset outwards from the tracked centre with the PRBS7 checker (64 words, 1,024 bits, an
offset, after 40 words to settle, which hold the offset's one-code ramp) to the first unclean offset each
side, centres the offset (an even clean run's middle rounded towards the edge with fewer errors, a sync loss
counting 16), checks it once more and reports the margin each side in codes and UI; each failure has its own
status code, named in the report (`fw/README.md`). `make fw-test` runs its C++ test runner on a register fake
(46 tests: known edges, centres and margins, the centring rule in both orders, the LOOP_CFG write, every
error code by its own fault, time-outs counted in waited words); it closes with `fw tests: 46 passed, 0
failed` (2026-12-20).

`bench/bringup/bringup.py` runs that library from cocotb against the logic in Icarus closed around the
time-domain lane model (ctypes callbacks into cocotb's `bridge` and `resume`), at +1000 and -1000 ppm, and
reads LOOP_CFG after the firmware's return (a GQ_OK with HOLDOFF off fails the run). The model bench runs it
after params.json and before the estimates, at its corner on its own parameters, and takes the model's
margins at the offsets the firmware centred on; it prints `lock_time_us` (reset to centred tracking, the
worse ppm: row reset_to_centred) and the firmware's margin `fw_margin_ui` beside the model's `margin_ui`.
The firmware's margin means no error in 1,024 bits at each offset, not an estimated 1e-12, so it is wider
than margin_ui. On hand runs of 2026-12-20 (model, loaded machine) lock_time_us is 17.81 us at tt and slow
(13.07 before: the mode widens the clean run by about 4 codes, so more offsets are swept), fw_margin_ui
0.375 (build/h6/tail2_tt_case, build/h6/tail_slow). `docs/plots/bringup_trace.png`: the code, the offset
and the sweep's error counts against time (model, tt parameters, +1000 ppm, drawn before the tracking mode;
`bench/bringup/README.md`).

## The logic's flow

`flow/` runs the logic through the kit's stock OpenROAD flow on sky130hd (`flow/config.mk`, the SDC
`flow/giquart_logic.sdc` with the 250 MHz input clock, the divided 125 MHz clock, a 5 % derate and the
ports' budgets, and two short Tcl hooks): corners slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V).
Each port's budget counts from the clock that launches or captures it outside the block, where that clock
meets the block: the AFE's d8/e8 from CLK250 at the clk250 port (0.10 to 0.20 ns, the AFE's own
clock-to-Q from bench/flow/afe_clk_q.sp, schematic, runs build/h3/afe_fast and afe_slow, with its edges as
input transitions), the register bus and the rotator controls from the forwarded clock at port clk125 (the
controls from its rising edge, and from its falling edge for what an octant boundary's second edge moves).
Bench `flow` (bench/flow/flow.tcl) runs the flow, times the routed result one corner a session on its own
extraction with the kit's rules (maximum RC at slow, minimum at fast), and reads the route violations,
slacks, cells, area and a typical-corner power estimate from the reports (`docs/flow.md`, each attempt in
`docs/failures/flow-timing.md`). Hand runs of 2026-12-20 (2 cores, a loaded machine): on the RTL of the CI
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
`docs/plots/logic_layout.png` (the run of 2026-12-19, before the modes).

## The lane

`bench/lane.tcl` (run by signoff as bench `lane`) is the model bench's script going on, at the bench's corner:
1. the model bench (`bench/model.tcl`, in `model/` of the run folder, with GIQUART_MODEL_PARAMS_ONLY=1, which
   the lane sets for this step alone): its short block decks through `$SIGNOFF_HEADER` and
   `$SIGNOFF_NETLIST` and the model's parameters (below, "The model bench's block runs"; `model/README.md`);
2. the logic on that model (`bench/logic/lock_codes.py`): giquart_logic in Icarus (cocotb) from reset at
   0 ppm until the sequencer reports TRACK; the code is the lower median of ROT0's code over the 64 words
   after lock; that code is forced with the loop off (it ramps there, one code a word) and the rotator
   controls are the RTL's own rot_se/rot_so/rot_w 40 words later, a settled word of that code;
3. the whole transistor deck on those controls, written from `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` (the
   listed cells, the rotator as its extraction), the hierarchy file `rx/giquart_afe.sp` and the bench parts,
   on one ngspice thread, and measured with `bench/measure/lane_report.py`;
4. the sampling margin on transistors and in the model at the same codes (`bench/model/margin.py`):
   `margin_error_pct`, with both margins printed.

A missing piece or a failed step fails the bench; there is no default code. The deck:
- the transmitter (`bench/tx.py`) sends PRBS7 from seed 0x7F (300 bits from 2 ns, 30 ps edges, 50 ohm a
  side, 1.45 Vppd into a matched load, common mode 1.2 V) through `bench/parts/channel_fit.sp`, a scikit-rf
  vector fit of the RLGC ladder `bench/parts/channel.sp` with its 180 ps delay as T lines (generated by
  `bench/channel_fit.py`; 4.1 dB at 1 GHz for the route alone, 200 fF of pad and ESD at each end of each
  line; `docs/plots/channel_loss.png`);
- the die is fed from the board through `bench/parts/package.sp`, whose neighbouring lanes draw a 20 mA step
  at 60 ns and release it at 110 ns, both inside the compared window (16 to 148 ns);
- the bench phases (`bench/parts/phases.sp`) and bias current (`bench/parts/ibias.sp`) come through real source
  impedances; every output of giquart_afe drives a logic input (`bench/parts/logic_load.sp`);
- D0..D7 are read at mid-period after each rising CLK250 edge, flattened in time order and compared with
  PRBS7 at every delay (polarity is not searched); `bits_checked`, `bit_errors`;
- `eye_width_ui` is the horizontal opening of the sampler inputs (rx_inbuf's outputs) at 0 V, the worst of the
  four UI slots of the quarter-rate frame, and `eye_width_20mv_ui` the opening at +-20 mV (the worse of the
  two, each printed too; no row); `energy_pj_per_bit` is the die supply's energy (through a 0 V sense source
  between package and die) over the compared window, per bit; bench sources are not counted.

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

The bench's knobs: `GIQUART_SIM` (the deck's settings by name), `GIQUART_BITS` (the bit count),
`GIQUART_CODES` (a code file instead of the logic's codes), `GIQUART_MODE` (hr or fr: the lane at 1 Gb/s or
500 Mb/s, make lane-hr / lane-fr) and `GIQUART_PARAMS` (a params file in place of the model bench's step) for
hand runs; `tests/cases/lane_codes.txt` holds
codes for hand runs of the deck alone, which the bench does not read otherwise. A knob set changes the bench:
it prints `# knob NAME = 'VALUE' is set: not the bench's own settings, so not a sign-off figure` in its
report and says so on stderr (the model bench likewise for GIQUART_MODEL_PARAMS_ONLY). CI unsets every
`GIQUART_` variable before its signoff runs.

## The model bench's block runs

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

## Tree

| folder | what |
|---|---|
| `rx/` | one `.subckt` a file for each leaf block, and the hierarchy levels `rotator.sp` and `giquart_afe.sp` |
| `layout/` | the rotator's layout script (`rotator.tcl`, Magic) and its picture's script (`plot_layout.py`, KLayout); `docs/rotator-layout.md` |
| `rtl/` | the logic, SystemVerilog, one module a file; its ports, register map and checks in `rtl/README.md` |
| `flow/` | the logic's OpenROAD flow: configuration, SDC, two Tcl hooks, its make fragment; `docs/flow.md` |
| `fw/` | the bring-up firmware (C++, one header), its register fake and test runner; `fw/README.md` |
| `model/` | the statistical model and the loop (Python, NumPy, scikit-rf); its equations and API in `model/README.md` |
| `bench/` | the lane and model drivers, the row benches (`rows/`), the model's block decks (`model/`), the logic's benches (`logic/`), the firmware's bring-up bench (`bringup/`), the flow's bench (`flow/`), the bench parts (`parts/`), block benches (`blocks/`), measurements (`measure/`) |
| `tests/` | pytest tests; `cases/` holds test inputs written here, `faults/` the deliberate test bugs of signoff's faults check, `fixtures/` files from elsewhere (none yet) |
| `signoff/` | the locked limits, the two configurations (`giquart.toml`, `rotator.toml`) and the pending list |
| `docs/` | the datasheet (`datasheet.md`), block interfaces, the lane's cost (`lane-cost.md`), the flow (`flow.md`), the rotator's layout, design failure notes (`failures/`), plots (`plots/`) |

The block interfaces (levels, bias, loads) are in `docs/interfaces.md`; each block's file gives its topology
and the reason for its sizes. Leaves beyond the block list: `cmos_inv` (the divide-by-2's feedback) and
`decap` (on-die decoupling of kit capacitors).
