// reg_fake.cpp: the register fake of reg_fake.h.
#include "reg_fake.h"

#include <stdexcept>

namespace {
constexpr uint32_t kStart = 0, kAcquire = 1, kTrack = 2, kError = 3;
}

RegFake::RegFake() { set_eye(1, 0); }

void RegFake::set_eye(int32_t lo, int32_t hi) {
    for (int o = kLow; o <= kHigh; ++o) eye_[o - kLow] = (o >= lo && o <= hi) ? CLEAN : ERRORS;
}

void RegFake::set_point(int32_t offset, Point p) {
    if (offset >= kLow && offset <= kHigh) eye_[offset - kLow] = p;
}

void RegFake::set_point_errors(int32_t offset, uint32_t per_word) {
    if (offset >= kLow && offset <= kHigh) {
        eye_[offset - kLow] = ERRORS;
        eye_errors_[offset - kLow] = per_word;
    }
}

gq_bus RegFake::bus() {
    gq_bus b{};
    b.read = cb_read;
    b.write = cb_write;
    b.wait = cb_wait;
    b.reset = cb_reset;
    b.ctx = this;
    return b;
}

gq_bus RegFake::bus_without_reset() {
    gq_bus b = bus();
    b.reset = nullptr;
    return b;
}

uint32_t RegFake::cb_read(void *ctx, uint32_t addr) { return static_cast<RegFake *>(ctx)->read(addr); }
void RegFake::cb_write(void *ctx, uint32_t addr, uint32_t value) {
    static_cast<RegFake *>(ctx)->write(addr, value);
}
void RegFake::cb_wait(void *ctx, uint32_t words) { static_cast<RegFake *>(ctx)->wait(words); }
void RegFake::cb_reset(void *ctx) { static_cast<RegFake *>(ctx)->reset(); }

void RegFake::reset() {
    ++resets;
    start_code_reg = 0;
    lock_timeout_reg = 4096;
    stuck_timeout_reg = 512;
    ctrl_reg = GQ_CTRL_LOOP_EN;
    loop_cfg_reg = 0;
    irq_status = 0;
    irq_enable = 0xFu;
    irq = false;
    quiet_ = 0;
    cleared_here_ = false;
    offset_reg = 0;
    offset_read_ = 0;
    state = kStart;  // START is entered after reset (rtl/sequencer.sv, rst_n), with no start pulse pending
    start_pulse_ = false;
    start_words_ = 1;  // no pulse: the first edge after the reset leaves START
    stuck_err_ = lock_err_ = false;
    since_start_ = lock_time_ = 0;
    err_count_ = bit_count_ = losses_ = 0;
    in_sync_ = lost_ = false;
    writes_since_start_ = 0;
    had_lock_ = forced_loss_ = false;
    clean_run_ = 0;
    applied_offset = 0;
    mode_reg = mode_effect = 0;
    needs_restart_ = false;
    mode_wait_ = 0;
}

uint32_t RegFake::status_word() {
    ++status_reads_;
    if (seq_starts > 0 && !status_read_since_start_) {
        status_read_since_start_ = true;
        first_status_words = words_waited - seq_start_at_words;
    }
    uint32_t s = state;
    if (state == kTrack) s |= GQ_ST_LOCKED;
    if (stuck_err_) s |= GQ_ST_STUCK_ERR;
    if (lock_err_) s |= GQ_ST_LOCK_ERR;
    if (in_sync_) s |= GQ_ST_CHK_SYNC;
    if (state == kTrack) s |= GQ_ST_LOCK_DET;
    if (irq) s |= GQ_ST_IRQ;
    if (status_reads_ >= status_fault_from) {
        s |= status_or;
        if (locked_outside_track && state != kTrack) s |= GQ_ST_LOCKED;
        if (flag_outside_error && state != kError) s |= GQ_ST_STUCK_ERR;
        if (track_without_locked && state == kTrack) s &= ~GQ_ST_LOCKED;
        if (error_without_flag) s = (s & ~(GQ_ST_STATE_MASK | GQ_ST_LOCKED | GQ_ST_STUCK_ERR | GQ_ST_LOCK_ERR)) | kError;
    }
    return s;
}

