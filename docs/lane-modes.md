# The transistor lane at 1 Gb/s (HR) and 500 Mb/s (FR)

The same receiver (giquart_afe, unchanged) at the two lower data rates of the data-rate modes: the bench's
transmitter at the mode's bit period and the lane's measurement reading the mode's samples. Every figure here is
from the transistor lane at tt (every leaf block as its hand-written schematic with kit devices and estimated
wire loads, the rotator extracted from its layout, as `signoff sim` runs the lane), run on 2026-12-20 on a shared
machine (8 cores, load average 5 to 10), on the design of that day: before the rotator's make-before-break
selectors, the matched, drawn sampler and rx_inbuf at three times its current, so the figures are of that
former design. None is a sign-off figure: the mode is a knob (`GIQUART_MODE`) and CI
unsets every `GIQUART_` variable, so CI's lane stays the quarter rate's.

## What changes in a mode

The roles of the samples are the model's (model/modes.py; von Bueren et al., "5.75 to 44 Gb/s Quarter Rate CDR
with Data Rate Selection in 90 nm Bulk CMOS", section III.B):

| | QR, 2 Gb/s | HR, 1 Gb/s | FR, 500 Mb/s |
|---|---|---|---|
| transmitter UI (bench/tx.py `--ui`; 30 ps edges, PRBS7 from 127) | 500 ps | 1 ns | 2 ns |
| bits sent (tran to) | 300 (152 ns) | 284 (286 ns) | 274 (550 ns) |
| compared window | 16 to 148 ns | 16 to 282 ns | 16 to 546 ns |
| data samples read of D0..D7 a CLK250 cycle | all eight | D1, D3, D5, D7 (d[2j+1]: D1, D3 of each 500 MHz cycle) | D3, D7 (d[4j+3]: D3) |
| edge role (not compared) | E0..E7 | D0, D2, D4, D6 (ROT1) | D1, D5 (ROT3 CK) |
| rotator codes from edge code c, offset o | c, c+8+o, c+16, c+24+o | c, c+8, c+16, c+24+o | c, c+8, c+16, c+24 |
| eye: folded on | 500 ps, 4 slots | 1 ns, 2 slots (D1, D3) | 2 ns, 1 slot (D3) |
| energy per bit | supply energy over the window's bits at 2 Gb/s | at 1 Gb/s | at 500 Mb/s |
| model-vs-transistor margin (bench/model/margin.py) | done | not done | not done |

