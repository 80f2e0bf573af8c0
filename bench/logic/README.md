# The logic's benches

| file | what |
|---|---|
| run_logic.py | bench `logic` (command, no corner): builds rtl/*.sv in Icarus, runs test_logic.py with cocotb, prints `failures`, `stuck_lane_error`, lock times and tracking rates |
| test_logic.py | the cases (one cocotb test each), around model.lane.LaneModel with tests/cases/model_params_tt.json |
| test_holdoff.py | the tracking mode's cases in QR (LOOP_CFG.HOLDOFF; rtl/loop_track.sv, the second-order loop), the same way |
| test_modes.py | the data-rate modes' cases (MODE; HR and FR around the lane model of each mode, and the change of mode), the same way |
| harness.py | clocks, reset, the register bus (read_at: a read and the A edge that loaded it), one model call a clk250 edge with the controls the logic presents just after it; TrackMonitor: loop_track's HOLDOFF, ENGAGED, RELEASED and F at every edge |
| replay.py | the RTL's code (and the tracking mode's state) word by word against model.loop.Loop on a case's record, and the other readings of the loop that must miss (tests/test_logic_replay.py) |
| checks.py | the named checks, case by case; any not recorded as passed counts as failed |
| words.py | word pairing, code unwrapping, rates (tests/test_logic_words.py) |
| order.py | the order of change of the rotator controls, judged on a case's record (tests/test_logic_order.py): check `controls_in_order` |
| test_loads.py | cases `loads` (every load ramps one code a word, every octant boundary in order) and `offset_against_slew` |
| plot_training.py | docs/plots/training_trace.png from the trace of case track_p1000 |
| tb_reset.sv, reset.tcl, unknowns.py | bench `logic_reset` (command, no corner): the reset test in Icarus and its count of unknown output bits (tests/test_logic_reset.py) |
| rtl_check.tcl | `make rtl-check`: Yosys and Icarus with no warning, and a cell count |
| activity.py, test_activity.py, tb_activity.sv | the switching of a locked, tracking lane for the flow bench's power figure: case `activity` on the RTL (the lane model at +1000 ppm, the tracking mode engaged, a window of 1,024 words with the bus idle; every input and output at every clk250 falling edge), replayed into the flow's routed netlist with the kit's cell models, outputs compared edge for edge, the VCD of every net and pin over the window (docs/flow.md, "Power"; tests/test_logic_activity.py); the window in the mission mode (the loop counts and the checker off), its data checked against PRBS7 in Python (activity.prbs7_breaks) |
| test_long.py, run_long.py | the long runs (`make logic-long`, not in CI; below, "Long runs"; tests/test_logic_long.py) |
| dataport.py | the data output (data_word where data_valid) against PRBS7 itself, generated here (not the RTL's checker): one phase of the sequence, bits that differ, a lost or repeated bit, segments and their shifts (tests/test_logic_dataport.py) |
| lane_replay.py, replay_run.py | the transistor lane's D0..D7 / E0..E7 (its raw file) replayed into the RTL at the lane's code and offset: the data output against PRBS7, bits counted (the lane bench's step 5; tests/test_logic_lane_replay.py) |
| lock_codes.py, lock_run.py | the code the logic locks to on the lane model of one params file at 0 ppm, for the transistor lane (below; tests/test_logic_lock_codes.py) |

Cases of bench `logic` (0 ppm unless named; fixed seeds; bounded by words; the tracking mode's, the data-rate
modes' and the long runs' below):

- registers: reset values, ID, write and read back every writable register, the offset's clamp at both ends
  of OFFSET_MIN..OFFSET_MAX (read from rtl/giquart_logic.sv by checks.offset_range; each end, one inside, one
  and more beyond, the 8-bit extremes, bits above 7:0 ignored),
  read-only registers, pulses, a forced code (after its ramp) and its rotator codes, unmapped addresses,
  interrupt masking.
- lock_start_codes: starts from codes 0, 16, 32, 48 and half a UI from the crossing; each must lock within
  1,000 words, with the mean |E0 error| of the 64 words after lock at most 2 codes and their largest no larger
  than in the steady state after (words 192 to 447; to within 1e-6 codes, the floating-point rounding of the
  lane model's frame, some 1e-10 codes, where both reach the same code), so that lock is not called while
  the loop slews.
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

The tracking mode (LOOP_CFG.HOLDOFF, rtl/loop_track.sv: the second-order loop that the firmware sets after
lock; bench/logic/test_holdoff.py, checks.HOLDOFF_CASES). Each case reads loop_track's HOLDOFF, ENGAGED,
RELEASED and F at every clk250 edge (harness.TrackMonitor) and replays the RTL on model.loop.Loop word by word
(replay.py: the model's holdoff following the register, its `tracking` the sequencer's state at the edge
that takes each word's step, its state between words, Loop.engaged(), released() and f, against
loop_track's before that edge). The figures are those of the bench's hand run build/co/logic_after (`signoff
sim signoff/giquart.toml logic`, commit de926ac, RTL on the lane model, tt parameters):

- holdoff_trajectory: +1000 ppm from reset. LOOP_CFG reads 0 at reset (holdoff_reset_off); the
  specification's loop until lock and 64 words more, then LOOP_CFG = 0xFFFFFFFF (HOLDOFF alone is writable)
  for 768 words, 0 for 32 (the mode's state clears while the sequencer tracks) and HOLDOFF again for 256,
  LOOP_CFG read every 32 words. The RTL's code word by word equals the model's (holdoff_codes_equal: 1,224
  words, 230 of the specification's loop and 994 in the mode, 152 decisions blocked by the hold-off, 0
  misses); its state at every word (holdoff_state_equal: 542 words engaged, 452 released, the release while
  F learns the offset after each start of the mode, F from 0 to -276; 0 misses); the mode acts (ENGAGED or
  RELEASED, one of them) exactly where HOLDOFF and TRACK hold, and F is 0 from the edge after one where it
  did not (holdoff_acts_in_track); each of the 33 reads of LOOP_CFG gives HOLDOFF, ENGAGED, RELEASED and FREQ
  as the model and loop_track hold them at the A edge that loaded it, bits 7:1 and 15:10 zero, 18 of them
  engaged and 14 released (holdoff_register_reads); the model of another reading misses
  (holdoff_others_differ: the specification's loop 1,972 code and state misses, the phase path on every
  decision 1,566, F_KI 4 for 6 1,964, latencies 0 and 2 799 and 798).
- holdoff_track_p1000, _m1000, _p2000, _m2000, _p3000, _m3000: HOLDOFF written right after reset (the mode
  acts from lock on); after lock and 512 words (+-1000 ppm: the frequency path learns the offset) or 256
  words (+-2000, +-3000) more, a window of 1,024 or 512 words: LOCKED all along (TRACK at every word),
  the code's mean rate within 5 % of the data's (-0.2558 / +0.2562, -0.5105 / +0.5133, -0.7658 / +0.7707
  codes a word), no checker error or sync loss, |E0| at most 7 codes (2.48 / 2.16, 4.47 / 4.00, 4.65 /
  4.84). `_mode`: at +-1000 ppm ENGAGED in every word of the window (1,025 of 1,025 both ways), FREQ within
  24 of the offset's -256 x / (1 + x) x 1024 (-261.9 / +262.4) in every word (-270..-252 / +258..+270) and
  its mean within 6 (-263.2 / +264.2), and the code's dither less its line at most 4.5 codes peak to peak
  (4.12 / 3.22). The tolerances: F moves by 6 a phase step; on the model (model.loop on the lane model,
  QR, seeds 1 to 3, 3,500 words from 500 words after the mode started, a hand run of 2026-12-21,
  build/co/scratch/fdev.py, not committed) F stayed within +-16 of the offset's wherever the mode was
  engaged, so four steps (24, 94 ppm) and one step for the mean. At +-2000 and +-3000 ppm (beyond F_MAX's
  1,144 ppm) FREQ's mean within 12 of its limit (-293.4 / +293.4, -297.6 / +297.8 against -+300), at the
  limit in a quarter of the words at least (260 / 257, 399 / 410 of 513) and the mode released in some
  words (448 / 449, 513 / 513 of 513).
- holdoff_ramp: +1000 ppm with HOLDOFF on, the mode engaged in all of the last 256 words before the ramp,
  then a ramp to +2500 ppm over 2,048 words (model.lane's ramp, 0.73 ppm a word) from word 1,000 and 512
  words there: LOCKED all along, no checker error or sync loss (55,296 bits: no slip), |E0| at most 7 codes
  (5.10), the code's rate over the last 512 words within 5 % of the data's at +2500 ppm (-0.6383 against
  -0.6384); ramp_mode: released in some words of the ramp and after (2,008; the first at 1,331 ppm,
  holdoff_ramp_release_ppm) and FREQ's mean over the last 512 words within 12 of its limit (-296.1).
- holdoff_sj_0p5mhz, holdoff_sj_10mhz: +1000 ppm with sinusoidal jitter on the transmitter (model.lane's
  sj: 2 UI pp at 0.5 MHz; 0.3 UI pp at 10 MHz), HOLDOFF after reset, lock, 512 words, a window of 1,024
  words (four periods at 0.5 MHz): LOCKED held, no checker error or sync loss (16,384 bits each), and the
  RTL's code and state equal to the model's word for word from the start code's load (1,682 words, 1,553 in
  the mode; 0 misses). At 0.5 MHz the mode is released in 1,405 of those words (916 of the window's: the
  jitter's steepest slope, 0.40 codes a word on the offset's 0.26, is beyond what the engaged paths slew,
  F_MAX's 0.29 and a phase step in four words at most) and |E0| reaches
  5.82 codes; at 10 MHz it is engaged in 1,426, released in none of the window's, |E0| 4.91 (printed, not
  judged: holdoff_sj_released_words_*, holdoff_sj_phase_max_*).

Every case also checks that the controls the logic presented after each edge were those the harness gave
the model (controls_as_given).

The data output (data_word, data_valid, data_flag, data_locked: rtl/data_gather.sv; rtl/README.md, "Data
output"). harness.DataMonitor reads the port once a word (at the clk250 falling edge before each B edge, the
values the A edge before loaded) in the cases below, and bench/logic/dataport.py measures the valid words
against PRBS7 generated in Python (x^7 + x^6 + 1, one period from the all-ones state; the phase that fits the
window's first 32 bits, then every bit of the window against the sequence read on from there: a bit lost,
repeated or wrong, or the words' bits in the wrong order, gives errors). Check `*_data_port`
(dataport.window): over the case's tracking window a valid word every word in QR, every second in HR, every
fourth in FR (the window's count to one), none flagged, data_locked at each, 16 bits a word and 0 errors:
- QR, the specification's loop: track_p1000, track_m1000 (and track_p3500, track_m3500), 2,048 words each;
- QR, the tracking mode: holdoff_track_p1000 .. _m3000 (1,024 or 512 words);
- HR and FR, both loops: hr_track_p1000/_m1000, fr_track_*, hr_holdoff_*, fr_holdoff_* (256 words: 128 and 64
  valid words);
- counts_off: with CTRL.CHK_OFF set (the checker stopped and out of sync) the port flows on, every word valid
  and clean (off_data_flows);
- offset: the windows at offset 0 (the first and the return) clean; the others (6, 13, -12, -24, -8) printed,
  not judged (the QR votes read the data samples, and past a few codes the loop wanders: the checker's errors
  there);
- offset_sweep (QR, +1000 ppm, seed 53): OFFSET 0 -> +3 -> -3 -> 0, 64 words each, while the lane tracks, in
  the specification's loop and then (LOOP_CFG.HOLDOFF, 320 words later) in the tracking mode: the port's
  bits from the first write to the sweep's end one run of PRBS7, ramps included (none crosses half a UI:
  dataport.expected_shift 0), each ramp's words flagged (sweep_spec_data, sweep_track_data), TRACK all
  along (sweep_locked);
- mode_change: at each change of the width the port gathers (QR -> HR -> FR -> QR; u_data.width_q) the
  first valid word of the new width, the first word in QR, the second in HR, the fourth in FR, is flagged
  (mode_change_data_flagged);
- holdoff_trajectory: the read of LOOP_CFG in the first word after HOLDOFF's write of 0, where loop_track still
  holds F (it clears it on the next edge), reads FREQ 0 (holdoff_freq_off_reads_0), and every read's FREQ is
  the model's F where the mode acts and 0 elsewhere (holdoff_register_reads);
- the activity case of bench flow (test_activity.py): the window's 1,024 words in mission mode every one valid,
  unflagged, locked and one run of PRBS7 (16,384 bits).

Run `signoff sim signoff/giquart.toml logic --corner tt --out build/co/logic2 -j 1` (2026-12-22, the RTL with
the data output, tests/cases/model_params_tt.json as it was made on 2026-12-19): failures 0 (43 cocotb cases),
the 5 listed misses missed again (4.01 codes). On the case file made again from the clean-clone CI run of d3cb5f4
(build/co/logic_m, 2026-12-22, the two branches merged): failures 0, and the five centred4_* checks pass (2.98 to
2.99 codes), so they are no longer listed misses (checks.LISTED_MISSES is empty) and gate like the others. Bits compared at the port, every one equal to PRBS7, none flagged, lost or repeated: QR
in the specification's loop 32,784 at each of +-1000 and +-3500 ppm (2,049 valid words), in the tracking
mode 16,400 at +-1000 ppm and 8,208 at +-2000 and +-3000; HR 2,048 (128 valid words of 257) in the
specification's loop and 2,064 (129) in the tracking mode at each of +-1000 ppm; FR 1,024 (64 of 257) in
each; the offset sweep 0 -> +3 -> -3 -> 0 at +1000 ppm 4,160 bits in each loop (260 valid words, its three
ramps flagged over 8 to 12 words each); with CHK_OFF 1,008 bits in 63 words; the mode change's three first
words of a new width flagged (the first, second and fourth word, as QR, HR and FR gather); the offset case's
two windows at 0 4,112 bits each (its other offsets, 6, 13, -12, -24, -8, hold errors, as the checker's
counts there); the FREQ read in the first word after HOLDOFF off 0 (loop_track's F -264 there; the RTL
before this change read 0xFEF80000, F, there: a hand run on a patched copy of the tree). CPU: 230.8 s (user and system of
`signoff sim`, /usr/bin/time) against 200.6 s for the tree before (db122f2, a copy of that commit, run just after
on the same machine): the offset_sweep case and the port's monitor in the tracking cases.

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
  FR's). Figures track_rate_*, track_phase_max_*. In the +1000 ppm cases also the trajectory of the
  specification's loop: the RTL's code word by word, from the start code's load through acquisition, lock
  and the window (at least 300 words, more than 20 steps: 380 in HR, 390 in FR), equals
  model.loop.Loop(latency 1, mode) fed the same words; latencies 0 and 2 do not match, nor does the old rule
  in the mode (QR's threshold, a lead of more than three, for the majority: 373 misses in HR, 383 in FR) nor
  HR on QR's pairs (373). Figures trajectory_words_hr / _fr.
- hr_holdoff_p1000, _m1000, fr_holdoff_p1000, _m1000: the tracking mode in the mode: MODE and HOLDOFF
  written, lock (as above), 256 words, then 256 words with the checks of the cases above (the rate -0.2557 /
  +0.2583 in HR, -0.2585 / +0.2573 in FR; |edge error| at most 3.37 / 3.60 and 4.35 / 3.31 codes), and the
  trajectory with the mode's state: the RTL's code and loop_track's ENGAGED, RELEASED and F word by word
  from the start code's load (633 to 659 words, 536 in the mode; 0 misses) equal to model.loop.Loop(1, mode,
  holdoff following the register) (holdoff_codes_equal); the specification's loop, QR's threshold in the
  mode, the phase path on every decision, F_KI 4, the latencies either side and in HR QR's pairs each miss
  (634 to 1,181 misses; holdoff_others_differ). The mode releases more often in HR and FR than in QR (8 to
  231 words of the 256-word window; the majority decides on nearly every word, so runs of twelve come
  sooner), with F up to its limit of 300 at times (figures holdoff_released_words_*, holdoff_freq_mean_*).
- hr_holdoff_change, fr_holdoff_change: a change of the mode in effect while the lane tracks in the tracking
  mode: the mode's lane at +1000 ppm locked in the mode with HOLDOFF set, 256 words (the mode acting in all
  of the last 64), then MODE = QR for 64 words and back, with no SEQ_START. What the RTL does (rtl/
  giquart_logic.sv restarts the lock detector on each change of the mode in effect): the mode in effect
  changes 2 words after the write (the offset at 0), LOCKED falls 5 words after it, the sequencer goes back
  to ACQUIRE with the lock-lost interrupt (STATUS 0x81, IRQ_STATUS 0x8), loop_track stops with its state
  clear (LOOP_CFG reads 0x1: HOLDOFF alone) from the edge after; it cannot lock in the wrong mode within the
  64 words (two windows of 64 are needed); after the return (2 words) the sequencer stays in ACQUIRE (201
  words, no restart and no load) and locks again 133 words after the write back (two windows after the
  second restart), the mode acting again from there; then 256 words locked, with no checker error or sync
  loss, |edge error| at most 4.06 (HR) and 4.47 (FR) codes (change_lock_falls, change_reacquires,
  change_tracks_after). Figures holdoff_change_fall_words_*, holdoff_change_relock_words_*.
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
where the code steps its way, but one word at most (then the loop's step that way waits a word), so each
ramp (|OFFSET_MIN| codes, starting two words after its write) must arrive within |OFFSET_MIN| + 2 + n words,
n the code's steps the offset's way from the ramp's first step to its arrival, and within 2 |OFFSET_MIN| + 2;
held after, no data rotator moving more than a code a word (offset_ramp_arrives), with controls_as_given and
controls_in_order as every case of test_loads.py. Way back n is 0 unless the loop steps against its slew, as
it did once on the rotator of the clean-clone CI run of d3cb5f4 when it took the crossings again as the data
samplers came back into the eye (27 words, n = 1; way down 43 words, n = 17: each bound met exactly).

## The bench's cost

The CI bench (`signoff sim signoff/giquart.toml logic`) on this machine, run beside the bench as it was
before the second-order loop (the tree of a0d9175 with its own RTL, build/co/old_tree) so that both met the
same load (2026-12-21, about 5 of 8 cores busy with other work): 158.1 CPU s (user and system; 224 checks
and 5 listed misses in 34 cocotb tests) before, 159.6 CPU s after (build/co/logic_after: 276 checks and the
same 5 listed misses in 42 cocotb tests, 0 failures). Alone on a quieter machine the bench of a0d9175 took
137 CPU s (build/co/logic_old_tree, load about 2). The tracking mode's ten cases in QR took 50.0 s of it (the
case times of results.xml in the two runs), against 64.0 s for the old mode's eight; the six cases added in HR
and FR 13.6 s; the others 92.4 s against 90.8 s. The bench's run of 8c45fc5 (build/co/logic_final, alone,
at a busier moment) gave every figure the same and took 169.9 CPU s. The long runs below are not in CI.

## The planted fault

tests/faults/logic_step_threshold.patch (a deliberate test bug: QR's decision in rtl/loop_step.sv at a lead
of three or more for more than three; HR's and FR's majority as it is), checked by hand on clones of a425dee
in build/co (2026-12-21): with it applied (build/co/fault_clone) the bench gives failures = 8 (row
logic_bench missed): trajectory_codes_equal (778 misses of 803 words), holdoff_codes_equal and
holdoff_state_equal (1,117 code and 896 state misses of 1,224), holdoff_register_reads, sj_0p5mhz_codes_equal
and sj_10mhz_codes_equal, lock_start_codes' centred_c32 and offset_against_slew's offset_ramp_arrives; the
clone without it (build/co/clean_clone) gives failures = 0 and the 5 listed misses.
On the case regenerated from the clean-clone CI run of d3cb5f4 (a clone of 22a3c95 in build/co/fault_clone,
2026-12-22) the fault gives failures = 8 again, a different eight: track_m3500's m3500_errors (4 errors) and
m3500_phase (7.12 codes against 7.0) in place of centred_c32 and offset_ramp_arrives (the latter's way back
took 27 words with and without the fault, the code stepping the offset's way once, within its bound of 27);
the tree without it gives failures = 0 and listed_misses 0 (build/co/logic_p2).

## Long runs

`make logic-long` (bench/logic/run_long.py; not in CI; its output folder build/logic_long, or
LOGIC_LONG_OUT=DIR): the tracking mode that ships in every data-rate mode at +1000 and -1000 ppm for 40,000
words (320 us) after lock, on the lane model with the tt parameters (test_long.py, seeds 301 to 306). Each
case is its own cocotb process (two at once) on one build of the RTL; its checks (checks.LONG_CASES):
LOCKED all along (TRACK at every word, no lock-lost interrupt), no checker error or sync loss and every word
in sync (BIT_COUNT = bits a word x words: no slip), the mode's first edge sampler within 7 codes of the
crossings in QR and 8 in HR and FR at every word (so never half a UI away: no slip), the code's mean rate
within 5 % of the data's, the RTL's code and loop_track's state word by word equal to model.loop.Loop
(replay.py) from the start code's load to the end, and the controls as given and in order. Each case's
figures, its CPU (user and system of its process, from wait4) and wall time go to DIR/long.txt and
DIR/long.json; any miss fails the target. The knob LOGIC_LONG_WORDS (a shorter run by hand) is printed as
set and its figures are not these.

Run of de926ac (build/logic_long, 2026-12-21, this machine with other work running; `run_long.py --jobs
2`, the target's command): 42 of 42 checks passed, long_failures 0; 568.5 CPU s in all (89.8 to 101.0 a
case), 280 s of wall time.

| case | words | largest edge error (codes) | rate (codes a word; data's) | bits checked, errors | released words | F mean (least, greatest) | CPU s |
|---|---|---|---|---|---|---|---|
| long_qr_p1000 | 40,001 | 4.84 | -0.255745 (-0.255744) | 640,000, 0 | 1,084 | -263.9 (-300, 0) | 94.4 |
| long_qr_m1000 | 40,001 | 4.30 | +0.256257 (+0.256256) | 640,000, 0 | 964 | +264.7 (6, 300) | 93.1 |
| long_hr_p1000 | 40,001 | 5.32 | -0.255745 (-0.255744) | 320,000, 0 | 4,790 | -267.7 (-300, -18) | 101.0 |
| long_hr_m1000 | 40,001 | 4.85 | +0.256257 (+0.256256) | 320,000, 0 | 3,584 | +268.0 (18, 300) | 100.4 |
| long_fr_p1000 | 40,001 | 4.67 | -0.255745 (-0.255744) | 160,000, 0 | 2,519 | -265.8 (-300, -12) | 89.9 |
| long_fr_m1000 | 40,001 | 4.66 | +0.256257 (+0.256256) | 160,000, 0 | 2,281 | +266.2 (18, 300) | 89.8 |

The words counted from lock include the frequency path's learning of the offset (F from 0), which is
where F's least (or greatest) and most of the released words of QR fall; HR and FR release again and
again later (the majority decides on nearly every word), and F then touches its limit, with no error.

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

## The register bus's read latency and the reset release (reg_latency.py)

`bench/logic/reg_latency.py` runs `bench/logic/tb_reg_latency.sv` on an RTL folder in Icarus (zero delay): reset
asserted with clk250 running and released 2 ns before a clk250 edge, then six reads set up at falling edges of
clk125 (ID; START_CODE at reset; START_CODE on the edge after a write to it; three back to back, one of an
unlisted address). It prints the release edges (rst250_edge, clk125_first_edge, rst125_edge,
rst125_clk250_edge) and read_latency_cycles, the clk125 edge on which a master captures reg_rdata less the edge
that sampled the read, the largest of the six; a wrong value, a change of reg_rdata missing or extra, or a
garbled log is refused. On this tree (2026-12-22, build/logic/reg_latency): 2, 3, 2, 5 and 1 (the datasheet's
"Integration"). Its test (tests/test_reg_latency.py, in `make test`) checks known logs, the product, and a copy
of rtl/ with a planted two-cycle read (tests/cases/reg_read_two_stages.patch, a deliberate test bug), which gives
2. It is not a signoff bench and has no row.
