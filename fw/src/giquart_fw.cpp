// giquart_fw.cpp: the giquart receiver's bring-up firmware (the algorithm is stated in giquart_fw.h).
//
// C++17 with C linkage; no heap, no state kept between calls, no exception leaves a function of the
// library (a callback that throws ends the bring-up with GQ_ERR_ARGUMENT). Built without exceptions
// (-fno-exceptions, as on a microcontroller) it has no try blocks and needs no C++ run-time library.
#include "giquart_fw.h"

#include <cstdarg>
#include <cstdio>
#include <cstring>

#if defined(__cpp_exceptions)
#define GQ_TRY try
#define GQ_CATCH_ALL catch (...)
#else
#define GQ_TRY if (true)
#define GQ_CATCH_ALL else
#endif

namespace {

constexpr uint32_t kIrqAll = 0xFu;          // IRQ_STATUS: all four event bits (W1C)
constexpr uint32_t kIrqStuck = 1u << 1;     // IRQ_STATUS bit 1: a stuck lane
constexpr uint32_t kMaxCode = 63u;
constexpr int32_t kRangeLow = -32;          // the logic's 6-bit offset
constexpr int32_t kRangeHigh = 31;
constexpr double kLn20 = 2.995732273553991;  // -ln(0.05): 0 errors in n bits, the rate below this / n at 95 %

// The STATUS word as the register map can give it: bits 31:8 zero, LOCKED exactly in track (state 2),
// STUCK_ERR or LOCK_ERR only in the error state (3) or the START word (0) after it, and the error state always
// with one of them. rtl/sequencer.sv sets the flags on entering ERROR and clears them on the edge that leaves
// START, so the START word that a SEQ_START after an error makes still shows them.
bool status_possible(uint32_t s) {
    if ((s & ~GQ_ST_DEFINED) != 0u) return false;
    const uint32_t state = s & GQ_ST_STATE_MASK;
    const bool locked = (s & GQ_ST_LOCKED) != 0u;
    const bool flag = (s & (GQ_ST_STUCK_ERR | GQ_ST_LOCK_ERR)) != 0u;
    if (locked != (state == 2u)) return false;
    if (state == 3u && !flag) return false;
    if (flag && state != 3u && state != 0u) return false;
    return true;
}

bool in_range(uint32_t v, uint32_t hi) { return v >= 1u && v <= hi; }

// Every setting in its range (the header's gq_config and GQ_MAX_ limits).
bool config_valid(const gq_config &c) {
    return c.start_code <= kMaxCode && in_range(c.lock_timeout, GQ_MAX_TIMEOUT) &&
           in_range(c.stuck_timeout, GQ_MAX_TIMEOUT) && in_range(c.poll_words, GQ_MAX_POLL_WORDS) &&
           in_range(c.lock_wait_words, GQ_MAX_LOCK_WAIT_WORDS) && in_range(c.settle_words, GQ_MAX_SETTLE_WORDS) &&
           in_range(c.sweep_words, GQ_MAX_SWEEP_WORDS) && c.mode <= GQ_MODE_FR &&
           in_range(c.mode_polls, GQ_MAX_MODE_POLLS);
}

// The most a bring-up can wait, in words, with the settings at their limits: the mode's polls (mode_polls - 1
// waits of poll_words), the first lock (at most lock_wait_words; 2 when that is 1), at most GQ_MAX_OFFSETS
// points of a settle and two counts (the second after LOCKED went), the return to 0 (a settle, polls and
// counts within lock_wait_words, the last count begun inside it: lock_wait_words + sweep_words) and the centre
// (a settle, polls within lock_wait_words, a count). Every sum the firmware keeps (words_total, mode_words, a
// poll's waited, the return's spent) is a part of it, and a point's bits are 16 x sweep_words at most.
constexpr uint64_t kMostWords =
    static_cast<uint64_t>(GQ_MAX_MODE_POLLS - 1u) * GQ_MAX_POLL_WORDS + 3u * uint64_t{GQ_MAX_LOCK_WAIT_WORDS} +
    (GQ_MAX_OFFSETS + 2u) * uint64_t{GQ_MAX_SETTLE_WORDS} + (2u * GQ_MAX_OFFSETS + 2u) * uint64_t{GQ_MAX_SWEEP_WORDS};
static_assert(kMostWords == 2568941569u, "the header states this figure");
static_assert(kMostWords <= 0xFFFFFFFFu, "no wait of a bring-up can wrap a 32-bit count");
static_assert(16u * uint64_t{GQ_MAX_SWEEP_WORDS} <= 0xFFFFFFFFu, "a point's bits fit BIT_COUNT");

uint32_t codes_per_ui(uint32_t mode) {
    switch (mode) {
    case GQ_MODE_QR: return 16u;
    case GQ_MODE_HR: return 32u;
    case GQ_MODE_FR: return 64u;
    default: return 0u;
    }
}

// One bring-up: the bus, the settings and the report, with the word count kept in the report.
class Bringup {
public:
    Bringup(const gq_bus &bus, const gq_config &cfg, gq_report &rep) : bus_(bus), cfg_(cfg), rep_(rep) {}