uint32_t RegFake::read(uint32_t addr) {
    ++reads;
    switch (addr) {
    case GQ_REG_ID: return id;
    case GQ_REG_CTRL: return ctrl_reg;
    case GQ_REG_IRQ_ENABLE: return irq_enable;
    case GQ_REG_STATUS: return status_word();
    case GQ_REG_IRQ_STATUS: return irq_status;
    case GQ_REG_START_CODE: return start_code_reg;
    case GQ_REG_OFFSET:
        return sign_extend ? static_cast<uint32_t>(offset_read_) : (static_cast<uint32_t>(offset_read_) & 0xFFu);
    case GQ_REG_STUCK_TIMEOUT: return stuck_timeout_reg;
    case GQ_REG_LOCK_TIMEOUT: return lock_timeout_reg;
    case GQ_REG_LOCK_TIME: return lock_time_;
    case GQ_REG_LOOP_CFG: {  // FREQ 31:16 (two's complement), RELEASED 9, ENGAGED 8, HOLDOFF 0
        ++loop_cfg_reads;
        const bool on = loop_cfg_reg != 0u && state == kTrack;
        const uint32_t freq = on ? static_cast<uint32_t>(static_cast<uint16_t>(loop_freq)) : 0u;
        return (freq << GQ_LOOP_CFG_FREQ_SHIFT) | (on && loop_released ? GQ_LOOP_CFG_RELEASED : 0u) |
               (on && !loop_released ? GQ_LOOP_CFG_ENGAGED : 0u) | loop_cfg_reg;
    }
    case GQ_REG_MODE:
        ++mode_reads;
        return no_mode_reg ? 0u : (mode_reg | (mode_effect << GQ_MODE_EFFECT_SHIFT));
    case GQ_REG_CHK_STATUS: return (losses_ << 16) | (lost_ ? GQ_CHK_LOST : 0u) | (in_sync_ ? GQ_CHK_IN_SYNC : 0u);
    case GQ_REG_ERR_COUNT:
    case GQ_REG_BIT_COUNT:
        if ((ctrl_reg & GQ_CTRL_CNT_FREEZE) == 0) ++unfrozen_count_reads;
        return addr == GQ_REG_ERR_COUNT ? err_count_ : bit_count_;
    default: return 0;
    }
}

