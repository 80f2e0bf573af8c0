# giquart_fw: the receiver's bring-up firmware

A C++17 library with C linkage that brings one giquart lane up through the logic's register map (the
logic's README, sections Register map, Sequencer and PRBS7 checker): it checks the ID, reads the data
offset range from the OFFSET clamp, sets the lane up and its data-rate mode (QR 2 Gb/s, HR 1 Gb/s or FR
500 Mb/s: section Data-rate modes), restarts the sequencer, waits for lock, turns the
loop's tracking mode on (LOOP_CFG.HOLDOFF, the second-order loop), sweeps the data offset outwards from 0 with the PRBS7 checker up to the eye's first unclean offset on each side (the
edges), sets the offset to the centre of the clean run between them, checks it once more, leaves the lane
in mission mode (section "The exit state") and reports every figure. It reaches the logic only through accessors that the caller supplies, so a host program, a
microcontroller's start-up code or a Python bench (ctypes) calls it alike. No heap, no global state, no exception leaves it.

| file | what |
|---|---|
| include/giquart_fw.h | the one header: API, register addresses and bits, status codes, report structs |
| src/giquart_fw.cpp | the library |
| fw.mk | make fragment (targets `fw`, `fw-test`), included by the project Makefile |
| tests/reg_fake.h, tests/reg_fake.cpp | a register fake of the logic behind the bus callbacks, with fault knobs |
| tests/test_fw.cpp | the test runner (no outside framework) |

## API

```c
void        gq_default_config(gq_config *cfg);
gq_status   gq_bringup(const gq_bus *bus, const gq_config *cfg, gq_report *report);
const char *gq_status_name(gq_status status);      /* "GQ_OK", ...; "unknown" for any other value */
const char *gq_mode_name(uint32_t mode);           /* "qr", "hr", "fr"; "unknown" for any other value */
uint32_t    gq_codes_per_ui(uint32_t mode);        /* 16, 32, 64 codes a UI; 0 for any other value */
size_t      gq_report_text(const gq_report *report, char *buf, size_t size);
uint32_t    gq_read(const gq_bus *bus, uint32_t addr);
void        gq_write(const gq_bus *bus, uint32_t addr, uint32_t value);
```

`gq_bus` holds `read(ctx, addr)`, `write(ctx, addr, value)`, `wait(ctx, words)` (let that many 125 MHz words
pass), `reset(ctx)` (may be null: hold rst_n low for at least 8 CLK250 cycles with CLK250 running, release it,
and return no sooner than the 7th CLK250 rising edge after the release, when the bus can be used: the
datasheet, section 11, "Power-up, reset and the logic's levels"; `gq_bringup` reads ID as soon as it returns,
so a callback that returns at the release fails with GQ_ERR_BAD_ID) and `ctx`. `read` must return the
register's value (the bus's one-edge read latency is the accessor's business). The firmware lets time pass
only through `wait`; every word it waits is counted in `report.words_total`, and no other timing is assumed.

`gq_config` (defaults from `gq_default_config`): start_code 0..63 (0), lock_timeout 1..65535 (4096),
stuck_timeout 1..65535 (512), poll_words 1..65,535 (8), lock_wait_words 1..2^24 (8192), settle_words
1..2^20 (40), sweep_words 1..2^24 (64, that is 1,024 bits an offset in QR, 512 in HR, 256 in FR), mode 0..2
(GQ_MODE_QR 0, GQ_MODE_HR 1, GQ_MODE_FR 2; default QR), mode_polls 1..4,096 (16: MODE reads poll_words apart, 120 words with the
default poll; the logic's README, Data-rate modes: the change takes |o| + 1 to 2 |o| + 2 words from an
applied offset o, at most 50 words from OFFSET_MIN -24). A caller that fills the structure itself must set the two new fields; gq_default_config's
callers get QR, the bring-up from before the modes. The upper limits are the header's GQ_MAX_ macros; a
setting outside its range is GQ_ERR_CONFIG before any bus access. They bound every wait: the most a
bring-up can wait, (mode_polls - 1) x poll_words + 3 x lock_wait_words + 66 x settle_words + 130 x
sweep_words (the mode's polls; the first lock; at most 64 points of a settle and two counts; the return to
0's recovery and counts, within lock_wait_words but for the last count begun inside it; the centre's
recovery and count), is 2,568,941,569 words with every setting at its limit, under 2^32, and a point counts
at most 16 x 2^24 = 2^28 bits; so no wait, sum of waits (words_total, mode_words, the polls' and the
return's counts) or BIT_COUNT can wrap 32 bits, and words_total is exact (it saturated before; a
lock_wait_words near 2^32 wrapped the return's count of words, and a sweep_words past 2^28 the bits).

`report.points` holds the sweep's points in sweep order (0, +1, .., edge_high, -1, .., edge_low; in the
fallback 0, then OFFSET_MIN..OFFSET_MAX without 0); each point also holds `engaged`, `released` and `freq`,
LOOP_CFG's ENGAGED, RELEASED and FREQ read after its count (whether the loop's tracking mode acted there or
was released, stepping as the specification's loop, and the frequency path's rate F in 1/1024 code a word,
sign-extended; all three 0 out of TRACK), and `counts` (1; 2 when LOCKED was gone after a clean count and
the point was counted again, its figures then the second count's). The counts at offset 0 after the return
from the high side are not points: `zero_checks` says how many were made, `zero_check` holds the last (a
gq_point). `centre_engaged`, `centre_released` and `centre_freq` are LOOP_CFG's after the centre's count. `margin_basis_bits` is the bits counted at a point
(sweep_words x 16, 8 or 4; 0 in FR), the basis of every margin (section "What a margin is").
`gq_report_text` writes one `name = value` line each: `status` (by name) first, then id, last_status,
lock_words, lock_time_reg, offset_min, offset_max, n_points, clean_low, clean_high, edge_low, edge_high,
centre, margin_low_codes, margin_high_codes, margin_low_ui, margin_high_ui (4 decimals; in FR the four read
`not_measured`), margin_basis (`0 errors in 1024 bits a point (an error rate below 2.93e-03 at 95 %
confidence, not 1e-12)`; in FR `not_measured`), centre_errors, centre_bits, centre_engaged, centre_released, centre_freq, words_total,
zero_checks, and when it is not 0 zero_check (`clean 1, errors 0, bits 1024, sync_losses 0, words_at_start
768, engaged 1, released 0, freq -262`), then for HR and FR only mode (`hr`, `fr`), mode_reg, mode_words,
codes_per_ui, margin_not_measured, margin_low_at_least and margin_high_at_least (0 or 1), and one line a sweep
point, e.g. `point[-10] = clean 0, errors 192, bits 1024, sync_losses 0, words_at_start 1768, engaged 1,
released 0, freq -262, counts 1` (both examples the register fake's with the defaults, eye -9..4, loop_freq
-262). Like snprintf it returns
the length the whole text needs and writes at most size - 1 characters and a zero (`buf` may be null when
size is 0); a null report gives 0.

Builds: `build/fw/libgiquart_fw.so` (for ctypes; needs libstdc++ at run time) and `build/fw/libgiquart_fw.a`.
The archive is built with exceptions on, so a C program links it with `-lstdc++` (or links with g++); the
source also compiles with `-fno-exceptions`, and then needs no C++ run-time library at all. Struct sizes on
x86-64 (the header compiles as C99 too): gq_bus 40 bytes, gq_config 36, gq_point 40 (engaged at 24,
released at 28, freq at 32, counts at 36), gq_report 2,728 (points at byte 32, words_total at 2,648, then
mode, mode_reg, mode_words, margin_flags, margin_basis_bits, centre_engaged, centre_released, centre_freq,
zero_checks, and zero_check at 2,688); gq_status is an int. The modes grew gq_config (mode, mode_polls) and
gq_report at their ends; gq_point's engaged, net and counts grew every point (so every field of gq_report
after `points` moved) and gq_report gained the fields from margin_basis_bits on at its end; the second-order
loop's LOOP_CFG replaced net (the rate gate's net steps, gq_point 36 bytes, gq_report 2,464) by released and
freq, so gq_point grew by 4 bytes and gq_report's fields after `points` moved again: a caller built against an
earlier header must be rebuilt
(bench/bringup/fwlib.py mirrors the structures, and tests/test_bringup_figures.py checks its sizes and
offsets against the header compiled in C).

