// reg_fake.h: a register fake of giquart_logic behind the gq_bus callbacks, for the firmware's tests.
//
// It models the register map (the logic's README, section Register map) as far as the firmware sees it:
// ID; CTRL with LOOP_EN, CNT_FREEZE, STATS_OFF, CHK_OFF (the checker out of sync, its counts held) and the
// SEQ_START / CNT_CLEAR pulses; STATUS from a sequencer that starts
// as rtl/sequencer.sv and rtl/reg_block.sv do (below, "The start"), locks when lock_after words have been
// waited since SEQ_START and raises STUCK_ERR / LOCK_ERR after the STUCK_TIMEOUT / LOCK_TIMEOUT words written
// to it, counted from the edge that leaves START;
// OFFSET with the clamp to omin..omax (bits 7:0 as -128..127, read sign-extended); LOCK_TIME; IRQ_STATUS
// (W1C; lock 0, stuck lane 1, lock time-out 2, lock lost 3), IRQ_ENABLE (R/W, reset 0xF) and the irq output,
// STATUS bit 7, as rtl/reg_block.sv registers it: each word takes the OR of IRQ_STATUS & IRQ_ENABLE as it
// stood before that word's events (so a W1C write clears irq on the next word); CHK_STATUS, ERR_COUNT and
// BIT_COUNT from an eye given offset by offset (16 bits a counted word).
// After a lock lost (at an unclean offset, at a chosen offset, or forced), the sequencer is back in acquire
// (the timer restarted, LOCK_ERR after LOCK_TIMEOUT words) and locks again after relock_words words in a
// row at clean offsets.
// MODE (0x50): bits 1:0 R/W (a write of 3 ignored), bits 9:8 the mode in effect, which takes the mode asked
// for on the first word where the applied offset (ramping one code a word towards OFFSET's, and towards 0
// while a change waits) is 0, mode_extra_words after that; a change in effect makes the sequencer lose the
// edge (no lock, a lock lost) until the next SEQ_START. BIT_COUNT counts 16, 8 or 4 bits a word by the mode
// in effect; in FR the checker sees the eye at offset 0 whatever OFFSET holds (OFFSET moves no sampler).
// LOOP_CFG: HOLDOFF (R/W, 0 at reset), and the tracking mode's read-only fields as the logic's register map
// gives them, from the fake's loop state in two knobs (the fake has no loop): ENGAGED (bit 8) = HOLDOFF &&
// TRACK && !loop_released, RELEASED (bit 9) = HOLDOFF && TRACK && loop_released, FREQ (bits 31:16, two's
// complement) = loop_freq while HOLDOFF && TRACK, else 0 (the second-order loop's state clears there), all
// at the moment of the read.
// Time passes only through wait(). Knobs select the faults.
//
// The start (a word is one rising edge of clk125, the edge after the words waited so far; a write lands on
// the edge before the next word):
//   rtl/reg_block.sv: `seq_start <= we_ctrl && wdata[8]` -- the SEQ_START write sets the one-word pulse on the
//     write's own edge, so for the first word after the write the sequencer is still in its old state
//     (ERROR with its flags after an error, TRACK with LOCKED after a lock): a read then shows it;
//   rtl/sequencer.sv: `if (start) state <= S_START;` -- on the next edge (the fake's first word) the state is
//     START and nothing else changes: STUCK_ERR and LOCK_ERR keep their values through the START word (a read
//     after one word shows state 0 with the old flags);
//   rtl/sequencer.sv, case S_START: `state <= S_ACQ; stuck_err <= 1'b0; lock_err <= 1'b0;` -- the edge after
//     (the second word) enters ACQUIRE and clears the flags; the same edge loads lock_left with LOCK_TIMEOUT,
//     quiet_left with STUCK_TIMEOUT and clears the word timer (lock_time's count);
//   so from the third word on ACQUIRE counts: STUCK_ERR comes on the word 2 + STUCK_TIMEOUT (quiet_left
//     reaching 1), LOCK_ERR on 2 + LOCK_TIMEOUT (lock_left reaching 1), and LOCK_TIME (timer_next at the lock)
//     is the words since SEQ_START less 2. After a reset the state is START (rst_n), with no pulse.
#ifndef GIQUART_REG_FAKE_H
#define GIQUART_REG_FAKE_H

#include <stdint.h>

#include "giquart_fw.h"

class RegFake {
public:
    // What the checker sees at an offset.
    enum Point : uint8_t {
        CLEAN,      // in sync, 16 bits a word, no error
        ERRORS,     // in sync, 16 bits a word, errors_per_word errors a word
        SYNC_LOST,  // one sync loss (lost flag, count 1), back in sync, 16 bits a word, no error
        NO_SYNC,    // never in sync: no bit compared
    NO_BITS,    // in sync, but no bit counted (a count that does not run)
        LATE_SYNC,  // out of sync from the OFFSET write until late_sync_words words after a CNT_CLEAR, then
                    // in sync and clean: BIT_COUNT (sweep_words - late_sync_words) x 16, 0 errors, no loss
                    // (a checker out of sync at the clear that syncs late in the count loses no sync)
    };
    static constexpr int kLow = -32, kHigh = 31;  // the offsets a Point can be given for