    gq_status run() {
        rep_.mode = cfg_.mode;
        // the bits a count must compare to be clean, sweep_words words of the mode's bits (at most 2^28 with
        // the settings' limits), and the margins' basis: the same (none in FR, whose margins are not measured)
        basis_bits_ = cfg_.sweep_words * (16u >> cfg_.mode);
        if (cfg_.mode != GQ_MODE_FR) rep_.margin_basis_bits = basis_bits_;
        gq_status st = setup();
        if (st != GQ_OK) return st;
        st = wait_lock();
        if (st != GQ_OK) return st;
        if (cfg_.mode == GQ_MODE_FR) return fr_check();
        st = sweep();
        if (st != GQ_OK) {
            restore();
            return st;
        }
        return centre_check();
    }

private:
    uint32_t rd(uint32_t addr) { return bus_.read(bus_.ctx, addr); }
    void wr(uint32_t addr, uint32_t value) { bus_.write(bus_.ctx, addr, value); }
    // The settings' limits keep every sum of waits below 2^32 (kMostWords): words_total is exact.
    void wait(uint32_t words) {
        bus_.wait(bus_.ctx, words);
        rep_.words_total += words;
    }
    static int32_t as_signed(uint32_t v) {
        int32_t s;
        std::memcpy(&s, &v, sizeof s);
        return s;
    }

    // STATUS read into the report; false when the register map cannot give the word.
    bool read_status(uint32_t &s) {
        s = rd(GQ_REG_STATUS);
        rep_.last_status = s;
        return status_possible(s);
    }

    // 1. reset, ID, the clamp's range, the lane's settings, the sequencer restarted.
    gq_status setup() {
        if (bus_.reset != nullptr) bus_.reset(bus_.ctx);
        rep_.id = rd(GQ_REG_ID);
        if ((rep_.id & GQ_ID_MAJOR_MASK) != (GQ_ID_VALUE & GQ_ID_MAJOR_MASK)) return GQ_ERR_BAD_ID;

        wr(GQ_REG_OFFSET, 0x80u);  // -128: clamps to OFFSET_MIN
        const int32_t omin = as_signed(rd(GQ_REG_OFFSET));
        wr(GQ_REG_OFFSET, 0x7Fu);  // +127: clamps to OFFSET_MAX
        const int32_t omax = as_signed(rd(GQ_REG_OFFSET));
        rep_.offset_min = omin;
        rep_.offset_max = omax;
        wr(GQ_REG_OFFSET, 0u);
        const uint32_t zero = rd(GQ_REG_OFFSET);
        if (omin > 0 || omax < 0 || omin < kRangeLow || omax > kRangeHigh ||
            static_cast<int64_t>(omax) - omin + 1 > GQ_MAX_OFFSETS || zero != 0u)
            return GQ_ERR_OFFSET_RANGE;

        wr(GQ_REG_START_CODE, cfg_.start_code);
        wr(GQ_REG_LOCK_TIMEOUT, cfg_.lock_timeout);
        wr(GQ_REG_STUCK_TIMEOUT, cfg_.stuck_timeout);
        wr(GQ_REG_CTRL, GQ_CTRL_LOOP_EN);
        wr(GQ_REG_IRQ_STATUS, kIrqAll);
        const gq_status st = set_mode();
        if (st != GQ_OK) return st;
        wr(GQ_REG_CTRL, GQ_CTRL_LOOP_EN | GQ_CTRL_SEQ_START);
        return GQ_OK;
    }

    // 1 (mode). MODE written, then read every poll_words, at most mode_polls reads, until bits 9:8 (the mode
    // in effect: it changes once the applied offset has ramped to 0, which OFFSET = 0 above started) read the
    // mode; bits 1:0 reading back other than written fail at once. QR after a reset: the reset leaves MODE at
    // QR in effect, so nothing is written or read (the QR bring-up as before the modes).
    gq_status set_mode() {
        if (cfg_.mode == GQ_MODE_QR && bus_.reset != nullptr) return GQ_OK;
        wr(GQ_REG_MODE, cfg_.mode);
        for (uint32_t n = 1;; ++n) {
            const uint32_t v = rd(GQ_REG_MODE);
            rep_.mode_reg = v;
            if ((v & GQ_MODE_SET_MASK) != cfg_.mode) return GQ_ERR_MODE_NOT_IN_EFFECT;
            if (((v >> GQ_MODE_EFFECT_SHIFT) & GQ_MODE_SET_MASK) == cfg_.mode) return GQ_OK;
            if (n >= cfg_.mode_polls) return GQ_ERR_MODE_NOT_IN_EFFECT;
            wait(cfg_.poll_words);
            rep_.mode_words += cfg_.poll_words;
        }
    }

    bool hr() const { return cfg_.mode == GQ_MODE_HR; }