## Status codes

| code | name | when |
|---|---|---|
| 0 | GQ_OK | centred and checked clean |
| 1 | GQ_ERR_ARGUMENT | bus, cfg or report null; read, write or wait null (then nothing is touched on the bus; a null report gives the code and writes nothing); a callback that throws |
| 2 | GQ_ERR_BAD_ID | ID & 0xFFFFFF00 is not 0x47510100 (any minor version of major 1 passes); nothing is written |
| 3 | GQ_ERR_BAD_STATUS | a STATUS word the map cannot give: bits 31:8 set; LOCKED without state 2 or state 2 without LOCKED; STUCK_ERR or LOCK_ERR outside states 3 and 0 (the START word after an error still shows its flags: rtl/sequencer.sv clears them on leaving START); state 3 with neither. Checked on every STATUS read, before its flags |
| 4 | GQ_ERR_STUCK_LANE | STUCK_ERR in state 3 while waiting for lock, in a recovery (after the return to 0 or the centre's write), or in the STATUS read after any count (a sweep point, also in the fallback, a count at 0, the centre's, FR's); or the stuck-lane event in IRQ_STATUS after the centre's count; before LOCK_ERR when both are set |
| 5 | GQ_ERR_LOCK_TIMEOUT | LOCK_ERR while waiting for the first lock (step 2) |
| 6 | GQ_ERR_NO_LOCK | no verdict after lock_wait_words words of waiting |
| 7 | GQ_ERR_LOCK_LOST | LOCKED clear at a sweep point after two clean counts (the second made at once when LOCKED was clear after the first), at a clean count at 0 after the return, or at the centre's count; or LOCKED not regained in a recovery (after the return to 0 or the centre's write) within lock_wait_words of polling, or LOCK_ERR there; or no clean count at offset 0 after the return within lock_wait_words (its polls and counts together); or LOCK_ERR in state 3 in the STATUS read after any count (the lock lost and not regained); or an event other than the stuck lane (lost, reached, time-out) in IRQ_STATUS after the centre's count. LOCKED clear at an unclean point is no error |
| 8 | GQ_ERR_NEVER_CLEAN | offset 0 unclean, and the fallback sweep of the whole range found no clean offset |
| 9 | GQ_ERR_EDGE_LOW | the clean run reaches OFFSET_MIN: the outward sweep clean down to OFFSET_MIN, or the fallback's longest run starting there |
| 10 | GQ_ERR_EDGE_HIGH | the clean run reaches OFFSET_MAX: the outward sweep clean up to OFFSET_MAX (the sweep ends there, the low side not swept; so also when every offset is clean), or the fallback's longest run ending there |
| 11 | GQ_ERR_CENTRE_NOT_CLEAN | the final check at the centre not clean |
| 12 | GQ_ERR_OFFSET_RANGE | the clamp's range does not hold 0, lies outside -32..31 or has more than 64 offsets; 0 does not read back 0; a swept offset, the return to 0 or the centre reads back other than written |
| 13 | GQ_ERR_MODE_NOT_IN_EFFECT | MODE's bits 1:0 do not read back the mode written (at the first read: a logic without MODE reads 0 there), or its bits 9:8 (the mode in effect) do not read the mode within mode_polls reads; the sequencer is not restarted and LOOP_CFG not written |
| 14 | GQ_ERR_CONFIG | a setting outside its range (`gq_config` above; the header's GQ_MAX_ limits): nothing is touched on the bus |

In HR a side of the sweep clean to the end of the offset range is no error (GQ_ERR_EDGE_LOW / _HIGH are QR's
only); it is flagged in `margin_flags` (section Data-rate modes).

## The bring-up, register by register

1. Reset: `reset` if given. ID read and checked. The clamp: OFFSET = 0x80 (-128), read OFFSET_MIN;
   OFFSET = 0x7F, read OFFSET_MAX (both as sign-extended 32-bit values); OFFSET = 0 and read back 0; the
   range checked. START_CODE, LOCK_TIMEOUT, STUCK_TIMEOUT written from the configuration; CTRL = LOOP_EN;
   IRQ_STATUS = 0xF (all cleared); the mode (below); CTRL = LOOP_EN | SEQ_START. For the word after that
   write the sequencer is still in its old state (rtl/reg_block.sv makes SEQ_START a one-word pulse that the
   sequencer sees on the next edge), and the START word after it keeps STUCK_ERR and LOCK_ERR
   (rtl/sequencer.sv clears them on the edge that leaves START): a STATUS read in those GQ_START_WORDS (2)
   words shows ERROR, or START with the old flags, after an error, and TRACK with LOCKED after a lock. Step 2
   waits them out.
   The mode: MODE = mode; MODE read at once and then after every poll_words of waiting, at most mode_polls
   reads, until bits 9:8 read the mode (mode_reg the last word read, mode_words the words waited); bits 1:0
   other than the mode is GQ_ERR_MODE_NOT_IN_EFFECT at once, no match in mode_polls reads the same. The logic
   changes the mode in effect once the applied data offset has ramped to 0 (OFFSET = 0 above starts that
   ramp), so the wait is at most the ramp. SEQ_START comes after it: the edge role moves to another rotator
   with the mode, and the sequencer's start reloads the code and the lock detector in the new roles. QR with a
   reset callback writes and reads no MODE: the reset leaves MODE at QR, in effect, so the QR bring-up is the
   one from before the modes access for access (the same words, the same bus time). Without a reset callback
   MODE is written and polled in QR too (a logic left in HR by an earlier call).
2. Lock: STATUS read after poll_words words (never before GQ_START_WORDS, 2, words: with poll_words 1 the
   first read is at 2; so with lock_wait_words 1 the firmware waits 2), then after every poll_words of
   waiting; the last wait is shortened so that the waiting never exceeds lock_wait_words. Each word is
   checked (GQ_ERR_BAD_STATUS), then, in state 3, STUCK_ERR and LOCK_ERR, then LOCKED. LOCKED on the poll at
   exactly lock_wait_words is a lock; no verdict there is GQ_ERR_NO_LOCK, with words_total = lock_words =
   lock_wait_words. A re-run without a reset callback after a stuck lane or a lock time-out (the logic left
   in ERROR) so reads the new start's state, never the old error (before, its read at once after SEQ_START
   took the START word's STUCK_ERR for an error word: GQ_ERR_BAD_STATUS on the logic, GQ_ERR_STUCK_LANE on a
   bus one edge quicker), and after a lock it never takes the old LOCKED for the new one. After lock LOCK_TIME is read
   (lock_time_reg); lock_words is the firmware's own count of words from SEQ_START to the poll that saw
   LOCKED (a multiple of poll_words unless the last wait was shortened). Then LOOP_CFG = HOLDOFF (written
   once, not read back): the loop's tracking mode (the logic's README, The loop, the tracking mode), a
   second-order loop: a frequency path whose rate F (1/1024 code a word, limited to about +-300) takes the
   steady frequency offset, so that the phase path needs no sustained slewing, and a phase path that
   accumulates one early/late decision a word with a hold-off after each step; on a sustained error in one
   direction the mode is released and steps as the specification's loop for a while, then engages again.
   The logic runs it in TRACK only (its state cleared outside), so acquisition and re-acquisition after a
   lock lost keep the specification's loop. The firmware sets it after lock and leaves it on: the frequency
   path takes the steady offset and keeps the phase path's dither small, so it is the mode that carries
   traffic. It is set before the sweep so that the sweep centres the loop as it then tracks; a bring-up that
   never locks leaves it off (its reset value).