void RegFake::write(uint32_t addr, uint32_t value) {
    ++writes;
    switch (addr) {
    case GQ_REG_CTRL:
        ++ctrl_writes;
        ctrl_last_write = value;
        ctrl_reg = value & (GQ_CTRL_LOOP_EN | GQ_CTRL_CNT_FREEZE | GQ_CTRL_STATS_OFF | GQ_CTRL_CHK_OFF);
        if (value & GQ_CTRL_SEQ_START) {
            ++seq_starts;
            mode_at_seq_start = mode_effect;
            seq_start_at_words = words_waited;
            needs_restart_ = false;
            clears_since_start_ = 0;
            // the pulse (rtl/reg_block.sv); the state and the flags change in word() (The start, reg_fake.h)
            start_pulse_ = true;
            start_words_ = GQ_START_WORDS;
            status_read_since_start_ = false;
            since_start_ = 0;
            writes_since_start_ = 0;
            had_lock_ = forced_loss_ = false;
        }
        if (value & GQ_CTRL_CNT_CLEAR) {
            ++cnt_clears;
            ++clears_since_start_;
            if (lose_lock_at_clear != 0 && clears_since_start_ == lose_lock_at_clear) forced_loss_ = true;
            if (dirty_from_clear != 0 && clears_since_start_ == dirty_from_clear) since_dirty_ = 0;
            err_count_ = bit_count_ = losses_ = 0;
            lost_ = false;
            cleared_here_ = true;
            since_clear_ = 0;
            if (blip_at_clear != 0 && clears_since_start_ == blip_at_clear && state == kTrack) {
                state = kAcquire;  // lost: back in acquire (the timer restarted), the relock as after a loss
                since_start_ = 0;
                clean_run_ = 0;
                irq_status |= 8u;
            }
            if (irq_inject_at_clear != 0 && clears_since_start_ == irq_inject_at_clear)
                irq_status |= irq_inject_bits & 0xFu;
            if (lose_lock_from_write != 0 && lose_lock_on_clear && writes_since_start_ >= lose_lock_from_write)
                forced_loss_ = true;
        }
        break;
    case GQ_REG_IRQ_STATUS:
        irq_cleared = value & 0xFu;
        irq_status &= ~value & 0xFu;
        break;
    case GQ_REG_IRQ_ENABLE: irq_enable = value & 0xFu; break;
    case GQ_REG_START_CODE: start_code_reg = value & 0x3Fu; break;
    case GQ_REG_LOCK_TIMEOUT: lock_timeout_reg = value & 0xFFFFu; break;
    case GQ_REG_STUCK_TIMEOUT: stuck_timeout_reg = value & 0xFFFFu; break;
    case GQ_REG_MODE:
        ++mode_writes;
        if (!no_mode_reg && (value & GQ_MODE_SET_MASK) != 3u) mode_reg = value & GQ_MODE_SET_MASK;
        break;
    case GQ_REG_LOOP_CFG:
        loop_cfg_reg = value & GQ_LOOP_CFG_HOLDOFF;
        ++loop_cfg_writes;
        loop_cfg_at_words = words_waited;
        loop_cfg_at_state = state;
        break;
    case GQ_REG_OFFSET: {
        int32_t v = static_cast<int8_t>(static_cast<uint8_t>(value & 0xFFu));
        if (v < omin) v = omin;
        if (v > omax) v = omax;
        offset_reg = v;
        ++writes_since_start_;
        offset_read_ = ((wrong_readback && v == wrong_offset) ||
                        (wrong_write_n != 0 && writes_since_start_ == wrong_write_n && seq_starts > 0))
                           ? v + 1
                           : v;
        if (offset_writes < 128) offset_log[offset_writes] = v;
        if (dirty_from_write != 0 && writes_since_start_ == dirty_from_write) since_dirty_ = 0;
        if (stuck_from_write != 0 && writes_since_start_ == stuck_from_write) quiet_ = 0;
        cleared_here_ = false;
        ++offset_writes;
        if (lose_lock_from_write != 0 && !lose_lock_on_clear && writes_since_start_ >= lose_lock_from_write)
            forced_loss_ = true;
        break;
    }
    default: break;
    }
}

void RegFake::wait(uint32_t words) {
    if (throw_on_wait) throw std::runtime_error("wait refused");
    ++waits;
    words_waited += words;
    if (words > max_wait) max_wait = words;
    for (uint32_t i = 0; i < words; ++i) word();
}

