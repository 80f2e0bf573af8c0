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
after locking on the corner's model ([the lane bench](docs/lane.md)).

**The datasheet is [docs/datasheet.md](docs/datasheet.md)**: function, pins and levels, supplies, the register
map, the bring-up, integration, every row with its figure at each corner and its source, areas, the model's
assumptions, the plots, and what is not met. **What is not met** at sign-off is listed in
[signoff/pending](signoff/pending) (the datasheet's "Not met" says why).

## Results

Every row of the specification and of the data-rate modes, and the project's rows (boundary_excursion,
ck_ckb_skew, the data output's), from the clean-clone CI run of e241179 (2026-12-22, `bash .ci/run`, 8 cores,
nothing else running; green in 2,521 s; SIGNOFF PASS on all three configurations in signoff/). The clean-clone
CI runs of 3cb710b (documents changed alone) gave every figure the same on a host about twice as fast: green in
1,107 s on 8 cores and 3,886 s under `taskset -c 0,1` ([lane cost](docs/lane-cost.md), "CI on a faster host").

| row | limit | figure | corner | source |
|---|---|---|---|---|
| prbs_errors_tt | at most 0 errors | 0 errors in 264 bits | tt | transistor lane, extracted rotators and samplers (the logic's code 1) |
| prbs_errors | at most 0 errors, every corner | 0 errors in 264 bits at each of tt, slow and fast (codes 1 / 59 / 5) | all | transistor lane, extracted rotators and samplers |
| prbs_bits | at least 254 bits | 264 / 264 / 264 | tt / slow / fast | transistor lane |
| eye_width | at least 0.5 UI | 0.951 / 0.954 / 0.949 UI (at +-20 mV: 0.941 / 0.944 / 0.937) | tt / slow / fast | transistor lane |
| energy_per_bit | at most 50 pJ/bit | 7.61 pJ/bit (slow 7.07, fast 8.39, not judged) | tt | transistor lane |
| model_agreement | at most 20 % | 2.97 / 1.56 / 0.33 % (sampling margin, model 0.4205 / 0.4229 / 0.4345 UI, transistors 0.4334 / 0.4164 / 0.4331 UI) | tt / slow / fast | model against lane, same fixed codes, 0 ppm, no noise, jitter or loop dither |
| rotator_inl | at most 15 degrees | 2.158 degrees in signoff/giquart.toml, the worse of CK's 2.158 and CKB's 1.736 (DNL 1.783, no glitch), boundary_excursion_ps 2.92; 2.217 in signoff/rotator.toml, whose loads' samplers are schematics | slow | extracted rotator |
| boundary_excursion (the project's) | at most 31.25 ps, every corner | 5.47 / 5.36 / 4.52 ps | tt / slow / fast | extracted rotator, bench boundary |
| ck_ckb_skew (the project's) | at most 31.25 ps | 9.38 ps (the largest \|CKB - CK - half a period\| over the codes) | slow | extracted rotator, bench rotator |
| supply_sensitivity | at most 0.8 ps/mV | 0.534 ps/mV | slow | extracted rotator and schematic clk_buf |
| sampler_resolve | at most 400 ps, 16 mismatch samples | 384.9 ps, the worst of 16 (375.3 to 384.9), in both configurations; offset sigma 7.86 mV (16.6 before), hyst_mv -1.36 to +0.49, runt_mv up to 551.0 (no rows; [signoff/pending](signoff/pending)) | slow | extracted sampler |
| tracking_ber | log10 at most -12 | estimates -30 / -30 / -30, printed floored: below 1e-30 at both +1000 and -1000 ppm (noise 1.29 / 1.17 / 1.19 mV rms, 2 ps rms jitter assumed) | tt / slow / fast | model, the specification's loop |
| reset_to_centred | at most 100 us | 17.75 / 17.75 / 17.75 us (the worse of +-1000 ppm) | tt / slow / fast | model: the C++ firmware on the RTL closed around the time-domain model |
| margin_1e12 (stretch) | at least 0.3 UI | estimate 0.3058 UI (tt 0.3168, fast 0.2719), the tracking mode's at the firmware's offsets (the specification's loop: 0.1326) | slow | model |
| tracking_ber_hr | log10 at most -12 | estimates -30 / -30 / -30 in HR, 1 Gb/s (margin_ui_hr 0.3078 / 0.3128 / 0.3087 UI, no row) | tt / slow / fast | model, the specification's loop at offset 0 |
| tracking_ber_fr | log10 at most -12 | estimates -30 / -30 / -30 in FR, 500 Mb/s (margin_ui_fr 0.4064 / 0.4111 / 0.3998 UI, no row) | tt / slow / fast | model, as HR |
| reset_to_centred_hr | at most 100 us | 31.22 us | tt | model: the firmware on the RTL in HR |
| reset_to_centred_fr | at most 100 us | 2.36 us (no sweep in FR) | tt | model: the firmware on the RTL in FR |
| logic_bench | 0 failed checks | 0 failures in 308 checks, no listed misses, the data output's bits against PRBS7 in every mode ([the logic's benches](bench/logic/README.md)) | (RTL) | RTL on the model, tt parameters |
| stuck_lane_flag | flag set | set | (RTL) | RTL on the model |
| reset_unknowns | 0 unknown outputs | 0 (87 checkpoints) | (RTL) | RTL (Icarus) |
| data_port_errors, data_port_mismatches, data_port_bits (the project's) | 0, 0, at least 224 bits | 0, 0, 240 bits at each corner: the lane's D0..D7 replayed into the RTL come out of its data output as PRBS7 | all | transistor lane and RTL (Icarus) |
| flow_route_violations | 0 | 0 | (flow) | routed layout (the kit's stock OpenROAD flow, sky130hd) |
| flow_setup_slack | at least 0 ns | +0.0629 ns (slow +0.0629, fast +2.8820; one corner a session) | slow / fast cells, 5 % derate | routed layout |
| flow_hold_slack | at least 0 ns | +0.0556 ns (slow +0.0906, fast +0.0556) | slow / fast cells, 5 % derate | routed layout |


Earlier CI runs: [the CI history](docs/ci-history.md). "Transistor lane": the whole receiver as transistors,
PRBS7 at 2 Gb/s through the project's own channel and package models (no standard's compliance claimed; 264
bits without error prove no low error rate); "extracted": a drawn block (rotators, samplers) extracted by
signoff, capacitance only; "schematic": a hand-written subcircuit of kit devices with junction areas and
estimated wire loads; "model": the statistical model ([model/](model/README.md)), its error rates and margins
**estimates** (random data, Gaussian noise, 2 ps rms random jitter, floored at -30); "RTL": the logic in
Icarus; "routed layout": the kit's stock OpenROAD flow. Corners: tt 1.8 V 25 C; slow ss 1.71 V 125 C; fast ff
1.89 V -40 C. Which loop each row takes: [the loop that ships](docs/loop.md).

## Set-up

    make lane        # the main job: the transistor lane at tt on the bench's own settings (model bench, logic, transistor deck)
    make test        # the firmware's C++ unit tests, then the pytest tests

giquart needs `signoff`, the project's sign-off command, installed on the machine (`signoff help`): it judges
every row against the specification's limits. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that what failed is all on [signoff/pending](signoff/pending); FAIL, PARTIAL or ERROR is not.
`make venv` makes `.venv` from `requirements.txt` (NumPy, SciPy, scikit-rf, Matplotlib, pytest, cocotb).

## Make targets

| target | what it does |
|---|---|
| `make lane`, `make lane-slow`, `make lane-fast` | the transistor lane at that corner: the model bench, the logic's lock, the deck ([the lane bench](docs/lane.md)) |
| `make test` | the firmware's C++ unit tests, then the pytest tests |
| `make build`, `make layout` | the venv, the RTL check and the layouts; Magic draws the rotator and the sampler into build/gds/ |
| `make fw`, `make fw-test` | the firmware library (build/fw/libgiquart_fw.so and .a); its test runner on the register fake ([the firmware](fw/README.md)) |
| `make bringup`, `make bringup-modes`, `make bringup-sweep` | the firmware on the logic and the tt model; the same in QR, HR and FR; the longer sweep, not in CI ([bring-up bench](bench/bringup/README.md)) |
| `make logic`, `make logic-reset`, `make logic-long`, `make logic-power` | the [logic's benches](bench/logic/README.md) in Icarus; `logic-long` the long runs |
| `make flow` | the logic through the stock OpenROAD flow in build/flow (`NUM_CORES=N`; [the flow](docs/flow.md)) |
| `make rotator-slow`, `make supply-slow`, `make rotator-mismatch`, `make rotator-mismatch-track` | row benches at slow; the rotator row on eight mismatch samples and the tracking mode on their tables, not in CI ([rotator layout](docs/rotator-layout.md), [loop](docs/loop.md)) |
| `make lane-hr`, `make lane-fr`, `make jtol`, `make model-long` | not in CI: the lane at 1 Gb/s and 500 Mb/s ([modes](docs/lane-modes.md)); [jitter tolerance](docs/jtol.md); the [model](model/README.md)'s long runs |
| `make -j 4 lane-cm` | the lane's deck at tt and slow, the transmitter's common mode at 1.0 and 1.4 V, not in CI |
| `make plots`, `make plots-ci` | the plots in docs/plots/ |
| `make signoff` | `signoff run` on every configuration, all corners |
| `bash .ci/run` | what CI runs, from a clean clone ([CI and its faults check](docs/ci.md)) |

## Where the rest is

- The lane bench, its deck and knobs, and the model bench's block runs: [the lane bench](docs/lane.md); their
  cost: [lane cost](docs/lane-cost.md).
- The data-rate modes (QR, HR, FR), their rows and benches: [the modes](docs/lane-modes.md), "The modes in CI
  and beside it"; the registers: [the logic](rtl/README.md), "Data-rate modes".
- The drawn blocks: [the rotator's layout](docs/rotator-layout.md) and [the sampler's layout](docs/sampler-layout.md).
- The firmware and its bring-up: [the firmware](fw/README.md), "In the project"; [the bring-up bench](bench/bringup/README.md).
- The logic's flow: [the flow](docs/flow.md), "In the clean-clone CI runs".
- CI, its knobs and the faults check: [CI and its faults check](docs/ci.md).
- Block interfaces: [interfaces](docs/interfaces.md); design failure notes: [docs/failures/](docs/failures/).

## Tree

| folder | what |
|---|---|
| `rx/` | one `.subckt` a file a leaf block, and the levels `rotator.sp` and `giquart_afe.sp` |
| `layout/` | the drawn blocks' Magic scripts and their pictures' script |
| `rtl/` | the logic, SystemVerilog, one module a file ([its ports, register map and checks](rtl/README.md)) |
| `flow/` | the logic's OpenROAD flow: configuration, SDC, two Tcl hooks |
| `fw/` | the bring-up firmware (C++, one header), its register fake and test runner |
| `model/` | the statistical model and the loop (Python, NumPy, scikit-rf) |
| `bench/` | the lane and model drivers, row benches, block decks, logic, bring-up and flow benches, parts |
| `tests/` | pytest tests; `cases/` test inputs, `faults/` the deliberate test bugs |
| `signoff/` | the locked limits, the three configurations and the pending list |
| `docs/` | the datasheet, the subject docs above, design failure notes, plots |
