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
 giquart_logic (rtl/, 125 MHz after its own 1:2 stage): 16-bit words - Alexander votes - loop step (a count leads by more than 3) - code counter
   + data offset - decode -> the four rotators' SE0..3 SO0..3 W0..7 (registered);  PRBS7 checker;  sequencer with stuck-lane and lock
   time-outs;  register block (8-bit address, 32-bit data, rtl/README.md)
```

The transistor lane drives the rotator controls from the logic's own outputs at the code that the logic holds
after locking on the corner's model (below, "The lane").

## Results

Every row of the specification, as the last runs gave it. "schematic" means the blocks as their hand-written
schematics (kit devices, junction areas, estimated wire loads); nothing is extracted yet. "model" means the
statistical model (`model/`) with its parameters from that corner's block simulations: its error rates and
margins are **estimates** that assume random data, Gaussian noise at the sampler inputs (front end by `.noise`
at the balanced point, 0.75 to 0.98 mV rms with the sampler's own input-referred noise, by corner) and an
assumed Gaussian random jitter of 2 ps rms on each sampling instant. Pending rows are listed in
`signoff/pending` with their reasons; only `signoff run` judges them.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| prbs_errors_tt | at most 0 errors | 0 errors in 264 bits | tt | schematic (transistor lane, the logic's code 57) | lane, tt |
| prbs_errors | at most 0 errors, every corner, extracted rotators | 0 in 264 bits at tt, slow and fast (codes 57 / 4 / 60) | all | schematic: the rotators are not drawn or extracted yet | lane, tt / slow / fast |
| prbs_bits | at least 254 bits | 264 / 264 / 264 | tt / slow / fast | schematic (transistor lane) | lane, tt / slow / fast |
| eye_width | at least 0.5 UI | 0.953 / 0.955 / 0.951 UI (at +-20 mV: 0.941 / 0.945 / 0.939) | tt / slow / fast | schematic (transistor lane) | lane, tt / slow / fast |
| energy_per_bit | at most 50 pJ/bit | 7.04 pJ/bit (slow 6.57, fast 7.75, not judged) | tt | schematic (transistor lane) | lane, tt |
| model_agreement | at most 20 % | 6.55 / 0.65 / 2.98 % (sampling margin, model 0.427 / 0.419 / 0.428 UI, transistors 0.457 / 0.416 / 0.416 UI) | tt / slow / fast | model and transistor lane, same codes | lane, tt / slow / fast |
| rotator_inl | at most 15 degrees | 3.21 degrees (tt 3.66, fast 4.81; DNL 2.25 at slow; no code-step glitch at any corner); the extracted figure comes with the layout | slow | schematic (row bench rotator) | rotator, tt / slow / fast |
| supply_sensitivity | at most 0.8 ps/mV | 0.387 ps/mV (tt 0.290, fast 0.173) | slow | schematic (row bench supply) | supply, tt / slow / fast |
| sampler_resolve | at most 400 ps, 16 mismatch samples | 268.5 ps, the worst of 16 (260.4 to 268.5; trip points -12.2 to +10.5 mV, sd 5.8 mV; aperture 29 to 34 ps) | slow | schematic (row bench sampler) | sampler, slow |
| tracking_ber | log10 at most -12 | estimates -10950 / -11490 / -4607 (the worse of +-1000 ppm, -1000 ppm at each) | tt / slow / fast | model | model, tt / slow / fast |
| reset_to_centred | at most 100 us | pending: the firmware and its cocotb bench are not built yet (the logic alone locks in 129 words, 1.03 us, on the model at tt) | all | model | none |
| margin_1e12 (stretch) | at least 0.3 UI | estimate 0.123 UI (tt 0.111, fast 0.079): missed, the loop's dither of about 7 codes peak to peak | slow | model | model, tt / slow / fast |
| logic_bench | 0 failed checks | 0 of 72 (and 5 listed misses: the check as first written, the largest phase error after lock at most 4.0 codes, missed by 0.01; bench/logic/README.md); lock in 129 words from five start codes, tracking at +-1000 and +-3500 ppm | (RTL) | RTL on the model, tt parameters | logic |
| stuck_lane_flag | flag set | set, 513 words after the start | (RTL) | RTL on the model | logic |
| reset_unknowns | 0 unknown outputs | 0 of 98 output bits | (RTL) | RTL (Icarus) | logic_reset |
| flow_route_violations | 0 | pending: no flow yet | (flow) | routed layout | none |
| flow_setup_slack | at least 0 ns | pending: no flow yet | (flow) | routed layout | none |
| flow_hold_slack | at least 0 ns | pending: no flow yet | (flow) | routed layout | none |

Runs by `signoff sim signoff/giquart.toml BENCH --corner CORNER -j 1` with the bench and
corner named in the last column: "lane" in build/lane/int_CORNER (the whole bench: the model's block runs, the
logic on the model, the transistor deck); "model" in build/model/CORNER; "sampler" in build/samp/sampler_slow
(signoff's own 16 mismatch samples); "rotator" and "supply" at tt and fast from the runs made before the two
benches were committed (their run folders were not kept), at slow, the rows' corner, from the clean-clone CI
run below (3.21 degrees and 0.387 ps/mV, as the earlier runs gave); "logic" and "logic_reset" (no corner) in build/logic/lead_final. `bash .ci/run` on a clean clone of commit 7e906cb (2026-12-19, this
machine, 8 cores) gave the same lane, model and row figures to the last printed digit and ended SIGNOFF OPEN
on both configurations: giquart's spec check 13 of 17 items passed (the four open are reset_to_centred and
the flow's three rows) in 2,091 s, its faults check 3 of 3 caught in 1,680 s; the rotator's configuration
ended OPEN on its layout (383 s). The run took 4,225 s, well over the 30 minutes that CI aims at: the lane
runs the model's block simulations again at each corner, and the tracking_ber fault reruns the model bench
at all three corners. The transistor deck cost 1.78 / 1.63 / 1.92 CPU s a bit there (tt / slow / fast). prbs_errors is met by signoff on the schematic, but the
specification asks for it with extracted rotators, which come with the rotator's layout.

A short run proves no low error rate: each lane figure comes from one noiseless transient of the stated
number of bits (ngspice's devices are silent in transient), so "0 errors" means none in those bits. The
error rates of the model are estimates with the noise and jitter stated above, not measurements. The
channel, package and transmitter are the project's own bench models; no compliance with a standard is
claimed.

Other figures, no row: the retiming across the data offset (bench `retime`, schematic, build/samp/retime_*)
holds from -28 to +14 codes at slow, -26 to +19 at fast and -27 to +16 at tt; the OFFSET register is clamped
to -24..+13 (both corners' range, less the rotators' INL, 2 x 17.8 ps, and the sampler mismatch's 8 ps of
resolve time). The model's plots: `docs/plots/model_bathtub_tt.png`, `model_bathtub_slow.png`,
`model_stateye_slow.png` (model, runs build/model/tt and build/model/slow); the logic's training trace at
+1000 ppm: `docs/plots/training_trace.png` (RTL on the model, bench logic); the lane's eyes:
`docs/plots/eye_tt.png`, `eye_slow.png`, `eye_fast.png` (schematic, the clean-clone CI run's lane runs).

## Running it

`signoff` is a tool that this project needs: it is the project's sign-off command, installed on the
machine, and it judges every row against the specification's limits. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make lane        # the lane at typical (signoff sim ... lane --corner tt): model, logic, transistor deck; about 25 minutes
    make test        # the measurement, code-map, model, logic, cell and bench-part tests (pytest)

Also: `make lane-slow`, `make lane-fast`, `make logic`, `make logic-reset`, `make rotator-slow`,
`make supply-slow`, `make plots`, `make signoff` (the whole run, all corners), and
`bash .ci/run` (what CI runs: install, build, test, `signoff run` on each configuration, print the pending
list). `make venv` makes `.venv` from `requirements.txt` (NumPy, SciPy, scikit-rf, Matplotlib, pytest, cocotb);
every package named by the specification was served, so nothing stands in for one.

Signoff's faults check plants each deliberate test bug of `tests/faults/` in a copy of the project and needs
its row to fail there (signoff/giquart.toml, `[[fault]]`): `clkbuf_pullup_length.patch` (clk_buf's output
pull-up ten times too long; row supply_sensitivity: 1.15 ps/mV at slow against 0.387 clean, by hand on a
copy), `c2c_ck_pullup_length.patch` (cml2cmos's CK pull-up too long, CK late against CKB; row tracking_ber:
log10 -3.6 at tt and -2.9 at slow, -23.2 at fast, by hand on a copy) and `logic_step_threshold.patch` (the
loop steps when a count leads by three or more; row logic_bench: 2 failed checks, by hand on a copy).

## The lane

`bench/lane.tcl` (run by signoff as bench `lane`) is the model bench's script going on, at the bench's corner:
1. the model bench (`bench/model.tcl`, in `model/` of the run folder): the block simulations through
   `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and the model's parameters (`model/README.md`);