    // STATUS polled every poll_words (the last wait shortened so that no more than limit words are waited
    // in all) until a verdict. Returns GQ_OK on LOCKED; STUCK_ERR in the error state is GQ_ERR_STUCK_LANE,
    // LOCK_ERR there on_lock_err, no verdict at limit on_timeout. after_start: the first read after SEQ_START,
    // which comes after poll_words words and never before GQ_START_WORDS (the start pulse's word and the
    // START word show the state and flags from before the start, rtl/sequencer.sv); else the first read is at
    // once. waited counts the words waited here.
    gq_status poll_lock(gq_status on_lock_err, gq_status on_timeout, uint32_t limit, bool after_start,
                        uint32_t &waited) {
        waited = 0;
        if (after_start) {
            const uint32_t first = (cfg_.poll_words < limit) ? cfg_.poll_words : limit;
            const uint32_t step = (first < GQ_START_WORDS) ? GQ_START_WORDS : first;
            wait(step);
            waited += step;
        }
        for (;;) {
            uint32_t s;
            if (!read_status(s)) return GQ_ERR_BAD_STATUS;
            // the flags stop the wait in the error state only: the START word (state 0) may still show those
            // of the error before the start (status_possible)
            const bool error_state = (s & GQ_ST_STATE_MASK) == 3u;
            if (error_state && (s & GQ_ST_STUCK_ERR) != 0u) return GQ_ERR_STUCK_LANE;
            if (error_state && (s & GQ_ST_LOCK_ERR) != 0u) return on_lock_err;
            if ((s & GQ_ST_LOCKED) != 0u) return GQ_OK;
            if (waited >= limit) return on_timeout;
            const uint32_t left = limit - waited;
            const uint32_t step = (cfg_.poll_words < left) ? cfg_.poll_words : left;
            wait(step);
            waited += step;
        }
    }

    // 2. the first lock, from SEQ_START; no verdict at lock_wait_words is the firmware's own time-out. After
    // lock, the loop's tracking mode (LOOP_CFG.HOLDOFF), the second-order loop, left on from then.
    gq_status wait_lock() {
        uint32_t waited = 0;
        const gq_status st = poll_lock(GQ_ERR_LOCK_TIMEOUT, GQ_ERR_NO_LOCK, cfg_.lock_wait_words, true, waited);
        rep_.lock_words = waited;
        if (st != GQ_OK) return st;
        rep_.lock_time_reg = rd(GQ_REG_LOCK_TIME);
        // The tracking mode from now on, and left on: the second-order loop's frequency path takes the
        // steady frequency offset, so the phase path needs no sustained slewing and its dither stays small;
        // it is the mode that carries traffic. The logic runs it in TRACK only (its state cleared outside),
        // and on a sustained error in one direction releases it to step as the specification's loop.
        wr(GQ_REG_LOOP_CFG, GQ_LOOP_CFG_HOLDOFF);
        return GQ_OK;
    }

    // OFFSET written and read back.
    gq_status set_offset(int32_t offset) {
        wr(GQ_REG_OFFSET, static_cast<uint32_t>(offset));
        return (as_signed(rd(GQ_REG_OFFSET)) == offset) ? GQ_OK : GQ_ERR_OFFSET_RANGE;
    }

    // After an OFFSET write that returns the samplers to the eye (to 0, to the centre): settle_words, then
    // LOCKED within lock_wait_words of polling; not regained (or the sequencer's LOCK_ERR) is
    // GQ_ERR_LOCK_LOST.
    gq_status recover() {
        wait(cfg_.settle_words);
        uint32_t waited = 0;
        return poll_lock(GQ_ERR_LOCK_LOST, GQ_ERR_LOCK_LOST, cfg_.lock_wait_words, false, waited);
    }

    // The return to 0 between the two sides: settle_words, then LOCKED polled and offset 0 counted until a
    // count is clean (zero_checks, zero_check: the last count). LOCKED stays set while the loop slips (the
    // logic's lock detector sees the slips' near words as a crossing: rtl/README.md, Lock), so after an
    // unclean point LOCKED alone does not show the loop back on the eye; a count at 0 does. An unclean count
    // goes back to polling LOCKED (at once) and counts again. The polls' and the counts' words share
    // lock_wait_words; the count after a lock on the last allowed poll is taken, and no clean count by the
    // end of it is GQ_ERR_LOCK_LOST, as LOCKED not regained. LOCKED gone at a clean count: GQ_ERR_LOCK_LOST.
    gq_status recover_zero() {
        wait(cfg_.settle_words);
        uint32_t spent = 0;
        for (;;) {
            uint32_t waited = 0;
            const uint32_t left = (spent < cfg_.lock_wait_words) ? cfg_.lock_wait_words - spent : 0u;
            gq_status st = poll_lock(GQ_ERR_LOCK_LOST, GQ_ERR_LOCK_LOST, left, false, waited);
            spent += waited;
            if (st != GQ_OK) return st;
            gq_point &p = rep_.zero_check;
            p = gq_point{};
            p.offset = 0;
            p.words_at_start = rep_.words_total;
            p.counts = 1;
            bool locked = false;
            ++rep_.zero_checks;
            st = count(p, locked);
            if (st != GQ_OK) return st;
            spent += cfg_.sweep_words;
            if (p.clean != 0u) return locked ? GQ_OK : GQ_ERR_LOCK_LOST;
            if (spent >= cfg_.lock_wait_words) return GQ_ERR_LOCK_LOST;
        }
    }