// One 125 MHz word: the sequencer, then the checker's counts at the offset now.
void RegFake::word() {
    ++since_start_;
    // the irq output: registered from IRQ_STATUS & IRQ_ENABLE as they stand before this word's events
    irq = (irq_status & irq_enable) != 0u;
    if (irq) ++irq_high_words;
    const bool quiet = stuck_from_write != 0 && writes_since_start_ >= stuck_from_write;
    if (quiet) ++quiet_;
    const bool stuck = quiet && stuck_timeout_reg != 0 && quiet_ >= stuck_timeout_reg;
    // the applied offset and the mode: a change waits for the offset at 0, then mode_extra_words
    const bool pending = mode_reg != mode_effect && !mode_never;
    const int32_t goal = pending ? 0 : offset_reg;
    if (applied_offset < goal) ++applied_offset;
    else if (applied_offset > goal) --applied_offset;
    if (pending && applied_offset == 0) {
        if (mode_wait_ >= mode_extra_words) {
            mode_effect = mode_reg;
            mode_effect_at_words = words_waited;
            needs_restart_ = true;
            mode_wait_ = 0;
            if (state == kTrack) {  // the edge role moved to another rotator: the lock goes
                state = kAcquire;
                since_start_ = 0;
            }
        } else {
            ++mode_wait_;
        }
    }
    // in FR the offset moves no sampler: the eye at 0
    const int32_t at = (mode_effect == GQ_MODE_FR) ? 0 : offset_reg;
    Point p = (at >= kLow && at <= kHigh) ? eye_[at - kLow] : ERRORS;
    const bool dirty_on = (dirty_from_write != 0 && writes_since_start_ >= dirty_from_write) ||
                          (dirty_from_clear != 0 && clears_since_start_ >= dirty_from_clear);
    const bool dirty = dirty_on && (dirty_words == 0 || since_dirty_ < dirty_words);
    if (dirty_on) ++since_dirty_;
    if (dirty) p = ERRORS;
    if (quiet) p = NO_SYNC;  // no transitions: nothing for the checker to sync on
    clean_run_ = (p == CLEAN) ? clean_run_ + 1 : 0;
    // the time-outs and LOCK_TIME count from the edge that leaves START, two words after the SEQ_START write
    const uint32_t from = had_lock_ ? 0u : start_words_;
    if (start_pulse_) {  // rtl/sequencer.sv: `if (start) state <= S_START;` (the flags kept)
        start_pulse_ = false;
        state = kStart;
    } else switch (state) {
    case kStart:  // rtl/sequencer.sv, S_START: to ACQUIRE, the flags cleared
        state = kAcquire;
        stuck_err_ = lock_err_ = false;
        break;
    case kAcquire:
        if (stuck) {  // the quiet lane (stuck_from_write): judged first
            state = kError;
            stuck_err_ = true;
            irq_status |= 2u;
        } else if (had_lock_) {  // after a loss
            if (stuck_after_loss && stuck_timeout_reg != 0 && since_start_ >= stuck_timeout_reg + from) {
                state = kError;
                stuck_err_ = true;
                irq_status |= 2u;
            } else if (!stuck_after_loss && !never_relock && !forced_loss_ && !needs_restart_ && clean_run_ >= relock_words &&
                       !(lose_lock && offset_reg == lose_lock_at)) {
                state = kTrack;
                lock_time_ = since_start_;
                irq_status |= 1u;
            } else if (lock_timeout_reg != 0 && since_start_ >= lock_timeout_reg + from) {
                state = kError;
                lock_err_ = true;
                irq_status |= 4u;
            }
        } else if (stuck_lane && stuck_timeout_reg != 0 && since_start_ >= stuck_timeout_reg + from) {
            state = kError;
            stuck_err_ = true;
            irq_status |= 2u;
        } else if (lock_timeout_fault && lock_timeout_reg != 0 && since_start_ >= lock_timeout_reg + from) {
            state = kError;
            lock_err_ = true;
            irq_status |= 4u;
        } else if (!stuck_lane && !lock_timeout_fault && !never_lock && !needs_restart_ && since_start_ >= lock_after) {
            state = kTrack;
            lock_time_ = since_start_ - from;  // the sequencer's timer counts from ACQUIRE's entry
            had_lock_ = true;
            irq_status |= 1u;
        }
        break;
    case kTrack:
        if (stuck) {
            state = kError;
            stuck_err_ = true;
            irq_status |= 2u;
        } else if ((quiet && quiet_ >= stuck_lock_words) || (lose_lock && offset_reg == lose_lock_at) || (lose_lock_unclean && p != CLEAN && writes_since_start_ > 0) || forced_loss_) {
            state = kAcquire;
            since_start_ = 0;
            irq_status |= 8u;
        }
        break;
    default: break;
    }

    const bool freeze = (ctrl_reg & GQ_CTRL_CNT_FREEZE) != 0;
    if ((ctrl_reg & GQ_CTRL_CHK_OFF) != 0) {  // the checker off: out of sync, its counts held
        in_sync_ = false;
        ++since_clear_;
        return;
    }
    const uint32_t bits = 16u >> mode_effect;  // 16, 8 or 4 checked bits a word
    switch (p) {
    case CLEAN:
    case ERRORS:
        in_sync_ = true;
        if (!freeze) {
            bit_count_ += bits;
            if (p == ERRORS) {
                const bool own = at >= kLow && at <= kHigh && eye_errors_[at - kLow] != 0u && !dirty;
                err_count_ += own ? eye_errors_[at - kLow] : errors_per_word;
            }
        }
        break;
    case SYNC_LOST:
        if (!freeze) {
            bit_count_ += bits;
            if (losses_ == 0) {
                losses_ = 1;
                lost_ = true;
            }
        }
        in_sync_ = true;
        break;
    case NO_SYNC: in_sync_ = false; break;
    case NO_BITS: in_sync_ = true; break;
    case LATE_SYNC:
        in_sync_ = cleared_here_ && since_clear_ >= late_sync_words;
        if (in_sync_ && !freeze) bit_count_ += bits;
        break;
    }
    ++since_clear_;
}