3. Sweep, outwards from 0. A point at o: OFFSET = o and read back; wait settle_words;
   CTRL = LOOP_EN | CNT_CLEAR; wait sweep_words; CTRL = LOOP_EN | CNT_FREEZE (the counts hold, so that
   ERR_COUNT and BIT_COUNT belong to the same words); STATUS, CHK_STATUS, ERR_COUNT, BIT_COUNT, LOOP_CFG read
   (LOOP_CFG's ENGAGED into the point's engaged, RELEASED into released, FREQ, bits 31:16 sign-extended,
   into freq: the mode acts from the lock on, so every point counted in TRACK is counted in it, engaged or
   released; a point read after a lock lost reads all three 0, the mode's state cleared). A point
   is clean when CHK_STATUS shows in sync, no lost flag and no sync loss (bits 31:16), ERR_COUNT = 0 and
   BIT_COUNT at least the basis, sweep_words words of the mode's bits (16, 8 or 4 a word: 1,024 with the
   defaults in QR). The whole basis: a checker out of sync at the count's clear that syncs late in the count
   loses no sync and ends in sync, but compares fewer bits (1,008 when a word late), and 0 errors in fewer
   bits is not the margin's stated basis; it was clean before on any BIT_COUNT above 0. On the logic every
   clean point of the model bench's runs counted exactly the basis (1,024 at tt and slow, 512 in HR). The
   STATUS read after every count (a sweep point, a count at 0, the centre's, FR's) is checked for the error
   state, in which the sequencer stays until a SEQ_START, which the bring-up gives once: STUCK_ERR there is
   GQ_ERR_STUCK_LANE, LOCK_ERR (a lock lost and not regained within LOCK_TIMEOUT) GQ_ERR_LOCK_LOST, the
   point's figures read first. The outward sweep met those in its next recovery before; the fallback, which
   has no recovery between its points, counted the rest of the range on a sequencer in ERROR, and a lane
   gone quiet ended as GQ_ERR_NEVER_CLEAN. A point is added to the report before it is measured, so a
   failing point is the report's last. Then LOCKED: clear after a clean count, the point is counted once more at once (CNT_CLEAR,
   sweep_words, the reads again; counts 2, the point's figures the second count's): clean again is
   GQ_ERR_LOCK_LOST, unclean makes it an unclean point; clear at an unclean point is expected
   (the data samplers sit on a crossing, where the loop, whose votes use the data samples too, cannot
   track) and no error. Why the second count: the lock detector drops LOCKED two windows (128 words) after
   the loop stops finding near words, so at the eye's edge a short count can end clean while the loop has
   begun to slip there; with 16 sweep words the bring-up bench at +1000 ppm stopped on such a point (-9,
   clean in 256 bits, LOCKED gone) at seeds 1 to 5, and the second count showed the slip's sync loss
   (docs/failures/fw-rerun-after-error.md).
   - Offset 0 first. Clean: the high side 1, 2, ... up to the first unclean point (edge_high,
     clean_high = edge_high - 1), or past offset_max (GQ_ERR_EDGE_HIGH; clean_low 0, clean_high
     offset_max). Then the return: OFFSET = 0 and read back, and the recovery: wait settle_words, then
     STATUS read at once and after every poll_words as in step 2 (each word checked; STUCK_ERR is
     GQ_ERR_STUCK_LANE, LOCK_ERR or no LOCKED by lock_wait_words of polling GQ_ERR_LOCK_LOST), then offset 0
     counted as a point is (zero_check; zero_checks counts them): LOCKED stays set while the loop slips
     (the logic's README, Lock: the slips' near words keep the lock detector's windows good), so after the
     high side's unclean point LOCKED alone does not show that the loop is back on the eye. An unclean count
     goes back to the polling (at once) and counts again; the polls and the counts share lock_wait_words
     (the count after a lock on the last allowed poll is still taken), and no clean count within it is
     GQ_ERR_LOCK_LOST (as is LOCKED clear at a clean count). Before this count the low side was swept on
     whatever the loop did after the return: a loop slipping with LOCKED set gave the low side's first
     points errors that were the slip's, not the eye's. Then the low
     side -1, -2, ... down to the first unclean point (edge_low, clean_low = edge_low + 1), or past
     offset_min (GQ_ERR_EDGE_LOW; clean_low offset_min, edge_high kept).
   - Offset 0 unclean, the fallback: with the loop at 0 as it was (no return, no recovery), the points
     offset_min .. offset_max in order, 0 left out (the first point stands for it; so no more points than
     the range has offsets, at most 64). The longest run of clean offsets, the first of equal ones from the
     low end (none: GQ_ERR_NEVER_CLEAN); edge_low = clean_low - 1 unless clean_low is offset_min
     (GQ_ERR_EDGE_LOW), edge_high = clean_high + 1 unless clean_high is offset_max (GQ_ERR_EDGE_HIGH).
4. Centre: centre = clean_low + (clean_high - clean_low) / 2; an even run's middle (between two offsets)
   is rounded, in HR with one side open (section Data-rate modes), towards the open side (both open: low);
   where both sides have an edge, towards 0 (of the two middle offsets, the one nearer 0; -0.5 and +0.5
   give 0, -2.5 gives -2, +2.5 gives 2), whichever edge had fewer errors. OFFSET 0 is the loop's own
   centre: the loop that ships, the second-order tracking mode, takes the frequency offset in its
   frequency path and so has no lag, and at OFFSET 0 its data samplers sit half a UI from the crossings
   that its edge samplers track. The rule before (towards the edge that was the less unclean, low when
   alike) was made for the earlier first-order tracking mode, which lagged the data by about a code at
   +-1000 ppm; 1,024 bits at each edge decide nothing at 1e-12, and on the model bench at slow on the code
   of 2bae2a1 (the model, the firmware on the RTL at -1000 ppm) it took the run -6..5 (edge -7: 21 errors
   and 5 sync losses in 768 bits; +6: 30 errors and 5 sync losses in 704 bits) to -1, where the model's
   margin at 1e-12 is 0.2677 UI against 0.3242 UI at 0 (the same bench on the code of c7f252a, build/co/m_slow,
   where this rule centred the same run on 0). An odd run keeps its one middle; margins centre - clean_low and clean_high - centre codes, over the mode's codes a UI (16, 32) in UI. OFFSET = centre and read
   back; the recovery as after the return to 0; IRQ_STATUS = 0xF (the bring-up's own events cleared: the
   lock, and the lock losses and relocks at the sweep's edges); CTRL = LOOP_EN | CNT_CLEAR, wait
   sweep_words, CTRL = LOOP_EN | CNT_FREEZE, STATUS, CHK_STATUS, ERR_COUNT, BIT_COUNT, LOOP_CFG read;
   centre_errors and centre_bits are its counts. LOCKED clear there is GQ_ERR_LOCK_LOST, then not clean
   GQ_ERR_CENTRE_NOT_CLEAN; then IRQ_STATUS read: an event in the centre's count (a lock that slipped and
   came back with LOCKED set at the count's end, a stuck lane) is GQ_ERR_STUCK_LANE for the stuck lane,
   else GQ_ERR_LOCK_LOST, the events left in IRQ_STATUS. On GQ_OK, CTRL = GQ_CTRL_MISSION (0x0D); on a
   failure CTRL = LOOP_EN. FR's one check at 0 is the same count, with the same clear, read and CTRL.
5. A failure in step 3 sets OFFSET = 0 (its reset value, inside every range) and CTRL = LOOP_EN; centre
   then reads 0. A failure in step 4 (read-back, recovery or check) leaves OFFSET at the centre.

## The exit state

What the lane is left in (the logic's README, Register map; rtl/reg_block.sv's CTRL bits). Mission mode is
the lane carrying traffic with the bring-up's instruments stopped: CTRL = LOOP_EN | STATS_OFF | CHK_OFF,
the value under which the logic's power is stated ("The logic through the stock OpenROAD flow", section
Power: the activity case sets it after the counts' clear).

| | GQ_OK | an error after the ID check |
|---|---|---|
| CTRL | GQ_CTRL_MISSION = 0x0000000D: LOOP_EN (the loop steps), CNT_FREEZE 0, STATS_OFF (VOTES, STEPS, WORD_COUNT hold, their clocks stopped), CHK_OFF (the PRBS7 checker out of sync and stopped, its counts held) | 0x00000001, LOOP_EN: the checker and the counts running, for diagnosis |
| IRQ_STATUS, irq | 0 and low: cleared after the centre's recovery, none in its count | the events since the last clear (step 1's, or the centre's), irq with them (IRQ_ENABLE allowing) |
| IRQ_ENABLE | not written (reset 0xF): a later event, a lock lost in traffic, raises irq | not written |
| OFFSET | the centre (FR: 0) | 0 (a failure in the sweep or before it) or the centre (step 4) |
| LOOP_CFG | HOLDOFF (the tracking mode) | HOLDOFF once locked, else 0 |

CHK_OFF stops the checker alone: it is the bring-up's instrument, not the data path, and the data the lane
carries does not depend on it. The checker's counts may take a last word after the centre's count (its
pipeline), so the report, not the registers, holds the bring-up's figures. A host that wants the checker or
the loop counts again writes CTRL without the bit (the checker then hunts afresh, a word or two). GQ_ERR_BAD_ID
writes nothing; GQ_ERR_ARGUMENT and GQ_ERR_CONFIG touch no register. Before, GQ_OK left CTRL = LOOP_EN (the
checker and the counts running) and IRQ_STATUS holding the bring-up's own lock and lock-lost events, with irq
asserted.

On the logic (bench/bringup on 2026-12-22, seed 1, both ppm; build/co/fwexit_tt on tests/cases/model_params_tt.json
and build/co/fwexit_slow on the slow parameters of the clean-clone CI run of d3cb5f4): every GQ_OK read back
CTRL 0x0D, IRQ_STATUS 0 and STATUS 0x46 (TRACK, LOCKED, LOCK_DET; no CHK_SYNC, the checker off; no IRQ),
where the firmware before read CTRL 0x01, IRQ_STATUS 0x1 (its own lock) and STATUS 0xE6 (irq high;
build/co/fwexit_base_tt, the bench now failing it). The sweeps, centres and margins were the same as the
firmware's before (tt: centre -1, 5 / 5 codes at +1000 ppm, 0, 5 / 6 at -1000 ppm; slow: centre 0, 6 / 6 at
both, as the CI run's), every clean point at exactly its 1,024 bits; lock_time_us grew by 0.032 us (4 words:
the IRQ_STATUS clear and read), 15.798 to 15.83 and 16.758 to 16.79 at tt, 17.718 to 17.75 at slow.

Words: every wait is counted in words_total (mode_words, the mode's wait, among them; 0 in QR after a reset;
a word is 8 ns, 125 MHz, in every mode). With n_points sweep points, S = settle_words, W = sweep_words,
r0 and rc the recovery's polling after the return to 0 and at the centre (0 when LOCKED is there after
the settle, else a multiple of poll_words, the last poll shortened as in step 2, at most lock_wait_words),
and z = zero_checks (1 when the first count at 0 after the return is clean), a good bring-up waits

    mode_words + lock_words + (n_points + 1) x (S + W) + S + r0 + z x W + rc   (the outward sweep)
    mode_words + lock_words + (n_points + 1) x (S + W) + rc                    (the fallback: no return to 0)
    mode_words + lock_words + S + W                                            (FR: no sweep)

