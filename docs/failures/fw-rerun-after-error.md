# Firmware: a re-run without a reset read the old error after SEQ_START

Seen: the bring-up bench's re-run case (`bench/bringup/bringup.py tests/cases/model_params_tt.json --ppm 1000
--case rerun_after_stuck`, RTL on the model, 2026-12-21): the firmware's first call on a lane with no
transitions ended with GQ_ERR_STUCK_LANE, as it should; its second call, with bus.reset null and the lane
back on PRBS7, ended with GQ_ERR_BAD_STATUS at once (build/co/rerun_stuck_oldfw64, 64 sweep words, and
build/co/rerun_stuck_oldfw, 16): its first STATUS read after SEQ_START gave 0x28, state 0 (START) with
STUCK_ERR and CHK_SYNC. The register fake had hidden it: it cleared STUCK_ERR and LOCK_ERR on the SEQ_START
write, and its bring-up tests with no reset callback never followed an error.

Cause: SEQ_START is a one-word pulse (rtl/reg_block.sv, `seq_start <= we_ctrl && wdata[8]`), which the
sequencer takes on the next edge (rtl/sequencer.sv, `if (start) state <= S_START`), and the error flags are
cleared on the edge that leaves START (case S_START). So for the word after the write STATUS reads the old
state (ERROR, or TRACK with LOCKED after a lock), and for the START word after it the old flags. The
firmware read STATUS at once after the write: on the logic's bus (a read takes the next edge but one) it met
the START word, a flag outside the error state, which it refused as a word the register map cannot give; on
a bus one edge quicker it would have met ERROR with STUCK_ERR and stopped on a stale stuck lane.

Fix: the firmware's first STATUS read after SEQ_START comes after poll_words words and never before
GQ_START_WORDS (2); STUCK_ERR and LOCK_ERR end the wait in the error state only, and a START word with the old
flags is a word the map can give. The fake follows the lines above word by word (its comment names them),
with the time-outs and LOCK_TIME counted from the edge that leaves START; its test
rerun_without_reset_after_an_error passes a bring-up with bus.reset null after a stuck lane, a lock time-out
and a good bring-up. On the logic the same case gives GQ_OK with 64 sweep words (build/co/rerun_stuck_newfw64:
lock in 120 words, 17.864 us from the call, fw_margin_ui 0.375).

# The short sweep: LOCKED gone after a clean count at the eye's edge

Seen: with the first read after the start, the count at 0 after the return and LOOP_CFG read at every point,
tests/test_bringup_run.py's short run (`--ppm 1000 --sweep-words 16`, 256 bits a point) ended with
GQ_ERR_LOCK_LOST where it had passed: offset -9 counted clean (0 errors in 256 bits) with LOCKED gone
(ENGAGED 0, NET -76; the sequencer left TRACK 52 words after -9's write, during its count). The same at seeds
2 to 5 (run folders build/co/short16_new_s2 .. _s5, since overwritten by the final library's runs; -9 clean
with LOCKED gone at each, NET -75 / -76), where the firmware before these changes gave GQ_OK at every one, -9 unclean there (10 errors and a sync loss at seed 2, a sync loss at seed 3; build/co/short16_old_s2
.. _s5). The re-run case with 16 sweep words ended the same way, at -9.

Cause: not chance but the schedule. The firmware before spent exactly 64 words a point on the logic's bus
(40 settle, 16 counted, 8 register accesses), one lock window, so every point met the lock detector's windows
at the same phase; one more read a point (LOOP_CFG) and the count at 0 before the low side moved the low
side's points against the windows, and at -9 the two bad windows that drop LOCKED (the loop no longer finding
near words with the data samplers at the eye's edge) now ended during the count instead of before it, while
the loop's slip had not yet reached the data. Either change alone passed (the library without the LOOP_CFG
read, build/co/var_a; without the count at 0, build/co/var_b: GQ_OK), which shows the phase, not a fault of
either. The rule that LOCKED gone at a clean point is GQ_ERR_LOCK_LOST trusted a count that a slipping loop
had not yet spoiled.

Fix: LOCKED gone after a clean count, the point is counted once more at once (gq_point.counts 2, its figures
the second count's): clean again is GQ_ERR_LOCK_LOST (a loop that loses lock on clean data, as before),
unclean makes it an unclean point, the side's edge. The library with it (build/co/var_c) gave GQ_OK at seeds
1 to 3, -9 unclean in its second count by a sync loss; the register fake's tests err_lock_lost and
err_lock_lost_at_clean_in_fallback (second count clean: GQ_ERR_LOCK_LOST) and
lock_gone_after_a_clean_count_counts_again (second count dirty: the edge, GQ_OK) hold it. Figures of the
final library: bench/bringup/README.md.
