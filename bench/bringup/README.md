# bench/bringup: the bring-up firmware on the logic and the lane model

The firmware's bring-up (fw/, its one header fw/include/giquart_fw.h: reset, lock, offset sweep, centre)
run as it would run on a microcontroller, against giquart_logic (rtl/*.sv in Icarus) closed around the
time-domain lane model (model.lane.LaneModel) at one corner's parameters. It gives the specification's row
reset_to_centred (model.lock_time_us, at most 100 us at +-1000 ppm, every corner) inside the model bench,
and the firmware's own margin from its sweep. It is a model: no transistor runs here.

## What it runs

`.venv/bin/python bench/bringup/bringup.py PARAMS_JSON --out DIR [--ppm 1000 --ppm -1000] [--seed 1]
[--mode qr|hr|fr | --modes qr,hr,fr]` (flags for every gq_config setting, `--sweep-words N`, `--mode-polls N`
and so on; `--jobs N` runs side by side, default 2; `--fw-lib LIB` a built library instead of building fw/):

1. `make -s fw FW_OUT=DIR/fw` builds DIR/fw/libgiquart_fw.so; cocotb_tools.runner builds rtl/*.sv (Icarus,
   -g2012) into DIR/sim_build.
2. For each ppm, one cocotb test (bringup_run.py) in DIR/TAG (TAG p1000, m1000): the lane model at that ppm
   (PRBS7, noise on, seed --seed) closed around the logic by bench/logic/harness.py's Bench (one model call
   a clk250 edge, the controls given to the model checked against the logic's outputs at every edge), the
   Bench's reset, then gq_bringup inside cocotb's `bridge`. Its ctypes callbacks call `resume`-wrapped
   coroutines: read and write are Bench.read and Bench.write (the register bus on clk125), wait(n) is n
   rising edges of clk125, reset holds rst_n low for 8 clk250 rising edges, releases it on a falling edge
   and lets 4 words pass, as the Bench's own reset does. The configuration is gq_default_config's but for
   the flags given.
3. The record: every bus access with its simulated times, each OFFSET write, ROT0's code and the
   sequencer's state at every word, the report with its sweep points and gq_report_text, and LOOP_CFG read
   after the firmware's return (the loop's tracking mode, the second-order loop, which the firmware sets
   after lock and leaves on: a GQ_OK with HOLDOFF off fails the run, and so does a word with ENGAGED and
   RELEASED both set; fw_holdoff_TAG and fw_holdoff_engaged_TAG print HOLDOFF and ENGAGED; each run's figures in
   bringup.json, runs[].figures, hold `released` too), then CTRL, IRQ_STATUS and STATUS read (raw.json's
   exit_regs): the firmware's exit state (its README, The exit state). A GQ_OK with CTRL other than 0x0D (the
   mission mode: LOOP_EN, STATS_OFF, CHK_OFF), IRQ_STATUS other than 0 or STATUS's IRQ (bit 7) set fails the
   run; runs[].figures hold `exit_ctrl` and `exit_irq_status`. So does a clean sweep point with fewer bits
   than the basis (sweep_words words of the mode's bits: the firmware's rule for a clean point).

lock_time_us is the simulated time from the release of rst_n (the firmware's reset callback) to
gq_bringup's return with GQ_OK; the printed figure is the worse of the ppm runs. The margins are the
report's (centre to the clean run's last clean offset each side, codes; the smaller side over 16 codes a
UI). The asynchronous reset changes the logic's outputs between two of the harness's checks, so the one
mismatch it makes is counted apart; any other mismatch fails the run.

The centre is the firmware's (fw/README.md, step 4): the middle of the clean run; an even run's middle,
between two offsets, is rounded towards 0 (the one of the two nearer 0) where both sides have an edge, and
in HR with one side open towards the open side. OFFSET 0 is the centre of the loop that ships (the
second-order tracking mode has no lag at +-1000 ppm, and at 0 its data samplers sit half a UI from the
crossings that its edge samplers track), and 1,024 bits at each edge say nothing at 1e-12. The records
below made before this rule (towards the edge that was the less unclean, low when alike) keep their
centres as run. Of their even runs, the tracking mode's -8..+5 and -5..+8 (centres -1 and +1, below) give
the same centres under the rule now; the run of build/co/rerun_stuck_newfw (margins 6 / 7 codes about
centre -2: -8..+5, rounded low there) would now give -1.

With the rule towards 0, inside the model bench on the code of c7f252a (2026-12-21; the model, the
firmware on the RTL; build/co/m_slow and build/co/m_tt): at slow the clean runs -6..6 at +1000 ppm (edges
-7 and +7, centre 0, 6 / 6 codes) and -6..5 at -1000 ppm (centre 0, 6 / 5 codes, fw_margin_ui 0.3125; the
rule before took this run to -1), lock_time_us 17.718 (-1000 ppm 16.758); at tt -6..6 at both ppm (centre 0,
6 / 6, fw_margin_ui 0.375), lock_time_us 17.718 at both, HR centre 0 at both ppm (14 / at least 13 codes,
fw_margin_ui_hr 0.40625, lock_time_us_hr 31.19), FR lock_time_us_fr 2.326.

Output in DIR: bringup.json (settings, each run's figures, report and trace), report_TAG.txt (the
firmware's own text), build.log, fw/fw_build.log, TAG/sim.log and TAG/raw.json. It exits 1, naming the
reason, on a missing or garbled params file, a failed build or simulation, or a firmware error status at
any ppm (by gq_status_name: `the firmware returned an error: GQ_ERR_LOCK_LOST at -1000 ppm`). A firmware
that has not returned after --max-words words (default 100,000) fails the run.

- bench/model.tcl runs it after params.json and before the estimates, on the bench's own params.json, into
  `$SIGNOFF_DIR/bringup`: the estimates take the model's margins at the offsets the firmware centred on
  (fw_centre_offset_p1000 / _m1000), and the bench prints the firmware's margin beside the model's.
- `make bringup`: tests/cases/model_params_tt.json, seed 1, into build/bringup/tt; `make bringup-modes`: the
  same in QR, HR and FR (`--modes qr,hr,fr --jobs 2`) into build/bringup/modes (2026-12-20: lock_time_us
  17.806 / 31.054 / 2.83, fw_margin_ui 0.375 / 0.40625 (HR's high side at least at both ppm, the worst
  exact) / not measured; model);
  `make docs/plots/bringup_trace.png`: the +1000 ppm trace of that run (plot_trace.py).
- tests/test_bringup_figures.py (figures on known records, the worse of two ppm in both orders, the UI
  conversion, a firmware error named, missing and garbled params, the ctypes structures against the header
  compiled in C, the margin's label, the re-run case's record, each point's tracking mode in the JSON, the
  exit state of a GQ_OK and a clean point's bits) and
  tests/test_bringup_run.py (a real run at +1000 ppm with 16 sweep words; a real run with
  LOCK_TIMEOUT 1 that the firmware fails with GQ_ERR_LOCK_TIMEOUT; a run stopped at --max-words 50; the
  re-run after a stuck lane without a reset, `--case rerun_after_stuck`, below).

## Last run

`make bringup` on 2026-12-19 (15:05 UTC): tests/cases/model_params_tt.json (the model bench's tt
parameters, schematic blocks), seed 1, the default configuration of the library then built (start code 0,
LOCK_TIMEOUT 4096, STUCK_TIMEOUT 512, poll 8 words, lock wait 8192 words, settle 40 words, sweep 64 words;
the sweep outwards from offset 0), run folder build/bringup/tt.

| figure | +1000 ppm | -1000 ppm |
|---|---|---|
| status | GQ_OK | GQ_OK |
| lock_time_us (reset to centred) | 13.07 | 12.13 |
| firmware's lock (SEQ_START to LOCKED) | 120 words (LOCK_TIME 129) | 120 words (LOCK_TIME 129) |
| clean run, edges | -5..+3, edges -6 / +4 | -3..+4, edges -4 / +5 |
| errors / sync losses at the edges | -6: 14 / 1; +4: 4 / 1 | -4: 4 / 0; +5: 1 / 0 |
| centre offset | -1 | 0 |
| margin low / high | 4 / 4 codes | 3 / 4 codes |
| fw_margin_ui (smaller side) | 0.25 | 0.1875 |
| offsets swept | 11, 9 clean | 10, 8 clean |
| bits at each offset | 1,024 nominal (64 words), 1,024 at every clean one | the same |
| bits compared in the sweep, all offsets | 11,136 | 10,240 |
| words simulated (Bench reset to return) | 1,638 | 1,520 |

Printed: lock_time_us = 13.07 (row reset_to_centred, at most 100 us), fw_margin_ui = 0.1875
(fw_margin_low_codes = 3, fw_margin_high_codes = 4). The time is mostly the sweep: about 104 words an
offset (settle 40, count 64, register accesses) and one recovery of lock at offset 0 between the two
sides; lock itself is 129 words (1.03 us). Each ppm run took about 5 s of wall time for the firmware's part.
Seeds 2 and 3 gave GQ_OK at both ppm too (lock_time_us 13.07 both; fw_margin_ui 0.25 and 0.1875).

## What the printout and the JSON say of the firmware's margin and the loop's mode

Each fw_margin_ui line (fw_margin_ui, fw_margin_ui_TAG, and the lower modes' names) is followed by a comment
line, its label: `# fw_margin_ui: margin_basis 0 errors in 1024 bits a point (an error rate below 2.93e-03 at
95 % confidence, not 1e-12)` (512 bits, below 5.85e-03, in HR; the bits are sweep_bits_per_offset, checked
against each report's margin_basis_bits). A firmware margin counts the offsets that gave no error in one
point's bits, which bounds the error rate there below -ln(0.05) / bits at 95 % confidence (the rule of
three: about 3e-3 for 1,024 bits), not the specification's 1e-12 (the model's margin_ui is that). The label
holds no ' = ', so the readers of `name = number` lines (bench/model.tcl's figure, sweep.py, the tests) pass
over it; bringup.json has it as `margin_basis` (a text for each measured mode). In bringup.json each sweep
point (runs[].report.points[]) holds `engaged`, `released` and `freq`, LOOP_CFG's ENGAGED, RELEASED and FREQ
read by the firmware after the point's count: whether the loop's tracking mode (the second-order loop) acted
there, or was on in TRACK but released (stepping as the specification's loop after a sustained error in one
direction; never both), and its frequency path's rate F (two's complement, 1/1024 code a word, about
-300..300; 0 out of TRACK or with HOLDOFF 0, where the state clears). `zero_checks` / `zero_check` are the
firmware's counts at offset 0 after the return from the high side, and `centre_engaged`, `centre_released`
and `centre_freq` the centre's. The runs recorded below were made with the logic of the earlier tracking
mode (a hold-off behind a rate gate over 256 words, whose net steps LOOP_CFG read as NET in bits 31:16): its
ENGAGED and NET readings are that logic's.

## The re-run after a stuck lane (`--case rerun_after_stuck`, not in CI)

The firmware first on a lane that sends no transitions (model.lane's 'constant' pattern) with its reset
callback: it must end with GQ_ERR_STUCK_LANE, the sequencer left in ERROR with STUCK_ERR; then, with the lane
back on PRBS7, gq_bringup again with bus.reset null. STATUS after a SEQ_START keeps the old state for a word
and the old STUCK_ERR through the START word (rtl/sequencer.sv; the logic's README, Sequencer). It prints
`# case rerun_after_stuck: ...` (not a sign-off figure), fw_first_status_TAG (4) and the second call's
figures; lock_time_us is from the second call to its return.

Runs of 2026-12-21, tests/cases/model_params_tt.json, seed 1, +1000 ppm, RTL on the model:

| firmware | sweep words | run folder | first call | second call (no reset) |
|---|---|---|---|---|
| before (the library of 45d0c31's parent) | 64 | build/co/rerun_stuck_oldfw64 | GQ_ERR_STUCK_LANE | GQ_ERR_BAD_STATUS: its first STATUS read, at once after SEQ_START, read 0x28 (START with the old STUCK_ERR) |
| before | 16 | build/co/rerun_stuck_oldfw | GQ_ERR_STUCK_LANE | GQ_ERR_BAD_STATUS, the same read |
| after | 64 | build/co/rerun_stuck_newfw64 | GQ_ERR_STUCK_LANE | GQ_OK: lock 120 words, 17.864 us from the call, margins 6 / 6 codes (fw_margin_ui 0.375), centre -2 |
| after | 16 | build/co/rerun_stuck_newfw | GQ_ERR_STUCK_LANE | GQ_OK: lock 120 words, 12.36 us from the call, margins 6 / 7 codes (fw_margin_ui 0.375), centre -2; -9 counted twice (LOCKED gone after a clean first count, the second a sync loss and an error: the low edge) |

Before the second count at a point where LOCKED went (fw/README.md, step 3), the 16-word run got past the
start and then ended with GQ_ERR_LOCK_LOST at -9, clean in 256 bits with LOCKED gone (ENGAGED 0, NET -74;
docs/failures/fw-rerun-after-error.md). The pytest case (tests/test_bringup_run.py) runs the default 64 words.

## The firmware's repairs on the bench's own runs (2026-12-21)

`bench/bringup/bringup.py tests/cases/model_params_tt.json --seed 1 --jobs 1` (QR, +-1000 ppm) and
`--modes hr,fr`, the firmware of 45d0c31's parent (before; for the modes run from that commit's files) and
this tree's (after): the first STATUS read 8 words after SEQ_START, the count at 0 after the return, LOOP_CFG
read at every point. RTL on the model:

| figure | before | after |
|---|---|---|
| lock_time_us (QR, worse ppm) | 17.806 (build/co/bringup_before) | 18.822 (build/co/bringup_after; -1000 ppm 17.718) |
| fw_margin_ui (QR) | 0.375 (+1000: 7 / 6, -1000: 6 / 7 codes) | 0.375 (+1000: 7 / 6, -1000: 6 / 6 codes) |
| fw_words_total +1000 / -1000 | 1,928 / 1,928 | 2,008 / 1,888 (one count at 0 each; -1000's high edge at +8, not +9) |
| lock_time_us_hr | 31.054 (build/co/bringup_modes_before) | 32.15 (build/co/bringup_modes_after) |
| fw_margin_ui_hr | 0.40625 | 0.40625 |
| lock_time_us_fr | 2.83 | 2.83 |
| points engaged (+1000 / -1000, QR) | not recorded | 13 of 16 / 12 of 15 (off at 0 and +1, before 256 words of tracking, and at -9 / -1) |
| points counted twice (LOCKED gone after a clean count) | no such count | none at either ppm |
| `--ppm 1000 --sweep-words 16`, seeds 1 to 5 (tests/test_bringup_run.py's short run at seed 1) | GQ_OK at each (build/co/short16_before, short16_old_s2 .. s5) | GQ_OK at each (build/co/short16_new_s1 .. s5): -9 counted twice at each, its second count a sync loss (and 1 error at seeds 2, 4, 5), the low edge |

The time grows by the count at 0 (64 words, 0.51 us) and a LOOP_CFG read a point; the -1000 ppm run's sweep
moved by a point because every later word fell on other noise. Every figure is below the rows' 100 us.

## Data-rate modes

`--mode hr` (or fr) runs the bring-up in that mode; `--modes qr,hr,fr` runs several in one call, every
(mode, ppm) run a cocotb test of its own (its own simulator process and run folder, the one build of the
logic), `--jobs` at a time, the modes' order then the ppm's; a run's figures depend on neither the others nor
--jobs (tests/test_bringup_modes.py checks the order and folders with 1, 2 and 6 jobs). In a mode:
- the lane model runs at the mode's UI: `p = model.params.for_mode(params, mode)` (the pulse of a bit of 2 or
  4 QR UI from the same front-end run), `LaneModel(p, ppm, seed, prbs7, noise on)`; the lane's reference edge
  code `reference_codes(mode=mode)` is recorded in each run (bringup.json's `reference_code`);
- the firmware's `gq_config.mode` is the mode's (fw/README.md, Data-rate modes): it writes MODE, waits for bits
  9:8, restarts and locks; QR after its reset touches no MODE, so QR's runs are those from before the modes;
- the margins are over the mode's codes a UI (16, 32, 64) and BIT_COUNT counts 16, 8 or 4 bits a word.

Names: QR's figures, run folders (p1000, m1000) and reports (report_p1000.txt) are unchanged; a lower mode's
carry its suffix: lock_time_us_hr (reset to centred tracking, the worse of the ppm runs), lock_time_p1000_us_hr,
fw_margin_ui_hr (the smaller side, the worse ppm), fw_margin_ui_p1000_hr, fw_status_p1000_hr, fw_mode_words_TAG_hr
(the words the firmware waited for the mode), sweep_words_hr, ...; folders p1000_hr, reports report_p1000_hr.txt.
HR prints, beside each margin, whether it is only a bound: fw_margin_low_at_least_TAG_hr,
fw_margin_high_at_least_TAG_hr (1: that side clean to the end of the offset range, no edge found), and for the
worst fw_margin_low_at_least_hr, fw_margin_high_at_least_hr, fw_margin_ui_at_least_hr (1 only when every run
giving the worst value gave a bound). FR has no sweep (OFFSET moves no sampler): fw_margin_measured_fr = 0,
no margin figure, fw_centre_bits_TAG_fr the bits of the check at offset 0, lock_time_us_fr. A mode whose
firmware returned an error at some ppm prints only its fw_status lines; the other modes' figures are printed in
full, and the exit status is 2.

Last run of the modes, 2026-12-20, on the logic with MODE (the merge of its data-rate modes), the present
design's tt parameters the tt params.json of the clean-clone CI run of f942779 (its model bench), seed 1, default configuration, model (no transistor runs):

| figure | QR (build/co/bu_qr) | HR (build/co/bu_hr) | FR (build/co/bu_fr) |
|---|---|---|---|
| status at +1000 / -1000 ppm | GQ_OK / GQ_OK | GQ_OK / GQ_OK | GQ_OK / GQ_OK |
| lock_time_us (reset to centred, the worse ppm) | 17.806 | 31.054 (+1000; -1000: 29.166) | 3.334 (+1000; -1000: 2.326) |
| firmware's lock (SEQ_START to LOCKED), words | 120 / 120 | 120 / 120 (LOCK_TIME 129) | 232 / 120 (LOCK_TIME 257 / 129) |
| clean run, edges (+1000 / -1000) | as the CI run's log | -15..+13, edge -16 / high at least; -13..+13, edge -14 / high at least | no sweep |
| centre (+1000 / -1000) | -1 / +1 | -1 / 0 | OFFSET 0 (no effect in FR) |
| margin low / high, codes (+1000; -1000) | 5 / 6; 6 / 7 | 14 / at least 14; 13 / at least 13 | not measured |
| fw_margin_ui (worst) | 0.3125 (16 codes a UI) | 0.40625 (13 of 32 codes; exact: the low side) | not measured (fw_margin_measured_fr = 0) |
| offsets swept (+1000 / -1000) | 14 / 16 | 30 / 28 | 0 |
| bits at an offset (64 words) | 1,024 | 512 | the check at 0: 256, 0 errors |
| mode's wait (fw_mode_words) | no MODE access | 0 (in effect at the first read) | 0 |

QR's figures are the CI run's bringup_tt.log to the last digit (the QR bring-up after its reset touches no
MODE). In HR the high side was clean up to OFFSET_MAX (+13) at both ppm: reported "at least", never as an
edge. `--modes qr,hr,fr` gave the same lines as the three single runs, with --jobs 2 (build/co/bu_all_j2,
26.6 s of wall time) and --jobs 1 (build/co/bu_all_j1, 51.3 s); QR alone 17.3 s with --jobs 1, about 11 s
with --jobs 2 as before.

The firmware's margin counts offsets with no error in 1,024 bits: a clean offset there says little about
an error rate of 1e-12, so it is not the model's margin_ui (the statistical eye at 1e-12), which is
smaller; the two are printed side by side by the model bench.

In the model bench (`signoff sim signoff/giquart.toml model --corner tt --out build/model/bringup_tt -j 1`,
2026-12-19, its own params.json with the drawn rotator's extraction; the bring-up in
build/model/bringup_tt/spec/model/tt/bringup): lock_time_us = 13.07 (both ppm), fw_margin_ui = 0.25 (4 / 4
codes at both ppm, centres -1 and +1, 11 offsets swept, 9 clean), beside margin_ui = 0.123 and
log10_ber = -12770; rows tracking_ber and reset_to_centred met, margin_1e12 missed (0.123 against 0.3 UI).
The bench took 1,226 s, the bring-up about 13 s of it (from the estimate's file to bringup.json).

An earlier firmware swept the whole clamp range from OFFSET_MIN up and lost LOCKED by chance where the data
samplers crossed the crossings (failure note "Bring-up: LOCKED lost in the firmware's offset sweep, past
the crossings"); the sweep outwards from 0 ends each side at its first unclean offset.

With the loop's tracking mode (the firmware sets LOOP_CFG.HOLDOFF after lock) and the firmware's rounding
of an even run's middle towards the edge with fewer errors (2026-12-20, the tail of bench/model.tcl run by
hand on tests/cases/model_params_tt.json, seed 1, the logic with the order of change and load ramps, run
folder build/h6/tail2_tt_case/bringup): GQ_OK at both ppm, lock_time_us = 17.81 (both), lock 120 words
(LOCK_TIME 129); clean runs -8..+5 (edges -9 with 26 errors and 4 sync losses, +6 with 7 and 1) at +1000
ppm and -5..+8 (edges -6 with 20 and 1, +9 with 25 and 4) at -1000 ppm, centres -1 and +1 (rounded low, the
first would have been -2), margins 7 / 6 and 6 / 7 codes (fw_margin_ui 0.375), 16 offsets swept, 14 clean,
2,232 words simulated a run, LOOP_CFG.HOLDOFF read 1 after the return (ENGAGED 0 / 1: at +1000 ppm the lock
dropped at an edge restarted the gate's 256 words). At slow (build/h6/tail_slow/bringup, params
build/h6/slowp/params.json) the same runs, centres -1 / +1, lock_time_us 17.81. The mode's steadier
sampling widens the clean run by about 4 codes and so lengthens the sweep (13.07 us before). CPU: the
bring-up alone 58 s (two ppm runs, Icarus and the model, /usr/bin/time, build/h6/bringup_tt_case), the
whole tail with the estimate 198 s at tt and 226 s at slow.

## The longer sweep (`make bringup-sweep`, not in CI)

bench/bringup/sweep.py runs bringup.py over noise seeds 1 to 6, start codes 0 and 40 (START_CODE, so the
loop starts far from the crossing too) and +1000, -1000, +3500 and -3500 ppm, on
tests/cases/model_params_tt.json (the model bench's tt parameters, schematic blocks), with the default
configuration; it records every run's status, failures included, in build/bringup/sweep/summary.md and
summary.json, and exits 1 if any run failed. Last run, 2026-12-19 (run folder build/bringup/sweep), model:

| ppm | runs | GQ_OK | reset to centred, us (least to most) | firmware margin, UI (least to most) |
|---|---|---|---|---|
| +1000 | 12 | 12 | 12.13 to 14.01 | 0.1875 to 0.25 |
| -1000 | 12 | 12 | 12.13 to 13.07 | 0.1875 to 0.25 |
| +3500 | 12 | 12 | 12.63 to 15.97 | 0.1875 to 0.3125 |
| -3500 | 12 | 12 | 12.13 to 14.01 | 0.1875 to 0.25 |

48 of 48 runs returned GQ_OK; the longest reset to centred was 15.97 us (+3500 ppm, seed 1, start code 40),
against the specification's 100 us at +-1000 ppm. Each run counted 1,024 bits at each offset; the margins
say no error in those bits, not an error rate.

The same grid on 2026-12-21, before and after the firmware's repairs (the first STATUS read after the start,
the count at 0 after the return, the second count where LOCKED went, LOOP_CFG at every point), on the logic
as it stands: bringup.py called by hand for each seed and start code with the four ppm and `--jobs 1` (the
calls that sweep.py makes, one simulation at a time; sweep.py itself was not run), run folders
build/co/sweep_old (the library of 45d0c31's parent, with that commit's bench files) and build/co/sweep_new,
model:

| ppm | before: GQ_OK, reset to centred us, margin UI | after: GQ_OK, reset to centred us, margin UI |
|---|---|---|
| +1000 | 12 of 12 by status; 9 with figures, 15.92 to 17.81, 0.3125 to 0.375 | 12 of 12, 18.68 to 18.82, 0.375 |
| -1000 | 12 of 12 by status; 9 with figures, 16.86 to 17.81, 0.375 | 12 of 12, 16.76 to 18.97, 0.3125 to 0.375 |
| +3500 | 9 of 12: seeds 1 and 5 GQ_ERR_CENTRE_NOT_CLEAN, seed 4 GQ_ERR_LOCK_LOST (start code 0); 12.14 to 14.53, 0.1875 to 0.25 | 12 of 12, 13.42 to 16.78, 0.1875 to 0.3125 |
| -3500 | 12 of 12 by status; 9 with figures, 12.14 to 14.03, 0.1875 to 0.25 | 12 of 12, 11.96 to 13.88, 0.1875 to 0.25 |

(Before, a call whose +3500 ppm run failed printed the status lines alone, so its other three ppm have no
figures.) The failures before are the return that LOCKED alone let through: at seed 1, +3500 ppm, the high
edge +4 (33 errors, 6 sync losses), the return to 0 with LOCKED set, and -1 counted at once unclean (16 errors,
4 sync losses) as the low edge: the centre +1 then counted 29 errors; at seed 4 the return's poll found
LOCKED set and the lock went during -1's clean count (GQ_ERR_LOCK_LOST). After, the count at 0 was clean at
its first try in all 48 runs (no return needed a second), one point was counted twice (seed 4, +3500 ppm,
-9: the second count 33 errors and 2 sync losses, the low edge), and every run was GQ_OK; the longest reset
to centred 18.97 us.

## In the project

`bench/bringup/bringup.py` runs the firmware's library from cocotb against the logic in Icarus closed around the
time-domain lane model (ctypes callbacks into cocotb's `bridge` and `resume`), at +1000 and -1000 ppm, and
reads LOOP_CFG after the firmware's return (a GQ_OK with HOLDOFF off fails the run). The model bench runs it
after params.json and before the estimates, at its corner on its own parameters, and takes the model's
margins at the offsets the firmware centred on; it prints `lock_time_us` (reset to centred tracking, the
worse ppm: row reset_to_centred) and the firmware's margin `fw_margin_ui` beside the model's `margin_ui`.
The firmware's margin means no error in 1,024 bits at each offset, not an estimated 1e-12, so it is wider
than margin_ui. In the clean-clone CI run of e241179 (2026-12-22, the model benches at tt, slow and fast, the
firmware's exit state and the front end's 5 ps deck): lock_time_us 17.75 at every corner (the worse ppm),
fw_margin_ui 0.3125 / 0.375 / 0.3125 at tt / slow / fast (6 / 5 codes at tt at -1000 ppm, 6 / 6 at slow, 5 / 5
at fast at +1000 ppm with its centre at +1); in that of d3cb5f4 17.718 and 0.375 (6 / 6, centre 0) at every
corner and both ppm. `docs/plots/bringup_trace.png`: the code, the offset and the sweep's error counts against
time, redrawn by `make plots-ci` from the clean-clone CI run of e241179 (model, tt parameters, +1000 ppm).