    // ---- knobs (set before the bring-up) ----
    uint32_t id = GQ_ID_VALUE;
    int32_t omin = -24, omax = 13;      // the clamp
    bool sign_extend = true;            // false: OFFSET reads back bits 7:0 only (a broken read path)
    uint32_t lock_after = 100;          // words from SEQ_START to LOCKED
    bool stuck_lane = false;            // STUCK_ERR after STUCK_TIMEOUT words
    bool lock_timeout_fault = false;    // no lock; LOCK_ERR after LOCK_TIMEOUT words
    bool never_lock = false;            // no lock and no flag
    uint32_t status_or = 0;             // bits ORed into STATUS words (from read status_fault_from on)
    bool locked_outside_track = false;  // LOCKED shown outside track (from read status_fault_from on)
    bool flag_outside_error = false;    // STUCK_ERR shown outside the error state (likewise)
    bool error_without_flag = false;    // state 3 shown with neither flag (likewise)
    bool track_without_locked = false;  // state 2 shown without LOCKED (likewise)
    uint32_t status_fault_from = 1;     // the STATUS read (1 = the first) from which the faults above show
    bool lose_lock = false;             // LOCKED goes when a word passes at offset lose_lock_at (and does
                                        // not come back there)
    int32_t lose_lock_at = 0;
    bool lose_lock_unclean = false;     // LOCKED goes when a word passes at an offset that is not CLEAN
                                        // (once OFFSET was written since SEQ_START)
    uint32_t relock_words = 24;         // after a loss: LOCKED again after this many words in a row at CLEAN
    bool never_relock = false;          // after a loss: LOCKED never comes back (LOCK_ERR after LOCK_TIMEOUT)
    bool stuck_after_loss = false;      // after a loss: STUCK_ERR after STUCK_TIMEOUT words, no relock
    bool wrong_readback = false;        // a write that clamps to wrong_offset reads back wrong_offset + 1
    int32_t wrong_offset = 0;
    uint32_t wrong_write_n = 0;         // the Nth OFFSET write since SEQ_START reads back its value + 1
    uint32_t dirty_from_write = 0;      // from the Nth OFFSET write since SEQ_START on, every word has errors
    uint32_t dirty_from_clear = 0;      // likewise from the Nth CNT_CLEAR since SEQ_START on (a count again
                                        // at a point, with no OFFSET write)
    uint32_t dirty_words = 0;           //   for this many words from that write or clear (0: for good); LOCKED is not
                                        //   touched by it (a loop slipping with LOCKED set: the logic's README,
                                        //   Lock), unless lose_lock_unclean
    bool loop_released = false;         // the tracking mode released (RELEASED, not ENGAGED, while on in TRACK)
    int32_t loop_freq = 0;              // the frequency path's rate F, 1/1024 code a word (FREQ while on in
                                        // TRACK; the logic's about -300..300, any 16-bit value here)
    uint32_t lose_lock_from_write = 0;  // from the Nth OFFSET write since SEQ_START on, LOCKED goes for good:
    bool lose_lock_on_clear = false;    //   at the write itself, or (true) at the next CNT_CLEAR
    uint32_t errors_per_word = 3;
    bool throw_on_wait = false;         // the wait callback throws (a misbehaving caller)
    uint32_t lose_lock_at_clear = 0;    // LOCKED goes for good at the Nth CNT_CLEAR since SEQ_START
    uint32_t mode_extra_words = 0;      // words after the applied offset reached 0 before a mode takes effect
    bool mode_never = false;            // the mode in effect never changes (bits 1:0 take the write)
    bool no_mode_reg = false;           // no MODE register: 0x50 reads 0 and ignores writes (an older logic)
    uint32_t late_sync_words = 1;       // LATE_SYNC: the words of a count before the checker syncs
    uint32_t stuck_from_write = 0;      // from the Nth OFFSET write since SEQ_START on, the lane has no
                                        // transitions (a transmitter gone quiet): the checker out of sync at
                                        // every offset; LOCKED goes (lock lost) after stuck_lock_words quiet
                                        // words, STUCK_ERR (the error state) after STUCK_TIMEOUT quiet words,
                                        // in TRACK or ACQUIRE (rtl/sequencer.sv), judged before LOCK_ERR
    uint32_t stuck_lock_words = 128;    //   the lock detector's two windows of 64 words without near words
    uint32_t blip_at_clear = 0;         // at the Nth CNT_CLEAR since SEQ_START, in TRACK: the lock lost (event 3)
                                        // and, at a clean offset, regained (event 0) relock_words clean words on
                                        // (a lock that slipped and came back: LOCKED set again at the count's end)
    uint32_t irq_inject_at_clear = 0;   // at the Nth CNT_CLEAR since SEQ_START, irq_inject_bits set in
    uint32_t irq_inject_bits = 0;       //   IRQ_STATUS (events, the sequencer's state untouched)
    uint32_t irq_high_words = 0;        // words with the irq output high

