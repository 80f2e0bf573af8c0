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

RESULTS_TABLE

A short run proves no low error rate: each lane figure comes from one noiseless transient of the stated
number of bits (ngspice's devices are silent in transient), so "0 errors" means none in those bits. The
channel, package and transmitter are the project's own bench models; no compliance with a standard is
claimed.

## Running it

`signoff` is a tool that this project needs: it is the project's sign-off command, installed on the
machine, and it judges every row against the specification's limits. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make lane        # the transistor lane at typical (signoff sim ... lane --corner tt), about 8 minutes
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