    // The counts at the offset now: CNT_CLEAR, sweep_words, frozen and read; locked from STATUS. Clean: in
    // sync, no sync lost, no error, and the whole basis compared (basis_bits_: a checker that synced late in
    // the count compared fewer bits, and 0 errors in fewer bits is not the stated basis). The error state read
    // here ends the bring-up (the sequencer stopped until a SEQ_START, which the bring-up gives only once):
    // STUCK_ERR is GQ_ERR_STUCK_LANE (judged first, as the sequencer does), LOCK_ERR GQ_ERR_LOCK_LOST; the
    // point's figures are read first, so the report holds them.
    gq_status count(gq_point &p, bool &locked) {
        wr(GQ_REG_CTRL, GQ_CTRL_LOOP_EN | GQ_CTRL_CNT_CLEAR);
        wait(cfg_.sweep_words);
        wr(GQ_REG_CTRL, GQ_CTRL_LOOP_EN | GQ_CTRL_CNT_FREEZE);
        uint32_t s;
        if (!read_status(s)) return GQ_ERR_BAD_STATUS;
        const uint32_t chk = rd(GQ_REG_CHK_STATUS);
        p.errors = rd(GQ_REG_ERR_COUNT);
        p.bits = rd(GQ_REG_BIT_COUNT);
        p.sync_losses = chk >> 16;
        p.clean = ((chk & GQ_CHK_IN_SYNC) != 0u && (chk & GQ_CHK_LOST) == 0u && p.sync_losses == 0u &&
                   p.bits >= basis_bits_ && p.errors == 0u)
                      ? 1u
                      : 0u;
        // the loop's tracking mode at the count's end: ENGAGED (bit 8), RELEASED (bit 9) and FREQ (31:16,
        // sign-extended), as read (the firmware judges none of them)
        const uint32_t lc = rd(GQ_REG_LOOP_CFG);
        p.engaged = (lc & GQ_LOOP_CFG_ENGAGED) != 0u ? 1u : 0u;
        p.released = (lc & GQ_LOOP_CFG_RELEASED) != 0u ? 1u : 0u;
        p.freq = static_cast<int32_t>(static_cast<int16_t>(static_cast<uint16_t>(lc >> GQ_LOOP_CFG_FREQ_SHIFT)));
        locked = (s & GQ_ST_LOCKED) != 0u;
        if ((s & GQ_ST_STATE_MASK) == 3u) {
            if ((s & GQ_ST_STUCK_ERR) != 0u) return GQ_ERR_STUCK_LANE;
            return GQ_ERR_LOCK_LOST;  // LOCK_ERR (status_possible: the error state has a flag)
        }
        return GQ_OK;
    }

    // The last count, the centre's (FR: the check at 0), with the exit state of GQ_OK (the header): IRQ_STATUS
    // cleared of the bring-up's own events before it (the lock; the lock losses and relocks at the sweep's
    // edges), the count, LOCKED and clean judged, then IRQ_STATUS read: an event in the count (a stuck lane, a
    // lock lost, a lock regained after a loss) is GQ_ERR_STUCK_LANE for a stuck lane, else GQ_ERR_LOCK_LOST,
    // and the events are left there for the host. On GQ_OK, CTRL = GQ_CTRL_MISSION; else CTRL = LOOP_EN.
    gq_status final_count() {
        wr(GQ_REG_IRQ_STATUS, kIrqAll);
        gq_point p{};
        bool locked = false;
        gq_status st = count(p, locked);
        if (st == GQ_OK) {
            rep_.centre_errors = p.errors;
            rep_.centre_bits = p.bits;
            rep_.centre_engaged = p.engaged;
            rep_.centre_released = p.released;
            rep_.centre_freq = p.freq;
            if (!locked)
                st = GQ_ERR_LOCK_LOST;
            else if (p.clean == 0u)
                st = GQ_ERR_CENTRE_NOT_CLEAN;
        }
        if (st == GQ_OK) {
            const uint32_t ev = rd(GQ_REG_IRQ_STATUS) & kIrqAll;
            if ((ev & kIrqStuck) != 0u)
                st = GQ_ERR_STUCK_LANE;
            else if (ev != 0u)
                st = GQ_ERR_LOCK_LOST;
        }
        wr(GQ_REG_CTRL, st == GQ_OK ? GQ_CTRL_MISSION : GQ_CTRL_LOOP_EN);
        return st;
    }

