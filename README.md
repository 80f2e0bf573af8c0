# giquart

giquart is a 2 Gb/s quarter-rate receiver IP on SKY130 (1.8 V +-5 %, -40 to 125 C) for a plesiochronous
chip-to-chip link across one package substrate. It is a 2x-oversampled phase-tracking CDR: eight StrongARM
samplers take four data and four edge samples a 500 MHz period on clocks from four CML phase rotators, and
TSPC flops retime them in two ranks to one rotator's clock and demultiplex them 1:2 to 8 data and 8 edge bits
at 250 MHz.

```
 bench: TX PRBS7 50R/side 1.45 Vppd 30 ps -- channel 4 cm (RLGC, 200 fF each end) --+   package RLC + neighbour steps -- VDD VSS
                                                                                     v
 RXP RXN - rx_term - rx_inbuf -+- 4 data sa_sampler (D0..D3) -+
                               +- 4 edge sa_sampler (E0..E3) -+- retime, two ranks (tspc_dff) - demux 1:2 (tspc_dff, div2) - D0..D7 E0..E7 CLK250
 PH0..PH7 (bench, 500 MHz) - 4 x rotator (2 x cml_sel4 - cml_pi8 - cml2cmos) - clk_buf - sampler and retiming clocks
 IBIAS (bench) - bias - tails of rx_inbuf and the CML blocks;  decap - on-die decoupling
 rotator controls (4 x SE0..3 SO0..3 W0..7): fixed codes from tests/cases/lane_codes.txt until the logic supplies them
```

## Results

Every row of the specification, as the last whole lane runs gave it. "schematic" means the transistor lane
with every block as its hand-written schematic (kit devices, junction areas, estimated wire loads); nothing is
extracted yet, and no figure comes from the model yet. Pending rows are listed in `signoff/pending` with
their reasons; only `signoff run` judges them.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| prbs_errors_tt | at most 0 errors | 0 errors in 296 bits | tt | schematic (transistor lane) | lane, tt |
| prbs_errors | at most 0 errors, every corner, extracted rotators | 0 in 296 bits at tt, slow and fast | all | schematic: the rotators are not drawn or extracted yet | lane, tt / slow / fast |
| prbs_bits | at least 254 bits | 296 / 296 / 296 | tt / slow / fast | schematic (transistor lane) | lane, tt / slow / fast |
| eye_width | at least 0.5 UI | 0.959 / 0.961 / 0.959 UI | tt / slow / fast | schematic (transistor lane) | lane, tt / slow / fast |
| energy_per_bit | at most 50 pJ/bit | 7.01 pJ/bit (slow 6.52, fast 7.68, not judged) | tt | schematic (transistor lane) | lane, tt |
| model_agreement | at most 20 % | pending: no model yet | all | model and transistor lane | none |
| rotator_inl | at most 15 degrees | pending: no rotator bench, no layout yet (block bench tb_cml_pi8, selectors and interpolator alone: 2.9 degrees) | slow | extracted rotator | tb_cml_pi8, slow (development bench) |
| supply_sensitivity | at most 0.8 ps/mV | pending: no rotator-plus-buffer bench yet (tb_cml2cmos, converter and clk_buf alone: 0.34 ps/mV) | slow | schematic bench | tb_cml2cmos, slow (development bench) |
| sampler_resolve | at most 400 ps, 16 mismatch samples | pending: no bench beyond each sampler's own trip point yet (tb_sa_sampler, nominal, 20 mV absolute: 260 ps) | slow | schematic bench | tb_sa_sampler, slow (development bench) |
| tracking_ber | log10 at most -12 | pending: no model yet | all | model | none |
| reset_to_centred | at most 100 us | pending: no model, logic or firmware yet | all | model | none |
| margin_1e12 (stretch) | at least 0.3 UI | pending: no model yet | slow | model | none |
| logic_bench | 0 failed checks | pending: no logic yet | (RTL) | RTL | none |
| stuck_lane_flag | flag set | pending: no logic yet | (RTL) | RTL | none |
| reset_unknowns | 0 unknown outputs | pending: no logic yet | (RTL) | RTL | none |
| flow_route_violations | 0 | pending: no flow yet | (flow) | routed layout | none |
| flow_setup_slack | at least 0 ns | pending: no flow yet | (flow) | routed layout | none |
| flow_hold_slack | at least 0 ns | pending: no flow yet | (flow) | routed layout | none |

