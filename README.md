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

Every row of the specification and of the data-rate modes, and the project's row boundary_excursion, as the
clean-clone CI run of d3cb5f4 gave it (2026-12-22, `bash .ci/run` on this machine, 8 cores, nothing else
running; green in 3,184 s: SIGNOFF PASS on signoff/giquart.toml, signoff/rotator.toml and
signoff/sampler.toml). Each figure is that run's (build/signoff/CONFIG/spec/BENCH/CORNER of that clone).

| row | limit | figure | corner | source |
|---|---|---|---|---|
| prbs_errors_tt | at most 0 errors | 0 errors in 264 bits | tt | transistor lane, extracted rotators and samplers (the logic's code 1) |
| prbs_errors | at most 0 errors, every corner | 0 errors in 264 bits at each of tt, slow and fast (codes 1 / 59 / 5) | all | transistor lane, extracted rotators and samplers |
| prbs_bits | at least 254 bits | 264 / 264 / 264 | tt / slow / fast | transistor lane |
| eye_width | at least 0.5 UI | 0.951 / 0.954 / 0.949 UI (at +-20 mV: 0.941 / 0.944 / 0.937) | tt / slow / fast | transistor lane |
| energy_per_bit | at most 50 pJ/bit | 7.61 pJ/bit (slow 7.07, fast 8.39, not judged) | tt | transistor lane |
| model_agreement | at most 20 % | 2.92 / 1.59 / 0.38 % (sampling margin, model 0.4207 / 0.4230 / 0.4348 UI, transistors 0.4334 / 0.4164 / 0.4331 UI) | tt / slow / fast | model and transistor lane, same codes |
| rotator_inl | at most 15 degrees | 2.158 degrees in signoff/giquart.toml, the worse of CK's 2.158 and CKB's 1.736 (DNL 1.783; no code-step glitch), boundary_excursion_ps 2.92; 2.217 in signoff/rotator.toml, whose loads' samplers are the deck's schematics (in giquart.toml the extracted cell) | slow | extracted rotator |
| boundary_excursion (the project's) | at most 31.25 ps, every corner | 5.47 / 5.36 / 4.52 ps (66.6 to 68.4 on the former layout, hand runs) | tt / slow / fast | extracted rotator, bench boundary |
| supply_sensitivity | at most 0.8 ps/mV | 0.534 ps/mV | slow | extracted rotator and schematic clk_buf |
| sampler_resolve | at most 400 ps, 16 mismatch samples | 384.9 ps, the worst of 16 (375.3 to 384.9), in both configurations; offset sigma 7.86 mV (16.6 before), hyst_mv -1.36 to +0.49, runt_mv up to 551.0 (no rows; signoff/pending) | slow | extracted sampler |
| tracking_ber | log10 at most -12 | estimates -30 / -30 / -30, printed floored: below 1e-30 at both +1000 and -1000 ppm (noise 1.29 / 1.17 / 1.19 mV rms, 2 ps rms jitter assumed) | tt / slow / fast | model, the specification's loop |
| reset_to_centred | at most 100 us | 17.72 / 17.72 / 17.72 us (the worse of +-1000 ppm) | tt / slow / fast | model: the C++ firmware on the RTL closed around the time-domain model |
| margin_1e12 (stretch) | at least 0.3 UI | estimate 0.306 UI (tt 0.317, fast 0.2883), the tracking mode's at the firmware's offsets (the specification's loop: 0.1328) | slow | model |
| tracking_ber_hr | log10 at most -12 | estimates -30 / -30 / -30 in HR, 1 Gb/s (margin_ui_hr 0.3078 / 0.3128 / 0.3087 UI, no row) | tt / slow / fast | model, the specification's loop at offset 0 |
| tracking_ber_fr | log10 at most -12 | estimates -30 / -30 / -30 in FR, 500 Mb/s (margin_ui_fr 0.4064 / 0.4111 / 0.3998 UI, no row) | tt / slow / fast | model, as HR |
| reset_to_centred_hr | at most 100 us | 31.19 us | tt | model: the firmware on the RTL in HR |
| reset_to_centred_fr | at most 100 us | 2.33 us (no sweep in FR) | tt | model: the firmware on the RTL in FR |
| logic_bench | 0 failed checks | 0 failures (and 5 listed misses, bench/logic/README.md) | (RTL) | RTL on the model, tt parameters |
| stuck_lane_flag | flag set | set | (RTL) | RTL on the model |
| reset_unknowns | 0 unknown outputs | 0 (87 checkpoints) | (RTL) | RTL (Icarus) |
| flow_route_violations | 0 | 0 | (flow) | routed layout (the kit's stock OpenROAD flow, sky130hd) |
| flow_setup_slack | at least 0 ns | +0.0631 ns (slow +0.0631, fast +2.8680; one corner a session) | slow / fast cells, 5 % derate | routed layout |
| flow_hold_slack | at least 0 ns | +0.0569 ns (slow +0.1912, fast +0.0569) | slow / fast cells, 5 % derate | routed layout |

Every figure equals that of the clean-clone CI run of 8ef0b1b (docs/ci-history.md): between the two the sampler
row's deck changed (it no longer searches the apertures, which are the model deck's), the boundary measurement
writes its crossings through the rotator measurement's function (the same file), and the lane-cm target, its
codes and the docs changed. The logic and its benches, the flow and the firmware are those of bf05f69, and so are their
figures. What changed the analog ones since bf05f69: the matched, drawn sampler (8/0.3 input pairs) and rx_inbuf
at three times its former current for their load (5.44 to 7.61 pJ/bit at tt), the rotator's make-before-break
selectors and IB's shield, rx_term's common-mode divider, and wire estimates added in giquart_afe and tspc_dff.

What the labels mean: "transistor lane" is the whole receiver as transistors (bench `lane`), PRBS7 at 2 Gb/s
from the bench transmitter through the project's channel and package models; "extracted" is a drawn block (the
rotator, `layout/rotator.tcl`, in all four positions; the sampler, `layout/sa_sampler.tcl`, in all eight)
extracted by signoff (capacitance only); "schematic"
is a block's hand-written subcircuit of kit devices with junction areas and estimated wire loads, which is
why signoff labels the lane's rows "met on the schematic"; "model" is the statistical model (`model/`) with
its parameters from that corner's own block simulations (the rotator's extracted), whose error rates and
margins are **estimates** that assume random data, Gaussian noise at the sampler inputs (the front end's and
the sampler's own, by `.noise`) and Gaussian random jitter of 2 ps rms on each sampling instant, printed
floored at -30; "RTL" is the logic in Icarus; "routed layout" is the logic through the kit's stock OpenROAD
flow. tt, slow and fast are the specification's corners (tt 1.8 V 25 C; slow ss 1.71 V 125 C; fast ff
1.89 V -40 C). The lane's "0 errors" means none in the 264 bits compared (a short run proves no low error
rate); the channel, package and transmitter are the project's own, and no compliance with a standard is
claimed. Pending items are in `signoff/pending`; only `signoff run` judges them. Earlier CI runs and their
figures: `docs/ci-history.md`.