With the defaults (settle 40, sweep 64, poll 8), a lock at 100 words (lock_words 104) and an eye clean over
-7..+7 (edges -8 and +8, about the logic's crossings): points 0..+8 and -1..-8, n_points 17, so
104 + 18 x 104 + 40 + 64 = 2,080 words (16.6 us) when LOCKED holds at the returns and 0 counts clean at
once; each return that has to wait for LOCKED adds its polls, each unclean count at 0 another 64 words. The
sweep of the whole range -24..+13 took 104 + 39 x 104 = 4,160 words.

Which report fields hold: status always; id from step 1 on; offset_min/offset_max once read (also when the
range is refused); last_status, lock_words from step 2 (last_status then the last STATUS read, a point's or
a recovery's); lock_time_reg after lock; n_points and points as far as the sweep went; clean_high and
edge_high once the high side ended, clean_low and edge_low once the low side did (in the fallback both when
a clean run exists); for GQ_ERR_EDGE_HIGH of the outward sweep clean_low is 0 (the run as far as swept)
and edge_low, edge_high 0, for GQ_ERR_EDGE_LOW edge_low 0; centre and margins once the centre is chosen;
centre_errors/centre_bits/centre_engaged/centre_released/centre_freq when the centre was counted; zero_checks and zero_check
once the return to 0 counted; margin_basis_bits always (from the configuration; 0 in FR). Fields not
reached are 0. A point has no field for
LOCKED: that the lock went at an unclean point shows in the sweep's ending there, in that point's engaged,
released and freq reading 0 when the sequencer was still out of TRACK at its read (the mode's state
cleared), and, when the recovery had to poll, in words_total.

Why outwards (design failure note "Bring-up: LOCKED lost in the firmware's offset sweep, past the
crossings"): the loop's votes use the data samples too, so with the data samplers on or past the eye's
crossings (about -8 and +8 codes) the loop cannot track, and LOCKED drops there by chance. The sweep of the
whole range OFFSET_MIN..OFFSET_MAX drove the samplers across both crossings and far past them, and a LOCKED
dropped there ended the bring-up with GQ_ERR_LOCK_LOST. Swept outwards, the samplers reach one offset past
each edge and no further; a lock dropped there is expected, and the loop is given back its eye (OFFSET 0,
then the centre) and time to regain LOCKED before anything more is counted. The edges are the same offsets
as the whole sweep's, for an eye holding 0. The fallback (0 unclean) keeps the whole sweep for a lane whose
eye lies away from 0.

Settling: returned to the eye, the loop needs up to half a slew period (32 words) and two clean checker
words to settle (the logic bench's offset case needed 64 words after a jump: design failure note "Logic
bench: the offset case's return to 0 on a wide offset range"), so the default settle_words is 40 (32 words
of slew, two for the checker, six to spare); after a return the recovery then waits for LOCKED itself.

## What a margin is

A margin here is the number of offsets between the centre and the last offset each side that counted 0
errors in one point's bits: margin_basis_bits, sweep_words words of the mode's bits, 1,024 with the defaults
in QR (512 in HR, and none measured in FR). It is a bound, not an estimate of the rate: 0 errors in n bits
puts the error rate at that offset below -ln(0.05) / n at 95 % confidence (the rule of three, about 3 / n),
so below about 3e-3 for 1,024 bits (-ln(0.05) / 1024 = 2.93e-3; 5.85e-3 for HR's 512 bits), nowhere near the
specification's 1e-12: the firmware's margin is wider than the eye at 1e-12. Every offset inside it counted
its whole basis (step 3). The report's text says so in its `margin_basis` line, bench/bringup/bringup.py
prints the label under each fw_margin_ui figure (`# fw_margin_ui: margin_basis 0 errors in 1024 bits a point
(an error rate below 2.93e-03 at 95 % confidence, not 1e-12)`) and bench/model.tcl beside fw_margin_ui in its
margins comment; the margin at 1e-12 is the model's statistical eye (margin_ui there, model/README.md).

## Data-rate modes

The logic's MODE register (0x50: bits 1:0 R/W, reset 0, a write of 3 ignored; bits 9:8 R, the mode in effect)
gives the samplers' roles (the logic's README and model/modes.py): QR, 2 Gb/s: 16 bits a word, OFFSET on ROT1
and ROT3, 16 codes a UI; HR, 1 Gb/s: 8 bits a word, OFFSET on ROT3 alone, 32 codes a UI; FR, 500 Mb/s: 4 bits a
word, both roles ROT3's two outputs, so OFFSET moves no sampling point, 64 codes a UI. BIT_COUNT counts 16, 8
or 4 checked bits a word. A word is 8 ns in every mode, and every setting in words (settle, sweep, polls) keeps
its meaning; sweep_words then counts 1,024, 512 or 256 bits.

- QR: as before the modes (EDGE_LOW / EDGE_HIGH where a side is clean to the range's end).
- HR: the same outward sweep and centre, margins over 32 codes. The offset range (-24..+13 on the logic) is
  narrower than the eye on the high side (a UI is 32 codes, half of it 16 past offset 0), so a side may stay
  clean to the range's end. The rule for a one-sided sweep: such a side is known clean "at least" as far as
  the range, never an edge found: its edge field stays 0, `margin_flags` has GQ_MARGIN_HIGH_AT_LEAST (or
  _LOW_), and its margin in codes is that bound (centre to OFFSET_MAX). The centre is the middle of the known
  clean run (every offset in it was seen clean; the eye reaches at least as far on the open side, so the true
  middle is at or beyond the known one on that side), an even run's middle rounded towards the open side (both
  open: low). The margin of the open side is a lower bound; the other side's is measured. The fallback (0
  unclean) follows the same rule for a run that reaches an end.
- FR: after lock and LOOP_CFG.HOLDOFF, no sweep and no OFFSET write (OFFSET stays 0, where the probe left it):
  settle_words, then one count at offset 0 as the centre's check (centre_errors, centre_bits; LOCKED gone is
  GQ_ERR_LOCK_LOST, errors GQ_ERR_CENTRE_NOT_CLEAN). The margins are not measured: `margin_flags` is
  GQ_MARGIN_NOT_MEASURED, the margin fields are 0 and the text prints `not_measured` for them, not a zero.

## Build and test

```
make fw                        # build/fw/libgiquart_fw.so and .a (g++ -std=c++17 -O2 -Wall -Wextra -Werror -fPIC)
make -s fw FW_OUT=/some/dir    # a copy in another folder
make fw-test                   # builds FW_OUT/test_fw, runs it, log in FW_OUT/test_fw.log
```

`fw-test` fails unless the runner exits 0 and its last line reads `fw tests: N passed, 0 failed` with N > 0.
Each test runs in its own child process: a crash fails that test (`FAIL name: crashed (signal 11)`) and the
rest still run.

The fake (tests/reg_fake.h) models what the firmware sees: ID; CTRL with the SEQ_START and CNT_CLEAR pulses,
CNT_FREEZE, STATS_OFF and CHK_OFF (the checker out of sync, its counts held), read back as written;
IRQ_ENABLE (reset 0xF) and the irq output (STATUS bit 7), registered from IRQ_STATUS & IRQ_ENABLE as
rtl/reg_block.sv does (a W1C write clears it on the next word); a sequencer that starts as the logic's does (its comment names the lines of rtl/reg_block.sv
and rtl/sequencer.sv it follows: after the SEQ_START write one word in the old state, one word in START with
STUCK_ERR and LOCK_ERR kept, then ACQUIRE with them cleared and the time-outs and LOCK_TIME counted from
there), locks lock_after words after SEQ_START (LOCK_TIME reading lock_after - 2) and raises STUCK_ERR or
LOCK_ERR on the word 2 + STUCK_TIMEOUT or 2 + LOCK_TIMEOUT; LOOP_CFG's fields as the register map gives
them, from the fake's loop state in two knobs (loop_released, loop_freq; the fake has no loop): ENGAGED =
HOLDOFF && TRACK && !loop_released, RELEASED = HOLDOFF && TRACK && loop_released, FREQ = loop_freq (bits
31:16, two's complement) while HOLDOFF && TRACK, else 0, at the moment of the read; after a lock lost it is
back in acquire (its timer restarted, LOCK_ERR after LOCK_TIMEOUT words, as the logic's sequencer) and locks
again after relock_words words in a row at clean offsets; OFFSET with the clamp and sign-extended read;
LOCK_TIME; IRQ_STATUS (W1C); CHK_STATUS, ERR_COUNT and BIT_COUNT from an eye set offset by offset (clean,
errors, a sync loss, no sync, no bits, a late sync: out of sync from the OFFSET write until late_sync_words
words into a count, then clean, so BIT_COUNT below the basis with 0 errors and no loss; 16 bits a counted
word). Its faults: stuck lane, lock time-out, never
locking, bad ID, STATUS with bits above 7, LOCKED outside track, track without LOCKED, a flag outside the
error state, the error state without a flag (each from a chosen STATUS read on); LOCKED lost at every
unclean offset (the crossings), at a chosen offset (not regained there), for good from a chosen OFFSET
write on (at the write or at the next CNT_CLEAR); never regained after a loss, or STUCK_ERR after it; an
eye closed or open to either end, or away from 0; an offset, or the Nth OFFSET write, that reads back wrong;
a clamp that does not hold 0 or lies outside -32..31; an OFFSET read without sign extension; errors from a
chosen OFFSET write on (a dirty centre), or for a number of words from it with LOCKED kept (a loop slipping
after the return to 0); a lane gone quiet from a chosen OFFSET write on (no sync anywhere, LOCKED gone after
128 quiet words, STUCK_ERR after STUCK_TIMEOUT, in TRACK or ACQUIRE as rtl/sequencer.sv); a lock lost at a
chosen CNT_CLEAR and regained relock_words clean words later; events set in IRQ_STATUS at a chosen
CNT_CLEAR; a throwing callback.

The modes' tests (6 more, 52 in all): QR with a reset touches no MODE (no write, no read, 1,976 words, the
same as without the modes, no mode line in the text); HR's MODE write and its poll (first read QR, in effect at the poll 8 words
later, SEQ_START after it in HR, lock counted from there; margins over 32 codes, 8 bits a word, 8 + 104 +
24 x 104 + 208 words; and a change 20 words late seen at the poll at 24); QR without a reset callback on a
logic left in HR at offset -3 (written, in effect at 8) and on one already in QR (one write, one read, no
wait); a mode that never takes effect (16 reads over 120 words, or 3 reads with mode_polls 3; no SEQ_START,
no LOOP_CFG) and a logic with no MODE register (at the first read, no word waited); FR's skipped sweep (no
OFFSET write after the probe, one count of 256 bits after the settle, 216 words, the flag and `not_measured`;
an unclean lane GQ_ERR_CENTRE_NOT_CLEAN; LOCKED gone at the count GQ_ERR_LOCK_LOST); HR's one-sided sweep
(-10..20: 0..13 clean, edge_high 0, the flag, centre 2 rounded towards the open side, 12 / at least 11 codes;
the same eye in QR GQ_ERR_EDGE_HIGH; an even known run; the low side open; both open; the fallback reaching
OFFSET_MAX). The fake's MODE: bits 9:8 take bits 1:0 on the first word the applied offset (ramping a code a
word, towards 0 while a change waits) is 0, plus mode_extra_words; a change in effect drops a lock and holds
it off until SEQ_START; BIT_COUNT by the mode in effect; in FR the eye at offset 0 whatever OFFSET holds.
Shown to bite (copies built with FW_SRC): no poll of bits 9:8 (5 tests failed), no rounding towards the open
side (1), margins over 16 codes in HR (2), FR's sweep not skipped (1).