    // One sweep point, added to the report before it is measured (so a failing point is the report's
    // last): OFFSET written and read back, settle_words, the counts. LOCKED gone after a clean count: counted
    // once more at once (the point then holds the second count, counts 2), and clean again is
    // GQ_ERR_LOCK_LOST (the loop lost lock with the data clean); unclean, the point is an unclean one. LOCKED
    // gone at an unclean point is expected (the samplers on a crossing) and not an error. Why the second
    // count: LOCKED goes two lock windows (128 words) after the loop stops finding near words, so at the
    // eye's edge a short count (16 words, 256 bits) ended clean while the loop began to slip there, and the
    // bring-up stopped with GQ_ERR_LOCK_LOST on a good lane (bench bringup at +1000 ppm, offset -9, seeds 1
    // to 5: build/co/short16_new_s2 and so on); the second count saw the slip's sync loss at seeds 1 to 3
    // (build/co/var_c) and the side ended there.
    gq_status point(int32_t offset, bool &clean) {
        gq_point &p = rep_.points[rep_.n_points];
        ++rep_.n_points;
        p.offset = offset;
        p.words_at_start = rep_.words_total;
        clean = false;
        gq_status st = set_offset(offset);
        if (st != GQ_OK) return st;
        wait(cfg_.settle_words);
        bool locked = false;
        p.counts = 1;
        st = count(p, locked);
        if (st != GQ_OK) return st;
        clean = p.clean != 0u;
        if (clean && !locked) {
            st = count(p, locked);
            p.counts = 2;
            if (st != GQ_OK) return st;
            clean = p.clean != 0u;
            if (clean) return GQ_ERR_LOCK_LOST;
        }
        return GQ_OK;
    }

    // 3. outwards from 0: 0, +1 .. edge_high, back to 0 and the recovery, -1 .. edge_low; the fallback
    // when 0 is unclean. At most as many points as the range has offsets (at most GQ_MAX_OFFSETS).
    gq_status sweep() {
        bool clean = false;
        gq_status st = point(0, clean);
        if (st != GQ_OK) return st;
        if (!clean) return fallback();

        int32_t o = 1;
        for (; o <= rep_.offset_max; ++o) {
            st = point(o, clean);
            if (st != GQ_OK) return st;
            if (!clean) break;
        }
        rep_.clean_high = o - 1;
        if (o > rep_.offset_max) {
            // clean up to OFFSET_MAX: QR's error (clean_low stays 0); in HR the range ends inside the eye
            if (!hr()) return GQ_ERR_EDGE_HIGH;
            rep_.margin_flags |= GQ_MARGIN_HIGH_AT_LEAST;  // edge_high not found: stays 0
        } else {
            rep_.edge_high = o;
        }

        st = set_offset(0);
        if (st != GQ_OK) return st;
        st = recover_zero();
        if (st != GQ_OK) return st;

        for (o = -1; o >= rep_.offset_min; --o) {
            st = point(o, clean);
            if (st != GQ_OK) return st;
            if (!clean) break;
        }
        rep_.clean_low = o + 1;
        if (o < rep_.offset_min) {
            if (!hr()) return GQ_ERR_EDGE_LOW;  // clean down to OFFSET_MIN
            rep_.margin_flags |= GQ_MARGIN_LOW_AT_LEAST;   // edge_low not found: stays 0
        } else {
            rep_.edge_low = o;
        }
        set_centre();
        return GQ_OK;
    }

    // 3 (fallback, 0 unclean): the rest of the range in order, with the loop at 0 as it was; offset 0's
    // point (the first) stands for 0. Then the longest clean run (the first of equal ones from the low end),
    // its edges and centre.
    gq_status fallback() {
        bool clean_at[GQ_MAX_OFFSETS] = {};  // by offset - offset_min; 0 unclean
        for (int32_t o = rep_.offset_min; o <= rep_.offset_max; ++o) {
            if (o == 0) continue;
            bool clean = false;
            const gq_status st = point(o, clean);
            if (st != GQ_OK) return st;
            clean_at[o - rep_.offset_min] = clean;
        }
        int32_t best_len = 0, best_low = 0, run_len = 0, run_low = 0;
        for (int32_t o = rep_.offset_min; o <= rep_.offset_max; ++o) {
            if (clean_at[o - rep_.offset_min]) {
                if (run_len == 0) run_low = o;
                ++run_len;
                if (run_len > best_len) {
                    best_len = run_len;
                    best_low = run_low;
                }
            } else {
                run_len = 0;
            }
        }
        if (best_len == 0) return GQ_ERR_NEVER_CLEAN;
        rep_.clean_low = best_low;
        rep_.clean_high = best_low + best_len - 1;
        const bool low_found = rep_.clean_low > rep_.offset_min;
        const bool high_found = rep_.clean_high < rep_.offset_max;
        if (low_found) rep_.edge_low = rep_.clean_low - 1;
        if (high_found) rep_.edge_high = rep_.clean_high + 1;
        if (hr()) {  // HR: a run reaching an end of the range is known as far as the range, "at least"
            if (!low_found) rep_.margin_flags |= GQ_MARGIN_LOW_AT_LEAST;
            if (!high_found) rep_.margin_flags |= GQ_MARGIN_HIGH_AT_LEAST;
        } else {
            if (!low_found) return GQ_ERR_EDGE_LOW;
            if (!high_found) return GQ_ERR_EDGE_HIGH;
        }
        set_centre();
        return GQ_OK;
    }