## Set-up

    make lane        # the main job: the transistor lane at tt on the bench's own settings (model bench, logic, transistor deck)
    make test        # the firmware's C++ unit tests, then the pytest tests

giquart needs `signoff`, the project's sign-off command, installed on the machine (`signoff help`): it judges
every row against the specification's limits, and only a last line of SIGNOFF PASS is signed off (SIGNOFF
OPEN: all that failed is listed in `signoff/pending`). `bash .ci/run` is what CI runs ("Running it", below).

## Which loop each row takes

The logic has two loops: the specification's (LOOP_CFG.HOLDOFF = 0, its reset value) and a tracking mode
(HOLDOFF = 1, which the firmware sets after lock and leaves on: the loop that ships), a second-order loop
while the sequencer tracks: a frequency path that takes a steady offset, a phase path on two accumulated
decisions with a two-word hold-off, and a release to the specification's stepping after twelve decisions the
same way (docs/loop.md). The binding rows take the
specification's loop (HOLDOFF = 0): tracking_ber is the model's log10_ber with HOLDOFF = 0 at the firmware's
centred offsets; the lane's rows hold the rotators at the code that the logic locks to in that loop (no loop
runs on transistors); logic_bench checks the specification's loop in its cases and the tracking mode in its
own (word for word against model.loop in both). reset_to_centred is the firmware's whole bring-up, which
sets HOLDOFF after lock. The stretch row margin_1e12 takes the tracking mode at the firmware's
centred offsets (the model's margin_ui); the model bench prints the specification's loop's margin beside it
(margin_ui_spec) and the mode's error rate (log10_ber_holdoff).

## Data-rate modes

The logic's MODE register (0x50) selects QR (2 Gb/s, the reset value), HR (1 Gb/s) or FR (500 Mb/s): the same
eight samplers and four rotators, with the roles of their samples changed (von Bueren et al., section III.B
and Fig. 3): in HR the edge samples are not read, the even data samples act as edges and the odd ones as
data (8 pairs a word); in FR the odd data samples are alternately edge and data (4 pairs). In QR a word's
decision is a lead of more than three (the specification's rule), in HR and FR the word's majority (the
paper's "single early or late signal after majority voting"; docs/failures/fr-per-word-count.md). OFFSET moves ROT3 against ROT1 in HR and no sampling point in FR. The
definitions are model/modes.py and rtl/README.md ("Data-rate modes"); the datasheet gives the registers,
the figures per mode and the jitter tolerance.

- **Rows** (now in the locked signoff/giquart.limits.toml): tracking_ber_hr and tracking_ber_fr (the model
  bench's log10_ber_hr / _fr, every corner, at most -12, as tracking_ber) and reset_to_centred_hr / _fr (the
  bring-up in HR and FR, tt, at most 100 us, as reset_to_centred).
- **The model bench** runs the lower modes' estimates (bench/model/estimate.py --modes hr,fr, offset 0, the
  specification's loop, 2,000 words a run) as a process of its own beside the bring-up, with their pulses
  from the bench channel as a scikit-rf Network (model/channel.py) checked against the front-end transient
  at 2 Gb/s; at tt the bring-up in HR and FR (bench/bringup/bringup.py --modes hr,fr); at slow the jitter
  tolerance at 10 MHz in QR of the tracking mode that ships (jtol_uipp_10mhz, bench/model/jtol.py --short).
- **The logic bench** locks in HR and FR from three start codes, tracks +-1000 ppm with the RTL's code word
  for word against model.loop.Loop(1, mode), counts planted errors, times a lane with no transitions out,
  and changes mode (QR, HR, FR, QR) one code a word.
- **Not in CI** (make targets, results in docs/lane-modes.md, docs/jtol.md and the datasheet):
  `make lane-hr` and `make lane-fr` (the transistor lane at tt in the mode: knob GIQUART_MODE, about 16 and
  32 minutes for the deck), `make jtol` (the jitter tolerance of both loops in the three modes at slow on the
  model, about an hour on two processes; docs/plots/jtol_slow.png), `make bringup-modes` (the firmware in the three
  modes on the test case's parameters), `make logic-long` (the loop that ships in every mode at +-1000 ppm for
  40,000 words on the RTL around the lane model, about 570 CPU s; bench/logic/README.md, "Long runs") and `make
  model-long` (the same on the model at tt, slow and fast, about 450 CPU s a corner; model/README.md).

## Running it

Besides the two set-up commands: `make fw` (the firmware library, build/fw/libgiquart_fw.so and .a), `make fw-test` (its test runner
on the register fake; CI reads its closing line), `make flow` (the logic through the stock OpenROAD flow in
build/flow, on a thread for each core the process may use or `make flow NUM_CORES=N`; docs/flow.md), `make bringup` (the firmware on the logic
and the tt model, build/bringup/tt), `make bringup-sweep` (the longer sweep over seeds, start codes and
+-1000 / +-3500 ppm, not in CI; its results in docs/datasheet.md and bench/bringup/README.md), `make layout` (Magic draws the rotator and the sampler from `layout/rotator.tcl` and `layout/sa_sampler.tcl` into build/gds/; `make
build` does it too, and every signoff run needs it), `make lane-slow`, `make lane-fast`, `make logic`, `make logic-reset`, `make rotator-slow`,
`make supply-slow`, `make rotator-mismatch` (the rotator row bench at slow on eight fixed-seed mismatch
samples, not in CI; results in docs/rotator-layout.md), `make -j 4 lane-cm` (the lane's deck alone at tt and
slow with the far-end transmitter's common mode at 1.0 and 1.4 V, not in CI; results in the datasheet),
`make plots`, `make signoff` (the whole run, all corners), and
`bash .ci/run` (what CI runs: install, build, then `signoff run` on each configuration started at once, side
by side with `make test`: signoff/giquart.toml on every core the process may use, signoff/rotator.toml and
signoff/sampler.toml on a quarter of them each, at least one (`signoff run -j`); each its own log in build/ci/,
printed when it ends; a failed test ends CI and the signoff runs with it; last the pending list and CI's wall
time; its cost bench by bench, on 8 cores and on 2, is in docs/lane-cost.md). CI needs the shared lock folder
`../shared/lock` beside the clone for signoff's lock check, and fails at once without it. Before the signoff
runs it unsets every `GIQUART_` variable (the benches' knobs: GIQUART_SIM, GIQUART_BITS, GIQUART_CODES,
GIQUART_MODEL_PARAMS_ONLY and any other), printing each name it unsets, so that no knob reaches a sign-off
figure; a bench run by hand with a knob set prints it (`# knob NAME = 'VALUE' is set`) in its report and on
stderr. A test that can't run (a missing tool or file) fails; none is skipped. `make venv` makes `.venv` from `requirements.txt` (NumPy, SciPy, scikit-rf, Matplotlib, pytest, cocotb);
every package named by the specification was served, so nothing stands in for one.

Signoff's faults check plants each deliberate test bug of `tests/faults/` in a copy of the project and needs
its check to fail there (`[[fault]]` in the configurations). In signoff/giquart.toml:
`clkbuf_pullup_length.patch` (clk_buf's output pull-up ten times too long; row supply_sensitivity, 1.591
ps/mV at slow against 0.534 clean), `c2c_ck_pullup_length.patch` (cml2cmos's CK pull-up w=0.42 for w=2, in
its schematic and the rotator's layout alike, so that they still match; CK late against CKB; row
tracking_ber, -1.721 at slow and -3.961 at tt, where the firmware's centring cannot take up the skew) and
`logic_step_threshold.patch` (the loop steps when a count leads by three or more; row logic_bench, 9 failed
cases, 8 failed checks with the second-order loop), all three caught in the clean-clone CI run of d3cb5f4. In signoff/rotator.toml, the layout fault
`pi8_tail_width.patch`: one of the interpolator's unit tails drawn 3.8 um wide for 4 um in the layout script;
signoff's LVS reports "Xpi/XMT3 is nfet_01v8 W=4 L=0.5 in the schematic and W=3.8 L=0.5 in the layout"
(caught in the same run). In signoff/sampler.toml, the layout fault `sa_sampler_pair_finger.patch`: one
finger of the input pair drawn 3.8 um wide for 4 um in the layout script, which signoff's LVS reports.

## The drawn blocks

Two leaves are drawn in Magic from the kit's device generators, by coordinates, each by a short script of
its own (`make layout` writes build/gds/rotator.gds and build/gds/sa_sampler.gds, build products), and each
has its own configuration of kind analog: DRC clean in the kit's KLayout deck and Magic's full rules, LVS
matched, its row met on its extraction. In signoff/giquart.toml both are listed cells with their layouts,
so every bench that holds them simulates their extractions (capacitance only): the rotator in all four
positions, the sampler in all eight.
- **The rotator** (`layout/rotator.tcl`, `docs/rotator-layout.md`, `docs/plots/rotator_layout.png`): 81.08 x
  111.60 um, 9,049 um2, at a pitch of 83.08 um in a row of four; the selectors' make-before-break drivers
  sit under each selector (cell rot_drv4), and IB runs between VSS shields (a met3 line beside it in the
  control channel, met4 under its turns): SE3's line beside IB had put 9.4 fF onto it, and its step at an
  octant boundary dropped every tail of the rotator (docs/failures/rot-sel4-boundary-kick.md).
- **The sampler** (`layout/sa_sampler.tcl`, `docs/plots/sampler_layout.png`): 26.06 x 33.25 um, 866 um2
  (the eight 6,930 um2); the input pair and both cross-coupled pairs are
  common-centroid (ABBA, two fingers a device), each twin's wiring mirrors the other's with the tracks
  changing places at the centre line, the input bars run between VSS shields, and the cell has its
  substrate and well ties; every port is labelled on metal. Its wires replaced the schematic's estimates
  (the first drawing's track channels put 10 to 26 fF on the latch's nodes and cost some 270 ps of
  resolve: docs/failures/samp-layout-wiring.md).

## The firmware and its bring-up

`fw/` is the bring-up firmware: a C++17 library with C linkage built by g++ from the Makefile, with one
header, `fw/include/giquart_fw.h`. It reaches the logic only through the caller's register accessors (read,
write, wait a number of words, and optionally pulse rst_n). `gq_bringup` resets, waits for the sequencer's
lock (with the firmware's own time-out), sets the loop's tracking mode (LOOP_CFG.HOLDOFF) once locked,
sweeps the data offset outwards from the tracked centre with the PRBS7 checker (64 words, 1,024 bits, an
offset, after 40 words to settle, which hold the offset's one-code ramp) to the first unclean offset each
side, centres the offset (an even clean run's middle rounded towards 0, the loop's own centre, where both
sides have an edge), checks it once more and reports the margin each side in codes and UI; each failure has its own
status code, named in the report (`fw/README.md`). `make fw-test` runs its C++ test runner on a register fake
(59 tests: known edges, centres and margins, the centring rule with either edge the cleaner, the LOOP_CFG write and its
ENGAGED, RELEASED and FREQ fields, every error code by its own fault, time-outs counted in waited words, a
re-run after a stuck lane); it closes with `fw tests: 59 passed, 0 failed` (2026-12-21).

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
`docs/failures/flow-timing.md`). In the clean-clone CI run of bf05f69 (3 threads, 14.6 flow minutes): 0
route violations, setup +0.0631 / +2.8680 ns and hold +0.1912 / +0.0569 ns (slow / fast), 6,855 cells, core
148,016 um2 (41.6 % used after the flow), 7.22 mW at tt (clock 1.89, sequential 2.86, combinational 2.46) on a
locked, tracking lane's activity in the mission mode (CTRL.STATS_OFF and CHK_OFF set: the loop counts and the
PRBS7 checker stopped; the RTL case bench/logic/test_activity.py replayed into the routed netlist in Icarus;
54.20 mW on OpenSTA's own vectorless activity): 6.23 mW with the earlier tracking mode, 8.92 before that
(docs/flow.md, "Half the power" and "The second-order loop"). The slow corner's setup slack is thin. Earlier flow runs and their timing repairs: docs/flow.md and docs/ci-history.md. The routed
block: `docs/plots/logic_layout.png` (a `make flow` run of 2026-12-19, before the data-rate modes).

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

Cost (`docs/lane-cost.md`): the transistor deck runs on KLU with the trapezoidal rule at a 15 ps maximum
step, the fitted channel and the bench phases as sources without breakpoints (bench/parts/phases_fn.sp):
2.19 / 2.04 / 2.78 CPU s a bit at tt / slow / fast (300 bits sent) in the clean-clone CI run of d3cb5f4 on 8
cores, beside the other benches (2.21 / 2.09 / 2.53 in that of 8ef0b1b; 1.77 / 1.64 / 1.92 in that of bf05f69,
before the extracted samplers and the added wires); a corner's whole lane bench took 1,895 / 1,859 / 2,343 s there
(1,801 / 1,801 / 2,220 in 8ef0b1b's, 1,071 / 1,041 / 1,196 in bf05f69's), its model step 1,219 / 1,230 / 1,488 s
of it, the block runs one at a time on a machine kept busy.

The bench's knobs: `GIQUART_SIM` (the deck's settings by name), `GIQUART_BITS` (the bit count),
`GIQUART_CODES` (a code file instead of the logic's codes), `GIQUART_MODE` (hr or fr: the lane at 1 Gb/s or
500 Mb/s, make lane-hr / lane-fr) and `GIQUART_PARAMS` (a params file in place of the model bench's step) for
hand runs; `tests/cases/lane_codes.txt` holds
codes for hand runs of the deck alone, which the bench does not read otherwise. A knob set changes the bench:
it prints `# knob NAME = 'VALUE' is set: not the bench's own settings, so not a sign-off figure` in its
report and says so on stderr (the model bench likewise for GIQUART_MODEL_PARAMS_ONLY). CI unsets every
`GIQUART_` variable before its signoff runs.

## The model bench's block runs

`bench/model.tcl` (bench `model`, and the lane's first step) runs its own short block decks, not the row
benches': the rotator table (bench/model/rot_table.sp: one sweep up through the 64 codes on the rotator row
deck's circuit, the trapezoidal rule at 20 ps), the clock paths (bench/model/clk_paths.sp), the supply gain
(bench/model/supply_gain.sp in two slices side by side, vdd - 20 mV and vdd + 20 mV, eight codes each), the
sampler's trip points and aperture on eight mismatch samples (bench/model/sampler_trip.sp, the row deck's
secant searches without its resolve part), the front end (bench/model/frontend.sp, 56 ns, the trapezoidal
rule at 7 ps), the sampler noise (bench/model/sampler_noise.sp), the receiver's load (bench/model/rx_load.sp)
and the droop (bench/model/droop.sp). It starts its block runs onto idle cores: one always, more (at most four,
at most the cores it may use) only while one of its own CPUs was idle over the last half second (/proc/stat), so
that beside the other benches they take one or two slots and alone (the faults check) up to four; its processes
after params.json take half of the cores, and on four cores or more all of them run at nice 10 (the lane's first
step at the normal priority), so that on a busy machine the lanes' decks and the flow come first (bench/model.tcl;
the counts from the affinity, not from signoff's OMP_NUM_THREADS=1). Each deck's comments give its figures against the
longer deck it replaces, and docs/lane-cost.md the CPU of each, before and after.

Each bench makes its own block runs at its own corner: the lane's first step and the model bench run the
same decks twice a corner, and the converter fault's model benches a third time. A cache of them between
the two benches was tried and taken out: it made the model bench's figures come from another bench's runs
(docs/failures/ci-modes-wall-time.md); benches share no results, so a cache of single ngspice runs keyed by their
inputs, written later for the CPU (docs/failures/ci-cpu-half.md), was taken out before CI ran it.

## Tree

| folder | what |
|---|---|
| `rx/` | one `.subckt` a file for each leaf block, and the hierarchy levels `rotator.sp` and `giquart_afe.sp` |
| `layout/` | the drawn blocks' layout scripts (`rotator.tcl`, `sa_sampler.tcl`, Magic) and their pictures' script (`plot_layout.py`, KLayout); `docs/rotator-layout.md` |
| `rtl/` | the logic, SystemVerilog, one module a file; its ports, register map and checks in `rtl/README.md` |
| `flow/` | the logic's OpenROAD flow: configuration, SDC, two Tcl hooks, its make fragment; `docs/flow.md` |
| `fw/` | the bring-up firmware (C++, one header), its register fake and test runner; `fw/README.md` |
| `model/` | the statistical model and the loop (Python, NumPy, scikit-rf); its equations and API in `model/README.md` |
| `bench/` | the lane and model drivers, the row benches (`rows/`), the model's block decks (`model/`), the logic's benches (`logic/`), the firmware's bring-up bench (`bringup/`), the flow's bench (`flow/`), the bench parts (`parts/`), block benches (`blocks/`), measurements (`measure/`) |
| `tests/` | pytest tests; `cases/` holds test inputs written here, `faults/` the deliberate test bugs of signoff's faults check, `fixtures/` files from elsewhere (none yet) |
| `signoff/` | the locked limits, the three configurations (`giquart.toml`, `rotator.toml`, `sampler.toml`) and the pending list |
| `tools/` | `cpu_monitor.py`: CPU seconds by bench over a CI run, beside `bash .ci/run` (docs/lane-cost.md) |
| `docs/` | the datasheet (`datasheet.md`), block interfaces, the lane's and CI's cost (`lane-cost.md`), earlier CI runs (`ci-history.md`), the flow (`flow.md`), the rotator's layout, design failure notes (`failures/`), plots (`plots/`) |

The block interfaces (levels, bias, loads) are in `docs/interfaces.md`; each block's file gives its topology
and the reason for its sizes. Leaves beyond the block list: `cmos_inv` (the divide-by-2's feedback) and
`decap` (on-die decoupling of kit capacitors).