The tests (46, from before the modes; status_names now also names code 13 and takes 14 as "unknown", the
defaults and the out-of-range settings include mode and mode_polls): good bring-ups on two asymmetric eyes holding 0 (-9..4: edges -10/5, centre -2 (its middle -2.5
rounded towards 0; -3 with the rule before), margins 7/6 codes, 0.4375 / 0.375 UI, 1,976 words with LOCKED held and 2,024 with LOCKED dropped at both edges and
regained 60 clean words later; -2..10 with non-default settings and LOCKED dropped at the edges: centre 4,
6/6) with every report field, the points in sweep order with their words_at_start, the register writes,
the OFFSET write order (the return to 0 between the sides) and words_total checked exactly; the sweep order
on its own (0, 1 .. 7, -1 .. -4 for the eye -3..6); the fallback on an eye away from 0 (3..12: 0, then
-24..13 without 0; centre 7, 4/5; no return to 0); the shortest even runs (0..1 and -1..0: centre 0 both,
short_runs_and_single_offsets, which was even_run_rounds_low with -1..0 at -1 and -4..5, -5..4) and single
clean offsets (0, and 5 in the fallback); the fallback's tie taking the low run -20..-15 (centre -17, its middle -17.5 rounded towards 0; -18
before), with LOCKED dropped at every unclean offset, and a longer high run winning; sync loss, no sync and no bits each making an
offset unclean (the low side ending there); no reset callback; a minor version accepted; a lock on the last
allowed poll, in step 2 and in a recovery; the settings' bounds accepted; every error code by its own
fault, its name first in the text, among them BAD_STATUS on a recovery's read, STUCK_LANE in the recovery
after the return to 0 (at 200 words of it), LOCK_LOST at a clean offset (outward and in the fallback),
not regained after the return (the firmware's limit, 240 words of recovery; the sequencer's LOCK_ERR, 200),
not regained at the centre and lost at the centre's count, NEVER_CLEAN by the fallback, EDGE_LOW and
EDGE_HIGH both outward and in the fallback, OFFSET_RANGE at a sweep point, at the return to 0 and at the
centre; the time-outs counted in waited words (stuck lane at 304, lock time-out at 1,008, no lock at
exactly 1,000 and 1,003); null callbacks and each setting out of range with no bus access; gq_status_name
for every code and "unknown"; gq_report_text's snprintf behaviour and `name = value` lines; the accessors
and the defaults; LOOP_CFG = HOLDOFF written once, in track, at the lock's poll before the first sweep point
(in every good bring-up), cleared by the reset and left off by a bring-up that never locks (lock time-out,
stuck lane); an even run's middle rounded towards 0 whichever edge was the cleaner (the centring rule's
tests, below; before them, rounded to the edge with fewer errors in both orders); an odd run's middle kept.