    // 4. the run's middle and the margins. An even run's middle falls between two offsets. Where both sides
    // have an edge it is rounded towards 0 (of the two middle offsets, the one nearer 0): the loop that
    // ships, the second-order tracking mode, takes a steady frequency offset in its frequency path and so
    // tracks with no lag, and at OFFSET 0 its data samplers sit half a UI from the crossings that its edge
    // samplers track: 0 is the loop's own centre. The earlier rule (towards the edge that was the less
    // unclean, low when alike) was made for the first-order tracking mode, which lagged the data by about a
    // code at +-1000 ppm; with the loop that ships it moved the centre away from the eye's middle on the
    // evidence of 1,024 bits at each edge, which decides nothing at 1e-12. On the model bench at slow on the
    // code of 2bae2a1 (the model, the firmware on the RTL at -1000 ppm), the sweep found clean -6..5 (edge -7:
    // 21 errors and 5 sync losses in 768 bits; +6: 30 errors and 5 sync losses in 704 bits), rounded the
    // middle -0.5 to -1, where the model's margin at 1e-12 is 0.2677 UI against 0.3242 UI at offset 0. An
    // odd run keeps its one middle. In HR a side clean to the end of the range (at least) has no edge: the
    // run known clean is clean_low..clean_high, the eye reaches at least as far on that side, so its middle
    // is rounded towards that side (both sides open: low). The margins in the mode's UI.
    void set_centre() {
        const int32_t span = rep_.clean_high - rep_.clean_low;  // >= 0
        rep_.centre = rep_.clean_low + span / 2;
        const bool low_open = (rep_.margin_flags & GQ_MARGIN_LOW_AT_LEAST) != 0u;
        const bool high_open = (rep_.margin_flags & GQ_MARGIN_HIGH_AT_LEAST) != 0u;
        if (span % 2 == 1) {
            if (high_open && !low_open)
                ++rep_.centre;
            else if (!high_open && !low_open && rep_.centre < 0)
                ++rep_.centre;  // the middle offsets c and c + 1 with c < 0: c + 1 is nearer 0
        }
        rep_.margin_low_codes = rep_.centre - rep_.clean_low;
        rep_.margin_high_codes = rep_.clean_high - rep_.centre;
        const double ui = static_cast<double>(codes_per_ui(cfg_.mode));
        rep_.margin_low_ui = static_cast<double>(rep_.margin_low_codes) / ui;
        rep_.margin_high_ui = static_cast<double>(rep_.margin_high_codes) / ui;
    }

    // 3-4 in FR: OFFSET moves no sampling point (both roles are ROT3's outputs), so no sweep: OFFSET left at 0,
    // settle_words as at a sweep point, then one count there as the centre's check (final_count: LOCKED gone
    // or an event in it GQ_ERR_LOCK_LOST; unclean GQ_ERR_CENTRE_NOT_CLEAN), the margins not measured.
    gq_status fr_check() {
        rep_.margin_flags |= GQ_MARGIN_NOT_MEASURED;
        wait(cfg_.settle_words);
        return final_count();
    }

    // 4 (end). OFFSET at the centre and read back, the recovery, one more point counted there (final_count);
    // on GQ_OK the lane in mission mode, else the counts left running. A failure here leaves OFFSET at the
    // centre.
    gq_status centre_check() {
        gq_status st = set_offset(rep_.centre);
        if (st == GQ_OK) st = recover();
        if (st != GQ_OK) {
            wr(GQ_REG_CTRL, GQ_CTRL_LOOP_EN);
            return st;
        }
        return final_count();
    }

    // A failure in the sweep (3) or the choice: OFFSET back to 0 (its reset value, inside every range) and
    // the counts left running; the report's centre stays 0.
    void restore() {
        wr(GQ_REG_OFFSET, 0u);
        wr(GQ_REG_CTRL, GQ_CTRL_LOOP_EN);
    }

    const gq_bus &bus_;
    const gq_config &cfg_;
    gq_report &rep_;
    uint32_t basis_bits_ = 0;  // the bits a clean count compares at least: sweep_words words of the mode's bits
};

// snprintf-style text into a buffer of size characters, counting the length the whole text needs.
class Text {
public:
    Text(char *buf, size_t size) : buf_(buf), size_(size) {
        if (buf_ != nullptr && size_ > 0u) buf_[0] = '\0';
    }
    void line(const char *fmt, ...) __attribute__((format(printf, 2, 3))) {
        va_list ap;
        va_start(ap, fmt);
        char *dst = nullptr;
        size_t room = 0;
        if (buf_ != nullptr && len_ < size_) {
            dst = buf_ + len_;
            room = size_ - len_;
        }
        const int n = std::vsnprintf(dst, room, fmt, ap);
        va_end(ap);
        if (n > 0) len_ += static_cast<size_t>(n);
    }
    size_t length() const { return len_; }

private:
    char *buf_;
    size_t size_;
    size_t len_ = 0;
};

}  // namespace