2. the logic on that model (`bench/logic/lock_codes.py`): giquart_logic in Icarus (cocotb) from reset at
   0 ppm until the sequencer reports TRACK; the code is the lower median of ROT0's code over the 64 words
   after lock, and the rotator controls are the RTL's own rot_se/rot_so/rot_w at that code;
3. the whole transistor deck on those controls, written from `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, the
   hierarchy files `rx/rotator.sp` and `rx/giquart_afe.sp` and the bench parts, on one ngspice thread, and
   measured with `bench/measure/lane_report.py`;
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

Cost (`docs/lane-cost.md`): the transistor deck runs on KLU with the fitted channel at 1.6 to 2.0 CPU s a bit
(tt 1.87, slow 1.62, fast 2.01 in the runs of the results table), against about 7 CPU s a bit before (SPARSE,
the ladder) and 9.07 on the tight-tolerance reference at tt (SPARSE, reltol 1e-4), whose errors, eye (within
0.002 UI) and energy (within 0.2 %) the chosen settings hold. A corner's whole lane bench took 21 to 24
minutes on this machine: 13 to 14 for the model's block runs, 8 to 10 for the deck.

`tests/cases/lane_codes.txt` holds codes for hand runs of the deck alone (`GIQUART_CODES`); the bench does
not read it.

## Tree

| folder | what |
|---|---|
| `rx/` | one `.subckt` a file for each leaf block, and the hierarchy levels `rotator.sp` and `giquart_afe.sp` |
| `rtl/` | the logic, SystemVerilog, one module a file; its ports, register map and checks in `rtl/README.md` |
| `model/` | the statistical model and the loop (Python, NumPy, scikit-rf); its equations and API in `model/README.md` |
| `bench/` | the lane and model drivers, the row benches (`rows/`), the model's block decks (`model/`), the logic's benches (`logic/`), the bench parts (`parts/`), block benches (`blocks/`), measurements (`measure/`) |
| `tests/` | pytest tests; `cases/` holds test inputs written here, `faults/` the deliberate test bugs of signoff's faults check, `fixtures/` files from elsewhere (none yet) |
| `signoff/` | the locked limits, the configuration and the pending list |
| `docs/` | block interfaces, the lane's cost (`lane-cost.md`), design failure notes (`failures/`), plots (`plots/`) |

The block interfaces (levels, bias, loads) are in `docs/interfaces.md`; each block's file gives its topology
and the reason for its sizes. Leaves beyond the block list: `cmos_inv` (the divide-by-2's feedback) and
`decap` (on-die decoupling of kit capacitors).