Each check of the product was shown to bite by changing the library by hand (a copy built with
`make fw-test FW_SRC=copy FW_OUT=dir`): rounding up, `>=` in the fallback's run choice, swapped margins, an
unshortened last poll, clean_high or edge_low off by one, a fallback edge off by one, no bits check, no
LOCKED check at clean points, LOCKED required at unclean points too, no LOCKED check at the centre's count,
no recovery after the return to 0 or at the centre, a recovery without its settle, LOCK_ERR in a recovery
reported as LOCK_TIMEOUT, stuck lane reported as LOCK_ERR's code, no EDGE_HIGH, either side one short, the
fallback measuring 0 again, NEVER_CLEAN reported as EDGE_LOW, no read-back of the return to 0, no ID mask,
an uncounted word, no count freeze, no LOCK_TIME read, no OFFSET restore on failure, a dirty centre
accepted, start_code 64 accepted, the error state without a flag accepted, no null-bus check (a crash,
caught): each failed at least one test. Not caught, and equal in effect: dropping the lost flag while
keeping the sync-loss count (the logic sets both together); the fallback's EDGE_LOW checked after
EDGE_HIGH (with 0 unclean no run reaches both ends).

The tests of the start, the return, the second count and the tracking mode (5 more, 57 in all): fake_start_follows_the_rtl
(the fake word by word after a stuck lane, a lock time-out and a lock: ERROR, START with the flag, ACQUIRE;
STUCK_ERR on the word 2 + 512); rerun_without_reset_after_an_error (a bring-up with bus.reset null after a
stuck lane, after a lock time-out and after a good bring-up: GQ_OK, the first STATUS read 8 words after
SEQ_START, lock_words 104, LOCK_TIME 98, 1,976 words; with poll_words 1 the first read at 2 words);
zero_counted_clean_before_the_low_side (offset 0 unclean for 100 words after the return with LOCKED set:
two counts at 0, then the low side as on a clean lane, centre -2 (-3 before the centring rule's change), 2,040 words; unclean for good: 4 counts
in lock_wait_words 200, GQ_ERR_LOCK_LOST, no low side, OFFSET back to 0; one dirty word into the first
count: counted again); points_record_the_tracking_mode (as rewritten for the second-order loop's fields,
below);
lock_gone_after_a_clean_count_counts_again (LOCKED gone at -5 after a clean count, the second count dirty:
-5 the low edge, counts 2, centre 0, GQ_OK; the same in the fallback at 6 of 3..12: run 7..12; err_lock_lost
and err_lock_lost_at_clean_in_fallback are the second count clean again, GQ_ERR_LOCK_LOST, 64 words more).
Shown to bite (copies built with FW_SRC): the first STATUS read at once after SEQ_START (6 tests failed,
rerun_without_reset_after_an_error among them), no count at 0 after the return (21), no LOOP_CFG read (4),
the first read after poll_words 1 without the two start words (1), no second count after LOCKED went (3). With the fake as the logic and the count
at 0, the earlier tests' words changed by the count's 64 words (1,912 to 1,976 and so on), their first
STATUS read moved from 0 to 8 words (the BAD_STATUS tests' read numbers and words: 0 to 8, 8 to 16, 16 to 24
words; the sweep's and the recovery's faulty read is now the 15th and the 20th) and LOCK_TIME reads
lock_after - 2; no test was dropped or loosened.

The second-order loop's LOOP_CFG (NET and the rate gate gone; RELEASED and FREQ new): every point, the count
at 0 and the centre record engaged, released and freq. points_record_the_tracking_mode: the fake's loop_freq
137 and -211 (engaged) and 300 and -300 (released) read back at all 16 points of the eye -9..4, at the count
at 0 and at the centre, ENGAGED and RELEASED never both 1, and the text's lines (`engaged 1, released 0, freq
137, counts 1`, `centre_released = 1`, `centre_freq = -300` and so on); LOCKED dropped at both edges with
loop_freq -95: the edges +5 and -10 read 0, 0, 0 (out of TRACK), +4, the count at 0 after the return and the
centre engaged with -95. fake_loop_cfg_fields (new, 58 in all): the fake's word on the bus: 0 after the
reset, HOLDOFF alone out of TRACK (a write of 0xFFFFFFFF keeps bit 0 only) and in TRACK with HOLDOFF 0,
0xFF2D0101 in TRACK with -211, 0x01060101 with 262, 0x01060201 released, HOLDOFF alone again once the lock
went. fr_skips_the_sweep records FR's check at 0 (released, -67). The good bring-ups (check_good) now check
engaged 1, released 0, freq 0 at every point read in TRACK (the mode acts from the lock on; the rate gate's
256 words no longer hold it off) and 0 at the edges where LOCKED was dropped; report_text_snprintf counts 26
report lines (centre_released and centre_freq in place of centre_net). Shown to bite (copies built with
FW_SRC, build/co/bite): FREQ not sign-extended (1 test failed: points_record_the_tracking_mode), RELEASED read
from bit 8 (4), FR's centre_freq not recorded (1, fr_skips_the_sweep).

The centring rule's tests (an even run's middle rounded towards 0 where both sides have an edge; 59 in
all): even_run_rounds_towards_zero (in place of even_run_rounds_to_the_cleaner_edge): the runs -6..5,
-5..6, -8..3 and -3..8 (middles -0.5, +0.5, -2.5, +2.5) give centres 0, 0, -2 and 2 with margins 6 / 5,
5 / 6, 6 / 5 and 5 / 6 codes, each with the edges alike, the high edge nearly clean (1 error a word), the
low edge nearly clean, and a sync loss alone at the high edge: the same centre in every order;
odd_run_takes_its_middle (new): -6..6 centre 0 with either edge the cleaner, -7..3 centre -2 (5 / 5), not
moved towards 0; short_runs_and_single_offsets (was even_run_rounds_low): 0..1 and -1..0 both centre 0.
The tests whose figures follow the rule: the eye -9..4 of the good bring-ups and of the error tests that
reach the centre (centre -2, margins 7 / 6, where it was -3 and 6 / 7), HR's -12..9 (centre -1, 11 / 10,
was -2 and 10 / 11), the fallback's tie -20..-15 (-17, 3 / 2, was -18 and 2 / 3), and clean_needs_sync_and_bits
(-1..4: centre 1 whatever made the low edge unclean; before 1 for the sync loss and 2 for no sync or no
bits). Shown to bite (copies built with FW_SRC, build/co/bite_centre): no rounding where both sides have an
edge, that is always low (14 tests failed), always up (7), away from 0 (19), `<= 0` for `< 0` (2:
short_runs_and_single_offsets and even_run_rounds_towards_zero), and the rule before, towards the less
unclean edge (15).

The exit state, the whole basis, the error state at a count and the settings' limits (5 more, 64 in all;
err_argument_config is now err_config, status_names names code 14 and takes 15 as "unknown"):
exit_state_mission_mode (eye -9..4, LOCKED dropped at both edges: GQ_OK with CTRL 0x0D as the last CTRL
write, IRQ_STATUS 0, irq low, though the bring-up's own events held irq high for 1,860 words, from word 101
after the lock to the clear at 1,960; IRQ_ENABLE 0xF untouched; afterwards CTRL reads 0x0D, STATUS LOCKED
without IRQ, the checker out of sync and BIT_COUNT held over 10 words; HR and FR the same; an error, LOCKED
lost at the clean -5, leaves CTRL = LOOP_EN, IRQ_STATUS 0x9 and irq high); exit_event_in_centre_count (the
lock lost at the centre's clear, the 18th, and back 24 words later: GQ_ERR_LOCK_LOST with the count clean,
1,976 words, IRQ_STATUS 0x9 kept, CTRL = LOOP_EN, OFFSET -2; events set at that clear: 0x2 and 0xA
GQ_ERR_STUCK_LANE, 0x8, 0x1, 0x4 GQ_ERR_LOCK_LOST; at the 17th clear, the count at 0's, and at the 1st,
GQ_OK with IRQ_STATUS 0; FR's one count the same); late_sync_point_not_clean (+3 of the eye -9..4 a word
late: 1,008 bits, 0 errors, no loss, not clean, edge_high 3, centre -3, 6 / 5; 63 words late: 16 bits; 0
words late: 1,024 bits, clean, the plain eye's sweep; HR +5 of -12..9: 504 of 512 bits, run -12..4, centre
-4; FR: 252 of 256 bits, GQ_ERR_CENTRE_NOT_CLEAN), and clean_needs_sync_and_bits with the late sync as its
fourth kind (1,008 bits at -2); fallback_reads_the_error_state (the lane quiet from 0's write: the fallback,
GQ_ERR_STUCK_LANE at its fourth point, -21, 5 points, 624 words, STATUS 0x0B, IRQ_STATUS 0xB, OFFSET 0,
CTRL = LOOP_EN, where it ended GQ_ERR_NEVER_CLEAN after 38 points; a lock lost at 0 and never regained
with LOCK_TIMEOUT 300: GQ_ERR_LOCK_LOST at the third point, -23, 416 words, STATUS 0x13, IRQ_STATUS 0xD,
where it went on to the clean offset 3, 28 points); largest_settings (every setting at its limit on a range
-2..2, eye -1..1: GQ_OK, lock at the first poll, 65,535 words, 124,846,079 words in all, exact in
words_total and the fake's sum, 2^28 bits a clean point and 3 x 2^24 errors at an unclean one, the basis's
bound 1.12e-08 in the text, CTRL 0x0D; on a 64-bit ledger bus the mode never in effect, 4,095 waits of
65,535 = 268,365,825 words in mode_words and words_total, and no lock, 2^24 words in 257 waits, the last of
256); err_config (each setting at 0, one past its limit and 0xFFFFFFFF: GQ_ERR_CONFIG, no bus access; the
limits' values). The good bring-ups (check_good), fr_skips_the_sweep and the HR tests now check CTRL 0x0D
and IRQ_STATUS 0 at the end, and the margin_basis lines read the bound (2.93e-03 for 1,024 bits, 5.85e-03
for 512). Shown to bite (copies built with FW_SRC, build/co/bite): CTRL = LOOP_EN at the end (7 tests
failed), no IRQ_STATUS clear before the centre's count (31: the lock's own event then fails every good
bring-up), no IRQ_STATUS read after it (1: exit_event_in_centre_count), BIT_COUNT > 0 for the basis, the
rule before (2: clean_needs_sync_and_bits, late_sync_point_not_clean), BIT_COUNT > basis (45), no error
state at a count, the fallback before (1: fallback_reads_the_error_state), no upper limit on poll_words (1:
err_config), the basis of 16 bits a word in every mode (6), every event GQ_ERR_LOCK_LOST (1), the text's
bound as 1 / bits (3). Not caught, and equal in effect: LOCK_ERR judged before STUCK_ERR at a count (the
sequencer never sets both).

Last run: `make fw-test` on 2026-12-22 with the exit state, the whole basis, the error state at a count
and the settings' limits: `fw tests: 64 passed, 0 failed`. Before that on 2026-12-21 with the centring rule towards 0: `fw tests: 59 passed, 0 failed`
(the runner built with -fsanitize=address,undefined the same, build/co/fw_asan). Before that on 2026-12-21
with the second-order loop's LOOP_CFG: `fw tests: 58 passed, 0
failed` (the runner built with -fsanitize=address,undefined the same; the library with -fno-exceptions and
the header as C99 -pedantic without a warning). Before that on 2026-12-21: `fw tests: 57 passed, 0 failed`. Before that, on 2026-12-20 with the modes: `fw tests: 52 passed, 0 failed`; the runner built
with -fsanitize=address,undefined the same, the library with -fno-exceptions and the header as C99
(-pedantic) without a warning.

## In the project

`fw/` is the bring-up firmware: a C++17 library with C linkage built by g++ from the Makefile, with one header,
`fw/include/giquart_fw.h`. It reaches the logic only through the caller's register accessors (read, write, wait
a number of words, and optionally reset: rst_n's pulse, returning once the bus can be used). `gq_bringup`
resets, waits for the sequencer's lock (with the firmware's own time-out), sets the loop's tracking mode
(LOOP_CFG.HOLDOFF) once locked, sweeps the data offset outwards from the tracked centre with the PRBS7 checker
(64 words, 1,024 bits, an offset, after 40 words to settle, which hold the offset's one-code ramp) to the first
unclean offset each side, centres the offset (an even clean run's middle rounded towards 0, the loop's own
centre, where both sides have an edge), checks it once more and reports the margin each side in codes and UI;
each failure has its own status code, named in the report ("Status codes", above). `make fw-test` runs its C++
test runner on a register fake (64 tests: known edges, centres and margins, the centring rule with either edge
the cleaner, the LOOP_CFG write and its ENGAGED, RELEASED and FREQ fields, every error code by its own fault,
time-outs counted in waited words, a re-run after a stuck lane); it closes with `fw tests: 64 passed, 0 failed`
(on this tree, 2026-12-22; "Last run", above).

The bench that runs it on the logic and the model: [the bring-up bench](../bench/bringup/README.md), "In the
project".
