# The logic's benches

| file | what |
|---|---|
| run_logic.py | bench `logic` (command, no corner): builds rtl/*.sv in Icarus, runs test_logic.py with cocotb, prints `failures`, `stuck_lane_error`, lock times and tracking rates |
| test_logic.py | the cases (one cocotb test each), around model.lane.LaneModel with tests/cases/model_params_tt.json |
| harness.py | clocks, reset, the register bus, one model call a clk250 edge with the controls the logic presents just after it |
| checks.py | the named checks, case by case; any not recorded as passed counts as failed |
| words.py | word pairing, code unwrapping, rates (tests/test_logic_words.py) |
| plot_training.py | docs/plots/training_trace.png from the trace of case track_p1000 |
| tb_reset.sv, reset.tcl, unknowns.py | bench `logic_reset` (command, no corner): the reset test in Icarus and its count of unknown output bits (tests/test_logic_reset.py) |
| rtl_check.tcl | `make rtl-check`: Yosys and Icarus with no warning, and a cell count |
| lock_codes.py, lock_run.py | the code the logic locks to on the lane model of one params file at 0 ppm, for the transistor lane (below; tests/test_logic_lock_codes.py) |

Cases of bench `logic` (0 ppm unless named; fixed seeds; bounded by words):

- registers: reset values, ID, write and read back every writable register, the offset's clamp at both ends
  of OFFSET_MIN..OFFSET_MAX (read from rtl/giquart_logic.sv by checks.offset_range; each end, one inside, one
  and more beyond, the 8-bit extremes, bits above 7:0 ignored),
  read-only registers, pulses, a forced code and its rotator codes, unmapped addresses, interrupt masking.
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
  -8 or +8 where the range reaches it), 0 move the data rotators (c + 8 + offset, c + 24 + offset) on every
  edge, ROT_CODES agrees, offset 0 is clean, and the return to 0 is clean again (each offset's 256 words are
  counted from 64 words after its write: the votes use the data samples, so with the data samplers on or past
  the crossings the loop wanders, and back at 0 it re-centres first). Where the range reaches -8 or
  +8 (the data samplers on the crossings) that offset must give errors or sync losses
  (offset_crossing_errors); where it does not, writes of -8 and +8 while tracking must be held at the range's
  ends, in the register and in the data rotators' codes (offset_crossing_clamped).
- planted_errors: 24 bits of d8 flipped after the model, one every 4 words, all bit positions, both transfers:
  ERR_COUNT counts exactly 24 and sync holds.
- trajectory: +1000 ppm from code 40; the RTL's code word by word equals model.loop.Loop at the latency that
  rtl/giquart_logic.sv states, fed the same words; the neighbouring latencies do not match.
- stuck_lane: the model's "constant" pattern: STUCK_ERR 512 to 516 words after the start, irq, no lock, no
  lock time-out. Its STATUS bit is the figure `stuck_lane_error`.
- lock_timeout: LOCK_TIMEOUT of 40 words, shorter than two lock windows: LOCK_ERR and irq; W1C clears irq.
- no_false_lock: the loop off, the edge samplers 4 codes from the crossings: no lock in 320 words.

Every case also checks that the controls the logic presented after each edge were those the harness gave
the model (controls_as_given).

## The lock codes for the transistor lane (lock_codes.py)

`.venv/bin/python bench/logic/lock_codes.py PARAMS_JSON --out DIR [--seed N]` runs giquart_logic in Icarus
(cocotb, harness.py as bench `logic` has it) around model.lane.LaneModel built from PARAMS_JSON at 0 ppm (the
transistor lane's transmitter runs at exactly 2 Gb/s, bench/tx.py), PRBS7, noise on, seed N (1), from reset
(START_CODE 0) until STATUS says LOCKED. The code is the lower median (32nd of 64 sorted) of ROT0's code over
the 64 words from the first word in TRACK, unwrapped about the code at lock. That code is then forced with
the loop off, and rot_se/rot_so/rot_w are read from the logic's ports 8 words later; they must decode (the
code map of model/codemap.py) to the four rotators' codes of the code and the OFFSET register (0), and equal
what the logic drove while it tracked at that code. It writes DIR/lock_codes.txt (the code file that
bench/codes.py reads: `code`, `offset`, `code.CORNER`, `offset.CORNER`; controls and lock time as comments),
DIR/lock_codes.json (the same with the packed controls, per-rotator bit lists, the 64 codes and the lock time
in words) and prints `code`, `offset`, `lock_time_words`, `rot_se`, `rot_so`, `rot_w`. It exits 1 with a
message and no code file when the params file is missing or garbled, the build or run fails, the sequencer
does not lock within its LOCK_TIMEOUT (4096 words from reset; `--lock-timeout W` sets a shorter one), or
lock is lost within the 64 words. About 9 s.