"lane, CORNER" is `make lane-CORNER` (`signoff sim signoff/giquart.toml lane --corner CORNER`) on
2026-12-18 with the codes of `tests/cases/lane_codes.txt`. `bash .ci/run` on a clean clone, twice the same day
(`signoff run signoff/giquart.toml`; its spec check ran the three corners side by side in 42 and 39 minutes
on a 2.0 GHz Xeon) printed the same lane figures to the last digit and ended SIGNOFF OPEN, 5 of 17 rows passed.
The development benches' figures come from the block helpers' `signoff sim` runs of the named deck and
are not the rows' figures: each row needs its own bench, as `signoff/pending` says. prbs_errors is met by
signoff on the schematic, but the specification asks for it with extracted rotators, which come with the
rotator's layout.

A short run proves no low error rate: each lane figure comes from one noiseless transient of the stated
number of bits (ngspice's devices are silent in transient), so "0 errors" means none in those bits. The
channel, package and transmitter are the project's own bench models; no compliance with a standard is
claimed.

## Running it

`signoff` is a tool that this project needs: it is the project's sign-off command, installed on the
machine, and it judges every row against the specification's limits. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make lane        # the transistor lane at typical (signoff sim ... lane --corner tt), 8 to 40 minutes by machine
    make test        # the measurement, code-map, cell and bench-part tests (pytest)

Also: `make lane-slow`, `make lane-fast`, `make plots`, `make signoff` (the whole run, all corners), and
`bash .ci/run` (what CI runs: install, build, test, `signoff run` on each configuration, print the pending
list). `make venv` makes `.venv` from `requirements.txt` (NumPy, SciPy, scikit-rf, Matplotlib, pytest);
every package named by the specification was served, so nothing stands in for one.

## The lane

`bench/lane.tcl` (run by signoff as bench `lane`) writes the deck from `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`,
the hierarchy files `rx/rotator.sp` and `rx/giquart_afe.sp` and the bench parts, runs ngspice on one thread in
`$SIGNOFF_DIR`, and measures with `bench/measure/lane_report.py`:
- the transmitter (`bench/tx.py`) sends PRBS7 from seed 0x7F (340 bits from 2 ns, 30 ps edges, 50 ohm a
  side, 1.45 Vppd into a matched load, common mode 1.2 V) through `bench/parts/channel.sp` (4.0 dB at 1 GHz for
  the route alone, 200 fF of pad and ESD at each end of each line; `docs/plots/channel_loss.png`);
- the die is fed from the board through `bench/parts/package.sp`, whose neighbouring lanes draw a 20 mA step
  at 60 ns and release it at 110 ns, both inside the compared window (20 to 168 ns);
- the bench phases (`bench/parts/phases.sp`) and bias current (`bench/parts/ibias.sp`) come through real source
  impedances; every output of giquart_afe drives a logic input (`bench/parts/logic_load.sp`);
- D0..D7 are read at mid-period after each rising CLK250 edge, flattened in time order and compared with
  PRBS7 at every delay (polarity is not searched); `bits_checked`, `bit_errors`;
- `eye_width_ui` is the horizontal opening of the sampler inputs (rx_inbuf's outputs) at 0 V, the worst of the
  four UI slots of the quarter-rate frame; `energy_pj_per_bit` is the die supply's energy (through a 0 V sense
  source between package and die) over the compared window, per bit; bench sources are not counted.

The rotator codes are fixed in `tests/cases/lane_codes.txt`. They were chosen by `bench/choose_codes.py`
from a typical lane run: it folds the sampler inputs' zero crossings and the edge sampler E0's clock modulo the
UI and moves the edge code by the clock-to-crossing error (31.25 ps a code), so that the edge samplers sit on
the crossings and the data samplers, eight codes later, half a UI after them. The codes that the logic finds
on the model will replace them (pending row `lane_codes_from_logic`).

## Tree

| folder | what |
|---|---|
| `rx/` | one `.subckt` a file for each leaf block, and the hierarchy levels `rotator.sp` and `giquart_afe.sp` |
| `bench/` | the lane driver, the bench parts (`parts/`), block benches (`blocks/`), measurements (`measure/`) |
| `tests/` | pytest tests; `cases/` holds test inputs written here, `fixtures/` files from elsewhere (none yet) |
| `signoff/` | the locked limits, the configuration and the pending list |
| `docs/` | block interfaces, design failure notes (`failures/`), plots (`plots/`) |

The block interfaces (levels, bias, loads) are in `docs/interfaces.md`; each block's file gives its topology
and the reason for its sizes. Leaves beyond the block list: `cmos_inv` (the divide-by-2's feedback) and
`decap` (on-die decoupling of kit capacitors).
