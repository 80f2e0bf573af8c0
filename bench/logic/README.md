# The logic's benches

| file | what |
|---|---|
| run_logic.py | bench `logic` (command, no corner): builds rtl/*.sv in Icarus, runs test_logic.py with cocotb, prints `failures`, `stuck_lane_error`, lock times and tracking rates |
| test_logic.py | the cases (one cocotb test each), around model.lane.LaneModel with tests/cases/model_params_tt.json |
| test_holdoff.py | the tracking mode's cases (LOOP_CFG.HOLDOFF; rtl/loop_holdoff.sv), the same way |
| test_modes.py | the data-rate modes' cases (MODE; HR and FR around the lane model of each mode, and the change of mode), the same way |
| harness.py | clocks, reset, the register bus, one model call a clk250 edge with the controls the logic presents just after it |
| checks.py | the named checks, case by case; any not recorded as passed counts as failed |
| words.py | word pairing, code unwrapping, rates (tests/test_logic_words.py) |
| order.py | the order of change of the rotator controls, judged on a case's record (tests/test_logic_order.py): check `controls_in_order` |
| test_loads.py | cases `loads` (every load ramps one code a word, every octant boundary in order) and `offset_against_slew` |
| plot_training.py | docs/plots/training_trace.png from the trace of case track_p1000 |
| tb_reset.sv, reset.tcl, unknowns.py | bench `logic_reset` (command, no corner): the reset test in Icarus and its count of unknown output bits (tests/test_logic_reset.py) |
| rtl_check.tcl | `make rtl-check`: Yosys and Icarus with no warning, and a cell count |
| activity.py, test_activity.py, tb_activity.sv | the switching of a locked, tracking lane for the flow bench's power figure: case `activity` on the RTL (the lane model at +1000 ppm, the tracking mode engaged, a window of 1,024 words with the bus idle; every input and output at every clk250 falling edge), replayed into the flow's routed netlist with the kit's cell models, outputs compared edge for edge, the VCD of every net and pin over the window (docs/flow.md, "Power"; tests/test_logic_activity.py); the window in the mission mode (the loop counts and the checker off), its data checked against PRBS7 in Python (activity.prbs7_breaks) |
| lock_codes.py, lock_run.py | the code the logic locks to on the lane model of one params file at 0 ppm, for the transistor lane (below; tests/test_logic_lock_codes.py) |

Cases of bench `logic` (0 ppm unless named; fixed seeds; bounded by words):

- registers: reset values, ID, write and read back every writable register, the offset's clamp at both ends
  of OFFSET_MIN..OFFSET_MAX (read from rtl/giquart_logic.sv by checks.offset_range; each end, one inside, one
  and more beyond, the 8-bit extremes, bits above 7:0 ignored),
  read-only registers, pulses, a forced code (after its ramp) and its rotator codes, unmapped addresses,
  interrupt masking.
- lock_start_codes: starts from codes 0, 16, 32, 48 and half a UI from the crossing; each must lock within
  1,000 words, with the mean |E0 error| of the 64 words after lock at most 2 codes and their largest no larger
  than in the steady state after (words 192 to 447), so that lock is not called while the loop slews.
  Listed miss, kept in: centred4_* (the check as first written: the largest |E0| of those 64 words at most
  4.0 codes) missed by 0.01 code at tt; it runs every time and counts in `listed_misses`, not `failures`.
- track_p1000, track_m1000, track_p3500, track_m3500: lock, then 2,048 words: LOCKED all along, the code's mean
  rate within 5 % of the data's (-256 x / (1 + x) codes a word, x = ppm 1e-6), no checker error or sync loss,
  |E0| at most 7 codes.
- beyond_p5000, beyond_m5000: past the slew limit (3,906 ppm) the loop cannot follow: the bench expects the
  code's rate below 90 % of the data's and the checker to see errors or lose sync.
- offset: with tracking at +1000 ppm, offsets 0, OFFSET_MAX / 2, OFFSET_MAX, OFFSET_MIN / 2, OFFSET_MIN (and
  -8 or +8 where the range reaches it), 0 move the data rotators (c + 8 + offset, c + 24 + offset) after
  every word (each B edge), ROT_CODES agrees, offset 0 is clean, and the return to 0 is clean again (each offset's 256 words are
  counted from 64 words after its write: the votes use the data samples, so with the data samplers on or past
  the crossings the loop wanders, and back at 0 it re-centres first). Where the range reaches -8 or
  +8 (the data samplers on the crossings) that offset must give errors or sync losses
  (offset_crossing_errors); where it does not, writes of -8 and +8 while tracking must be held at the range's
  ends, in the register and in the data rotators' codes (offset_crossing_clamped).
- planted_errors: 24 bits of d8 flipped after the model, one every 4 words, all bit positions, both transfers:
  ERR_COUNT counts exactly 24 and sync holds.
- counts_off: +1000 ppm, locked, counts cleared, then CTRL = LOOP_EN | STATS_OFF | CHK_OFF (the mission
  mode's power, rtl/README.md): CTRL reads the bits back; CHK_STATUS, ERR_COUNT, BIT_COUNT, VOTES, STEPS and
  WORD_COUNT read the same 64 words apart (and non-zero), the checker out of sync, the lane locked all the
  while; then CTRL = LOOP_EN | CNT_CLEAR and 128 words: the checker back in sync, 0 errors, no loss, bits
  from all but its first 8 words at most.
- trajectory: +1000 ppm from code 40 (from the edge on which its ramp arrives; the RTL's code read at the B
  edge after each A edge); the RTL's code word by word equals model.loop.Loop at the latency that
  rtl/giquart_logic.sv states, fed the same words; the neighbouring latencies do not match.
- stuck_lane: the model's "constant" pattern: STUCK_ERR 512 to 516 words after the start, irq, no lock, no
  lock time-out. Its STATUS bit is the figure `stuck_lane_error`.
- lock_timeout: LOCK_TIMEOUT of 40 words, shorter than two lock windows: LOCK_ERR and irq; W1C clears irq.
- no_false_lock: the loop off, the edge samplers 4 codes from the crossings: no lock in 320 words.

The tracking mode (LOOP_CFG.HOLDOFF, bench/logic/test_holdoff.py; its own functions and checks,
checks.HOLDOFF_CASES):

- holdoff_trajectory: +1000 ppm from reset. LOOP_CFG reads 0 at reset (holdoff_reset_off); the
  specification's loop until lock and 320 words more, then LOOP_CFG = 0xFFFFFFFF (only HOLDOFF is writable)
  for 1,400 words. The RTL's code word by word equals model.loop.Loop at the stated latency fed the same words,
  the model's holdoff following the RTL's register and its `tracking` the RTL's sequencer state at the edge
  that takes each word's step (holdoff_codes_equal: at least 400 words of each mode, more than 100 steps
  blocked); the model's own verdict (engaged or not) equals the RTL's at every word (holdoff_engaged_equal);
  off before TRACK, off for the first 256 words of tracking, engaged in every word from 64 words after the
  write (holdoff_gate_timing); a model left in the specification's loop does not match
  (holdoff_spec_differs); LOOP_CFG reads HOLDOFF, ENGAGED and the model's NET (holdoff_register_reads).
- holdoff_track_p1000, _m1000, _p2000, _m2000, _p3000, _m3000: HOLDOFF written right after reset (the
  logic keeps it off until 256 words of tracking); after lock and 512 words more, 2,048 words: LOCKED all
  along, the code's mean rate within 5 % of the data's, no checker error or sync loss, |E0| at most 7 codes;
  `_gate`: at +-1000 ppm engaged in every word of the window and the code's dither (less its line) at most
  4.5 codes peak to peak; at +-2000 and +-3000 ppm (above the gate's 1,099 ppm) engaged in none.
- holdoff_ramp: +1000 ppm with HOLDOFF on and the gate engaged (all of the last 256 words before the ramp),
  then a ramp to +2500 ppm over 2,048 words (model.lane's ramp, 0.73 ppm a word) and 1,024 words there:
  LOCKED all along, no checker error or sync loss, |E0| at most 7 codes, the gate released during the ramp
  (its offset then printed as holdoff_ramp_release_ppm) and off in the last 512 words, the code's rate over
  them within 5 % of the data's at +2500 ppm.

Every case also checks that the controls the logic presented after each edge were those the harness gave
the model (controls_as_given).

The order of change (rtl/rot_ctrl.sv; every case of test_logic.py and test_loads.py, check
`controls_in_order`, bench/logic/order.py): over every edge of the case's record, each rotator's word is a
code's own (settled) word or a boundary's between word (the selectors of b - 1 with the cells of b); no edge
changes both a rotator's selectors and its cells; a selector changes only while its pair has no cell, before
and after; a falling-edge (B) change starts from a between word and every rotator is settled after each B
edge; nothing changes while the divider is in reset; a rotator's phase moves by at most one code an edge and
one code a word; and at every octant boundary crossing (both ways, and the wrap 63 | 0) up moves W on the A
edge and the selector on the B edge after, down the selector on the A edge and W on the B edge. Its figures
count the crossings up, down and over the wrap.

The data-rate modes (MODE, bench/logic/test_modes.py; rtl/README.md, "Data-rate modes"; checks.MODE_CASES).
Each case but mode_change runs the lane model of its mode (model.params.for_mode on
tests/cases/model_params_tt.json: the transmitter at 1 Gb/s or 500 Mb/s), writes MODE after reset, waits
until MODE reads the mode in effect and restarts the sequencer, as the firmware does; the edge error is that
of the mode's first edge sampler (HR D0, FR D1; harness.Bench's mode). Short, by counts of words:

- hr_lock, fr_lock (0 ppm): starts from codes 0, 24 and half the mode's UI from the crossing (16 or 32 codes):
  each locks within 1,000 words with the mean |edge error| of the 64 words after lock at most 2.5 codes
  (lock_*, centred_*); then 12 of the mode's data samples flipped after the model (one every 4 words) with 12
  flips of e8, which HR and FR do not read: ERR_COUNT counts exactly 12, sync holds, BIT_COUNT is 8 or 4 a
  word (planted_count_exact, planted_sync_kept). Figures lock_words_hr / _fr (the longest of the three),
  errors_counted_hr / _fr.
- hr_track_p1000, _m1000, fr_track_p1000, _m1000: lock (from code 40 at +1000 ppm, from 0 at -1000), then
  256 words: LOCKED all along, the code's mean rate within 5 % of the data's, no checker error or sync
  loss, BIT_COUNT = bits a word x words, |edge error| at most 8 codes (a quarter of HR's UI, an eighth of
  FR's). Figures track_rate_*, track_phase_max_*. In the +1000 ppm cases also the trajectory: the RTL's code
  word by word, from the start code's load through acquisition, lock and the window (at least 300 words,
  more than 20 steps), equals model.loop.Loop(latency 1, mode) fed the same words; latencies 0 and 2 do not
  match, nor does HR on QR's pairs or FR with each word's own count (the lead not carried). Figures
  trajectory_words_hr / _fr.
- hr_stuck, fr_stuck: the "constant" pattern with STUCK_TIMEOUT 64: STUCK_ERR 64 to 68 words after the start,
  no lock. Figures stuck_lane_error_hr / _fr.
- mode_change (a QR lane, the loop on): MODE reads 0 at reset; with OFFSET 5, QR -> HR -> FR -> (a write of
  3, ignored) -> QR: MODE reads the written field with the old mode in effect just after a write (while
  the offset ramps), then both; in each change the data rotators' offsets (ROT1 and ROT3 less c + 8 and
  c + 24, at every B edge) ramp to 0 one code a word, then to the new mode's (QR 5 and 5, HR 0 and 5, FR 0
  and 0), ROT2 at c + 16 throughout; OFFSET reads 5 in every mode.

Case `loads` (test_loads.py, 0 ppm, seed 111): CODE forces with the loop off, +31 three times (93 codes up),
-31 three times (a gap of 33: down) and +32 (a tie: up), each ROT0's code exactly one code a word the shorter
way from the load's edge, then held, the four rotators 8 codes apart (ramp_force_up, ramp_force_down,
ramp_force_tie); a START_CODE restart 20 codes up with the loop on, the ramp alone and busy until the code
arrives (ramp_start_code); SEQ_START alone after lock, the ramp back to START_CODE (ramp_seq_restart); OFFSET
0 -> OFFSET_MAX -> OFFSET_MIN -> 0 with the loop off, the data rotators one code a word through the range, the
edge rotators held, ROT_CODES at the end (ramp_offset); a CODE force with an OFFSET write the same way and
the opposite ways, no rotator more than a code a word and every one at its code at the end
(ramp_offset_with_code); every rotator across every boundary both ways in order (boundaries_all_crossed).

Case `offset_against_slew` (test_loads.py, +3500 ppm, seed 112): after lock, OFFSET written to OFFSET_MIN
(the way the loop slews on about nine words of ten) and back to 0. The offset's ramp step waits on a word
where the code steps its way, but one word at most (then the loop's step that way waits a word), so
OFFSET_MIN must be reached within 2 |OFFSET_MIN| + 2 words and 0 again within |OFFSET_MIN| + 2, held after,
no data rotator moving more than a code a word (offset_ramp_arrives), with controls_as_given and
controls_in_order as every case of test_loads.py.

## The lock codes for the transistor lane (lock_codes.py)

`.venv/bin/python bench/logic/lock_codes.py PARAMS_JSON --out DIR [--seed N] [--mode qr|hr|fr]` runs giquart_logic in Icarus
(cocotb, harness.py as bench `logic` has it) around model.lane.LaneModel built from PARAMS_JSON at 0 ppm (the
transistor lane's transmitter runs at exactly 2 Gb/s, bench/tx.py), PRBS7, noise on, seed N (1), from reset
(START_CODE 0) until STATUS says LOCKED. The code is the lower median (32nd of 64 sorted) of ROT0's code over
the 64 words from the first word in TRACK, unwrapped about the code at lock. That code is then forced with
the loop off (it ramps there, one code a word), and rot_se/rot_so/rot_w are read from the logic's ports 40
words later; they must decode (the code map of model/codemap.py) to the four rotators' codes of the code and
the OFFSET register (0), and equal what the logic drove while it tracked at that code (where it held a settled
word: a boundary's between word, after the A edge of a step across an octant boundary, is not compared). It writes DIR/lock_codes.txt (the code file that
bench/codes.py reads: `code`, `offset`, `code.CORNER`, `offset.CORNER`; controls and lock time as comments),
DIR/lock_codes.json (the same with the packed controls, per-rotator bit lists, the 64 codes and the lock time
in words) and prints `code`, `offset`, `lock_time_words`, `rot_se`, `rot_so`, `rot_w`. It exits 1 with a
message and no code file when the params file is missing or garbled, the build or run fails, the sequencer
does not lock within its LOCK_TIMEOUT (4096 words from reset; `--lock-timeout W` sets a shorter one), or
lock is lost within the 64 words. About 9 s. With `--mode hr` or `--mode fr` (default qr, whose outputs are as
before) the lane model is model.params.for_mode's at 1 Gb/s or 500 Mb/s, MODE is written after reset and the
sequencer restarted once the mode is in effect; the code is still ROT0's (the four rotators at c, c+8, c+16,
c+24 with the offset 0), and the mode is written into lock_codes.json ("mode", "mode_field"), as a comment
line of lock_codes.txt, and printed as `mode = 1` or `mode = 2`.