- **Bits.** The settling (16 ns) and the pipeline's tail (4 ns) are times, not bits, so they stay as in QR; a
  lower mode sends bits enough that its window holds 264 of its bits or more (QR's 264): 66 CLK250 cycles of
  four in HR, 133 of two in FR (266; the FR window's first and last sampling points fall inside it).
- **Alignment.** The mode's received bits in time order are compared with PRBS7 at each of its 127 delays
  (bench/measure/align.py, unchanged), the fewest errors taken.
- **Margin.** bench/model/margin.py and model/margin.py measure the quarter rate's four data samplers at 2 Gb/s
  and have no mode; the lane skips its step 4 below QR and prints `# model_margin_ui, transistor_margin_ui: not
  done in mode ...`. So signoff's row model_agreement is "not measured" in these runs and `signoff sim` exits 1;
  `make lane-hr` and `make lane-fr` print the figures and fail on any other row only
  (docs/failures/lane-modes-make-margin-row.md).
- **Power.** `power_mw` is the same supply energy over the window's length, so `energy_pj_per_bit` = power x UI.

## Runs and figures (tt)

| mode | codes (source) | bits sent / compared | errors | eye at 0 V | eye at +-20 mV | pJ/bit | analog power | instant skew | run folder | ngspice wall / CPU | time points |
|---|---|---|---|---|---|---|---|---|---|---|---|
| QR (the bench's own, no knob: as CI runs it) | the logic's lock: code 2, offset 0, 129 words | 300 / 264 | 0 | 0.95345 UI (476.7 ps) | 0.94486 UI | 5.4378 | 10.876 mW | 7.33 ps | build/co/lane_qr_check | 523 s / 522 s (1.74 CPU s a bit); whole bench 671 s | 19,673 |
| HR | code 10, offset 0: the model's reference code for HR (tests/cases/lane_codes_hr.txt) | 284 / 264 | 0 | 0.97525 UI (975.3 ps) | 0.96984 UI | 10.858 | 10.858 mW | 5.98 ps | build/lane_hr | 897 s / 888 s (3.13 CPU s a bit) | 36,290 |
| HR | the logic's lock in HR (on the tt params.json of the clean-clone CI run of f942779 (its model bench)): code 10, offset 0, locked in 129 words | 284 / 264 | 0 | 0.97525 UI (975.3 ps) | 0.96984 UI | 10.858 | 10.858 mW | 5.98 ps | build/co/lane_hr_logic | 928 s / 899 s (3.17 CPU s a bit); whole bench 938 s | 36,290 |
| FR | code 58, offset 0: the model's reference code for FR (tests/cases/lane_codes_fr.txt) | 274 / 266 | 0 | 0.98769 UI (1975.4 ps) | 0.98627 UI | 21.707 | 10.854 mW | 5.82 ps | build/lane_fr | 1,806 s / 1,773 s (6.47 CPU s a bit) | 69,078 |
| FR | the logic's lock in FR on the run's own model bench (the whole bench, `make lane-fr`): code 58, offset 0, locked in 129 words | 274 / 266 | 0 | 0.98769 UI (1975.4 ps) | 0.98627 UI | 21.707 | 10.854 mW | 5.82 ps | build/co/lane_fr_logic2 | 1,763 s / 1,762 s (6.43 CPU s a bit); model bench 139 s wall, 482 s CPU; logic 6 s; whole bench 1,908 s | 69,078 |

The QR run is the lane as CI runs it, made after these changes to check that they leave it as it was: its
figures are the last clean-clone CI run's at tt (0 errors in 264, 0.953 UI, 0.945 UI at +-20 mV, 5.44 pJ/bit,
code 2, instant skew 7.3 ps, model_agreement 1.233 %: model margin 0.44635 UI, transistors 0.45192 UI), and
signoff judged all six rows met. Its power (10.876 mW) is its energy per bit times 2 Gb/s, not a printed figure.

Run folders are in the lane's working tree (`build/` is not committed). `bit_delay` (the PRBS7 alignment): HR 10,
FR 4. The eye at +-20 mV is the worse side (HR +20 mV 0.96984, -20 mV 0.97394; FR +20 mV 0.98627, -20 mV
0.98734).

### Where the codes came from

- **Code files** (`GIQUART_CODES`; the deck alone, no model, no logic): the model's reference code for the mode,
  `LaneModel(model.params.for_mode(p, mode)).reference_codes(mode=mode)`, on the typical corner's parameters of
  the last clean-clone CI run (the model bench at tt): edge code 9.91 -> 10 in HR, 58.03 -> 58 in FR, offset 0.
  HR's edge role (ROT1 at c+8 = 18) and FR's (ROT3's CK at c+24 = 18) land on the same code as the quarter
  rate's E0 at the logic's code 2 (a crossing every 16 codes at 2 Gb/s).
- **The logic** (bench/logic/lock_codes.py `--mode`, giquart_logic in Icarus locking on the lane model at the
  mode's rate): on the same parameters (`GIQUART_PARAMS=the tt params.json of the clean-clone CI run of f942779 (its model bench)`: the model bench not rerun) it
  locked in HR to code 10, offset 0, in 129 words, and its controls (rot_se 17442, rot_so 16929, rot_w
  54461247) are bit for bit the code file's: the HR deck on the logic's codes is the code file's deck, and its
  run (build/co/lane_hr_logic, `make lane-hr PARAMS=the tt params.json of the clean-clone CI run of f942779 (its model bench)`) gives the same figures to the last
  digit.
- In FR the whole bench (`make lane-fr`: its own model bench at tt, then the logic) locked to code 58, offset 0,
  in 129 words, the code file's code: its run (build/co/lane_fr_logic2) gives build/lane_fr's figures to the
  last digit. Its first attempt (build/co/lane_fr_logic) failed in the logic step on a fault of the lane driver
  (docs/failures/lane-params-key-shadowed.md).

- The logic as merged later (its modes' votes taken after the B edge), run by hand on the same model bench's
  parameters (build/co/lane_fr_logic2's model/params.json; bench/logic/lock_codes.py, 5 to 10 s each), locks to
  the same codes with the same controls in all three modes (QR code 2, rot_se 16929, rot_so 8721, rot_w
  1057177347; HR and FR as above, each in 129 words): the lane's decks on its codes are the decks above, so they
  were not run again.

### Checks on the runs' own data

- The roles: the HR run's raw file read with the edge role's outputs in place of the data (D0, D2, D4, D6 where
  D1, D3, D5, D7 belong; bench/measure/lane_report.py `--data` reordered) gives 31 errors in 264; the FR run's
  with D1, D5 in place of D3, D7 gives 42 in 266. The edge samples sit on the crossings and take the bit
  before or after, so the wrong role is caught though not at one half.
- The analog power is the same in the three modes (10.858 and 10.854 mW against QR's 10.876 mW): the
  receiver runs its clocks at the same rate, and the energy per bit doubles with each halving of the rate.
- The deck's cost follows its length: HR's 286 ns 1.84 times QR's time points (36,290 against 19,673) and 1.70
  times its CPU time, FR's 550 ns 3.51 times the time points and 3.40 times the CPU time.

## How to run

    make lane-hr                                 # the lane bench in HR: the model bench, the logic's lock, the deck
    make lane-fr PARAMS=the tt params.json of the clean-clone CI run of f942779 (its model bench)     # a params file in place of the model bench
    make lane-hr CODES=tests/cases/lane_codes_hr.txt RUN=build/co/NAME    # the deck alone on a code file

Each is `signoff sim signoff/giquart.toml lane --corner tt` with `GIQUART_MODE` (and `GIQUART_PARAMS`,
`GIQUART_CODES`) at tt only, into build/lane_hr or build/lane_fr (or `RUN=`), a new folder each run; it prints
the knobs, the figures and the run's cost. The deck is one ngspice thread (HR about 15, FR about 30 minutes
here, one after the other or two side by side); the whole bench's model bench adds its block runs on four
ngspice slots (139 s wall, 482 s CPU in build/co/lane_fr_logic2).

## Not done

- The model-vs-transistor margin in HR and FR (above).
- Slow and fast corners in HR and FR.
- The model's own lane figures (errors, eye) at these rates beside the transistors'.

## The modes in CI and beside it

The logic's MODE register (0x50) selects QR (2 Gb/s, the reset value), HR (1 Gb/s) or FR (500 Mb/s): the same
eight samplers and four rotators, with the roles of their samples changed (von Bueren et al., section III.B
and Fig. 3): in HR the edge samples are not read, the even data samples act as edges and the odd ones as
data (8 pairs a word); in FR the odd data samples are alternately edge and data (4 pairs). In QR a word's
decision is a lead of more than three (the specification's rule), in HR and FR the word's majority (the
paper's "single early or late signal after majority voting"; [failure note fr-per-word-count](failures/fr-per-word-count.md)). OFFSET moves ROT3 against ROT1 in HR and no sampling point in FR. The
definitions are model/modes.py and [the logic's README](../rtl/README.md), "Data-rate modes"; [the
datasheet](datasheet.md) gives the registers, the figures per mode and the jitter tolerance.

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
- **Not in CI** (make targets, results above, in [jitter tolerance](jtol.md) and in the datasheet):
  `make lane-hr` and `make lane-fr` (the transistor lane at tt in the mode: knob GIQUART_MODE, about 16 and
  32 minutes for the deck on the design of 2026-12-20), `make jtol` (the jitter tolerance of both loops in the three modes at slow on the
  model, about an hour on two processes; plots/jtol_slow.png), `make bringup-modes` (the firmware in the three
  modes on the test case's parameters), `make logic-long` (the loop that ships in every mode at +-1000 ppm for
  40,000 words on the RTL around the lane model, about 570 CPU s; [the logic's benches](../bench/logic/README.md),
  "Long runs") and `make model-long` (the same on the model at tt, slow and fast, about 450 CPU s a corner;
  [the model](../model/README.md), "The long runs").