extern "C" {

void gq_default_config(gq_config *cfg) {
    if (cfg == nullptr) return;
    cfg->start_code = 0u;
    cfg->lock_timeout = 4096u;
    cfg->stuck_timeout = 512u;
    cfg->poll_words = 8u;
    cfg->lock_wait_words = 8192u;
    cfg->settle_words = 40u;
    cfg->sweep_words = 64u;
    cfg->mode = GQ_MODE_QR;
    cfg->mode_polls = 16u;
}

gq_status gq_bringup(const gq_bus *bus, const gq_config *cfg, gq_report *report) {
    if (report == nullptr) return GQ_ERR_ARGUMENT;
    std::memset(report, 0, sizeof *report);
    gq_status st = GQ_ERR_ARGUMENT;  // a null bus, configuration or callback
    if (bus == nullptr || cfg == nullptr || bus->read == nullptr || bus->write == nullptr || bus->wait == nullptr)
        st = GQ_ERR_ARGUMENT;
    else if (!config_valid(*cfg))
        st = GQ_ERR_CONFIG;  // a setting out of its range: nothing touched on the bus
    else {
        GQ_TRY {
            Bringup b(*bus, *cfg, *report);
            st = b.run();
        }
        GQ_CATCH_ALL {
            st = GQ_ERR_ARGUMENT;
        }
    }
    report->status = st;
    return st;
}

const char *gq_status_name(gq_status status) {
    switch (status) {
    case GQ_OK: return "GQ_OK";
    case GQ_ERR_ARGUMENT: return "GQ_ERR_ARGUMENT";
    case GQ_ERR_BAD_ID: return "GQ_ERR_BAD_ID";
    case GQ_ERR_BAD_STATUS: return "GQ_ERR_BAD_STATUS";
    case GQ_ERR_STUCK_LANE: return "GQ_ERR_STUCK_LANE";
    case GQ_ERR_LOCK_TIMEOUT: return "GQ_ERR_LOCK_TIMEOUT";
    case GQ_ERR_NO_LOCK: return "GQ_ERR_NO_LOCK";
    case GQ_ERR_LOCK_LOST: return "GQ_ERR_LOCK_LOST";
    case GQ_ERR_NEVER_CLEAN: return "GQ_ERR_NEVER_CLEAN";
    case GQ_ERR_EDGE_LOW: return "GQ_ERR_EDGE_LOW";
    case GQ_ERR_EDGE_HIGH: return "GQ_ERR_EDGE_HIGH";
    case GQ_ERR_CENTRE_NOT_CLEAN: return "GQ_ERR_CENTRE_NOT_CLEAN";
    case GQ_ERR_OFFSET_RANGE: return "GQ_ERR_OFFSET_RANGE";
    case GQ_ERR_MODE_NOT_IN_EFFECT: return "GQ_ERR_MODE_NOT_IN_EFFECT";
    case GQ_ERR_CONFIG: return "GQ_ERR_CONFIG";
    }
    return "unknown";
}

const char *gq_mode_name(uint32_t mode) {
    switch (mode) {
    case GQ_MODE_QR: return "qr";
    case GQ_MODE_HR: return "hr";
    case GQ_MODE_FR: return "fr";
    default: return "unknown";
    }
}

uint32_t gq_codes_per_ui(uint32_t mode) { return codes_per_ui(mode); }

size_t gq_report_text(const gq_report *report, char *buf, size_t size) {
    Text t(buf, size);
    if (report == nullptr) return 0u;
    const gq_report &r = *report;
    t.line("status = %s\n", gq_status_name(r.status));
    t.line("id = 0x%08X\n", static_cast<unsigned>(r.id));
    t.line("last_status = 0x%08X\n", static_cast<unsigned>(r.last_status));
    t.line("lock_words = %u\n", static_cast<unsigned>(r.lock_words));
    t.line("lock_time_reg = %u\n", static_cast<unsigned>(r.lock_time_reg));
    t.line("offset_min = %d\n", static_cast<int>(r.offset_min));
    t.line("offset_max = %d\n", static_cast<int>(r.offset_max));
    t.line("n_points = %u\n", static_cast<unsigned>(r.n_points));
    t.line("clean_low = %d\n", static_cast<int>(r.clean_low));
    t.line("clean_high = %d\n", static_cast<int>(r.clean_high));
    t.line("edge_low = %d\n", static_cast<int>(r.edge_low));
    t.line("edge_high = %d\n", static_cast<int>(r.edge_high));
    t.line("centre = %d\n", static_cast<int>(r.centre));
    if ((r.margin_flags & GQ_MARGIN_NOT_MEASURED) != 0u) {  // FR: no sweep, not a zero
        t.line("margin_low_codes = not_measured\n");
        t.line("margin_high_codes = not_measured\n");
        t.line("margin_low_ui = not_measured\n");
        t.line("margin_high_ui = not_measured\n");
    } else {
        t.line("margin_low_codes = %d\n", static_cast<int>(r.margin_low_codes));
        t.line("margin_high_codes = %d\n", static_cast<int>(r.margin_high_codes));
        t.line("margin_low_ui = %.4f\n", r.margin_low_ui);
        t.line("margin_high_ui = %.4f\n", r.margin_high_ui);
    }
    // what a margin is: offsets with 0 errors in one point's bits, which bounds the error rate there below
    // -ln(0.05) / bits at 95 % confidence (the rule of three: 2.93e-03 for the default 1,024), not 1e-12
    if ((r.margin_flags & GQ_MARGIN_NOT_MEASURED) != 0u || r.margin_basis_bits == 0u)
        t.line("margin_basis = not_measured\n");
    else
        t.line("margin_basis = 0 errors in %u bits a point (an error rate below %.2e at 95 %% confidence, "
               "not 1e-12)\n",
               static_cast<unsigned>(r.margin_basis_bits), kLn20 / static_cast<double>(r.margin_basis_bits));
    t.line("centre_errors = %u\n", static_cast<unsigned>(r.centre_errors));
    t.line("centre_bits = %u\n", static_cast<unsigned>(r.centre_bits));
    t.line("centre_engaged = %u\n", static_cast<unsigned>(r.centre_engaged));
    t.line("centre_released = %u\n", static_cast<unsigned>(r.centre_released));
    t.line("centre_freq = %d\n", static_cast<int>(r.centre_freq));
    t.line("words_total = %u\n", static_cast<unsigned>(r.words_total));
    t.line("zero_checks = %u\n", static_cast<unsigned>(r.zero_checks));
    if (r.zero_checks != 0u) {
        const gq_point &z = r.zero_check;
        t.line("zero_check = clean %u, errors %u, bits %u, sync_losses %u, words_at_start %u, engaged %u, "
               "released %u, freq %d\n",
               static_cast<unsigned>(z.clean), static_cast<unsigned>(z.errors), static_cast<unsigned>(z.bits),
               static_cast<unsigned>(z.sync_losses), static_cast<unsigned>(z.words_at_start),
               static_cast<unsigned>(z.engaged), static_cast<unsigned>(z.released), static_cast<int>(z.freq));
    }
    if (r.mode != GQ_MODE_QR || r.margin_flags != 0u) {  // the lower modes' lines (a QR report's text as before)
        const uint32_t f = r.margin_flags;
        t.line("mode = %s\n", gq_mode_name(r.mode));
        t.line("mode_reg = 0x%08X\n", static_cast<unsigned>(r.mode_reg));
        t.line("mode_words = %u\n", static_cast<unsigned>(r.mode_words));
        t.line("codes_per_ui = %u\n", static_cast<unsigned>(codes_per_ui(r.mode)));
        t.line("margin_not_measured = %u\n", (f & GQ_MARGIN_NOT_MEASURED) ? 1u : 0u);
        t.line("margin_low_at_least = %u\n", (f & GQ_MARGIN_LOW_AT_LEAST) ? 1u : 0u);
        t.line("margin_high_at_least = %u\n", (f & GQ_MARGIN_HIGH_AT_LEAST) ? 1u : 0u);
    }
    const uint32_t n = (r.n_points < GQ_MAX_OFFSETS) ? r.n_points : GQ_MAX_OFFSETS;
    for (uint32_t i = 0; i < n; ++i) {
        const gq_point &p = r.points[i];
        t.line("point[%d] = clean %u, errors %u, bits %u, sync_losses %u, words_at_start %u, engaged %u, "
               "released %u, freq %d, counts %u\n",
               static_cast<int>(p.offset), static_cast<unsigned>(p.clean), static_cast<unsigned>(p.errors),
               static_cast<unsigned>(p.bits), static_cast<unsigned>(p.sync_losses),
               static_cast<unsigned>(p.words_at_start), static_cast<unsigned>(p.engaged),
               static_cast<unsigned>(p.released), static_cast<int>(p.freq), static_cast<unsigned>(p.counts));
    }
    return t.length();
}

uint32_t gq_read(const gq_bus *bus, uint32_t addr) {
    if (bus == nullptr || bus->read == nullptr) return 0u;
    uint32_t v = 0u;
    GQ_TRY {
        v = bus->read(bus->ctx, addr);
    }
    GQ_CATCH_ALL {
        v = 0u;
    }
    return v;
}

void gq_write(const gq_bus *bus, uint32_t addr, uint32_t value) {
    if (bus == nullptr || bus->write == nullptr) return;
    GQ_TRY {
        bus->write(bus->ctx, addr, value);
    }
    GQ_CATCH_ALL {
    }
}

}  // extern "C"