    RegFake();
    void set_eye(int32_t lo, int32_t hi);  // CLEAN for lo..hi, ERRORS elsewhere (lo > hi: closed)
    void set_point(int32_t offset, Point p);
    void set_point_errors(int32_t offset, uint32_t per_word);  // ERRORS there with this many errors a word

    // ---- the bus ----
    gq_bus bus();                // callbacks on this fake, reset included
    gq_bus bus_without_reset();  // reset null

    // ---- what the firmware did ----
    uint32_t words_waited = 0;       // the sum of all waits
    uint32_t reads = 0, writes = 0, waits = 0, resets = 0, seq_starts = 0, cnt_clears = 0;
    uint32_t max_wait = 0;           // the largest single wait
    uint32_t unfrozen_count_reads = 0;  // ERR_COUNT / BIT_COUNT reads while the counts ran
    uint32_t offset_writes = 0;      // OFFSET writes, and the clamped values (first 128)
    int32_t offset_log[128] = {};
    uint32_t start_code_reg = 0, lock_timeout_reg = 4096, stuck_timeout_reg = 512, ctrl_reg = 1;
    uint32_t irq_enable = 0xFu;      // IRQ_ENABLE, reset 0xF
    bool irq = false;                // the irq output (STATUS bit 7)
    uint32_t ctrl_writes = 0;        // CTRL writes, and the last value written (all 32 bits)
    uint32_t ctrl_last_write = 0;
    uint32_t loop_cfg_reg = 0;       // LOOP_CFG bit 0 (HOLDOFF), 0 at reset
    uint32_t loop_cfg_reads = 0;
    uint32_t loop_cfg_writes = 0;    // LOOP_CFG writes, and the last one's word count and sequencer state
    uint32_t loop_cfg_at_words = 0, loop_cfg_at_state = 0;
    uint32_t irq_status = 0;
    uint32_t irq_cleared = 0;        // the bits last written to IRQ_STATUS
    int32_t offset_reg = 0;          // the clamped offset now
    int32_t applied_offset = 0;      // the offset the controls apply (ramping), for the mode's timing
    uint32_t mode_reg = 0;           // MODE bits 1:0
    uint32_t mode_effect = 0;        // MODE bits 9:8
    uint32_t mode_writes = 0, mode_reads = 0;
    uint32_t mode_effect_at_words = 0;   // words_waited (with the wait it came in) when the mode last changed
    uint32_t mode_at_seq_start = 0;      // the mode in effect at the last SEQ_START
    uint32_t seq_start_at_words = 0;     // words_waited at the last SEQ_START
    uint32_t first_status_words = 0xFFFFFFFFu;  // words from the last SEQ_START to the first STATUS read after it
    uint32_t state = 0;              // sequencer: 0 start, 1 acquire, 2 track, 3 error

    // the register accessors as C callbacks
    static uint32_t cb_read(void *ctx, uint32_t addr);
    static void cb_write(void *ctx, uint32_t addr, uint32_t value);
    static void cb_wait(void *ctx, uint32_t words);
    static void cb_reset(void *ctx);

private:
    uint32_t read(uint32_t addr);
    void write(uint32_t addr, uint32_t value);
    void wait(uint32_t words);
    void reset();
    void word();
    uint32_t status_word();

    Point eye_[kHigh - kLow + 1];
    uint32_t eye_errors_[kHigh - kLow + 1] = {};   // errors a word at an ERRORS offset (0: errors_per_word)
    uint32_t writes_since_start_ = 0;  // OFFSET writes since SEQ_START
    bool had_lock_ = false;            // locked once since SEQ_START (so acquire is after a loss)
    bool forced_loss_ = false;         // lose_lock_from_write took effect
    uint32_t clean_run_ = 0;           // words in a row at CLEAN offsets
    bool stuck_err_ = false, lock_err_ = false;
    bool start_pulse_ = false;         // reg_block's seq_start: set by the SEQ_START write, seen the next word
    uint32_t start_words_ = 1;         // words from the start (write or reset) to the edge that leaves START
    uint32_t since_dirty_ = 0;         // words since the dirty_from_write-th OFFSET write
    uint32_t since_start_ = 0, lock_time_ = 0, status_reads_ = 0;
    int32_t offset_read_ = 0;  // what OFFSET reads back
    uint32_t err_count_ = 0, bit_count_ = 0, losses_ = 0;
    bool in_sync_ = false, lost_ = false;
    bool needs_restart_ = false;       // the mode in effect changed since the last SEQ_START
    uint32_t mode_wait_ = 0;           // words at applied offset 0 while a change waits
    uint32_t clears_since_start_ = 0;  // CNT_CLEARs since SEQ_START
    bool cleared_here_ = false;        // a CNT_CLEAR since the last OFFSET write (LATE_SYNC)
    uint32_t since_clear_ = 0;         // words since the last CNT_CLEAR (LATE_SYNC)
    uint32_t quiet_ = 0;               // quiet words since stuck_from_write took effect
    bool status_read_since_start_ = false;
};

#endif  // GIQUART_REG_FAKE_H
