// test_fw.cpp: the bring-up firmware's test runner, on the register fake (reg_fake.h).
//
// One test a case, each run in its own child process so that a crash fails that test and the others still
// run. Prints 'PASS name' or 'FAIL name' with the failed checks, and closes with exactly
// 'fw tests: N passed, M failed'; exits 1 when M > 0.
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>

#include "giquart_fw.h"
#include "reg_fake.h"

namespace {

int g_failed_checks = 0;

#define CHECK(cond)                                                                   \
    do {                                                                              \
        if (!(cond)) {                                                                \
            ++g_failed_checks;                                                        \
            std::printf("  check failed (line %d): %s\n", __LINE__, #cond);          \
        }                                                                             \
    } while (0)

#define CHECK_EQ(a, b)                                                                              \
    do {                                                                                            \
        const long long va_ = static_cast<long long>(a), vb_ = static_cast<long long>(b);           \
        if (va_ != vb_) {                                                                           \
            ++g_failed_checks;                                                                      \
            std::printf("  check failed (line %d): %s == %s (%lld != %lld)\n", __LINE__, #a, #b, va_, \
                        vb_);                                                                       \
        }                                                                                           \
    } while (0)

#define CHECK_NEAR(a, b)                                                                              \
    do {                                                                                              \
        const double va_ = (a), vb_ = (b);                                                            \
        if (std::fabs(va_ - vb_) > 1e-12) {                                                           \
            ++g_failed_checks;                                                                        \
            std::printf("  check failed (line %d): %s == %s (%.6f != %.6f)\n", __LINE__, #a, #b, va_, vb_); \
        }                                                                                             \
    } while (0)

gq_config defaults() {
    gq_config c;
    gq_default_config(&c);
    return c;
}

gq_status run(RegFake &f, const gq_config &cfg, gq_report &r) {
    const gq_bus b = f.bus();
    return gq_bringup(&b, &cfg, &r);
}

// The report's text in a buffer big enough for any report.
struct Text {
    char buf[8192];
    size_t len;
    explicit Text(const gq_report &r) { len = gq_report_text(&r, buf, sizeof buf); }
    bool has(const char *line) const { return std::strstr(buf, line) != nullptr; }
    bool starts(const char *line) const { return std::strncmp(buf, line, std::strlen(line)) == 0; }
};

// The status is returned, stored in the report, named, and first in the text.
void check_status(const gq_report &r, gq_status got, gq_status want) {
    CHECK_EQ(got, want);
    CHECK_EQ(r.status, want);
    char first[64];
    std::snprintf(first, sizeof first, "status = %s\n", gq_status_name(want));
    const Text t(r);
    if (!t.starts(first)) {
        ++g_failed_checks;
        std::printf("  check failed: the text does not start with '%s' but '%.40s'\n", gq_status_name(want), t.buf);
    }
}

int count_lines(const char *s, const char *prefix) {
    int n = 0;
    const size_t k = std::strlen(prefix);
    for (const char *p = s; *p;) {
        if (std::strncmp(p, prefix, k) == 0) ++n;
        const char *nl = std::strchr(p, '\n');
        if (!nl) break;
        p = nl + 1;
    }
    return n;
}

// The outward sweep's order on an eye lo..hi holding 0, inside the range: 0, +1 .. hi + 1, -1 .. lo - 1.
int outward_order(int32_t lo, int32_t hi, int32_t *out) {
    int n = 0;
    for (int32_t o = 0; o <= hi + 1; ++o) out[n++] = o;
    for (int32_t o = -1; o >= lo - 1; --o) out[n++] = o;
    return n;
}

// Words of one recovery: settle_words, then polls of poll_words until relock clean words have passed at
// the offset returned to (0 when LOCKED was kept).
uint32_t recovery_words(const gq_config &cfg, bool lock_dropped, uint32_t relock) {
    uint32_t w = cfg.settle_words;
    if (lock_dropped)
        while (w < relock) w += cfg.poll_words;
    return w;
}

// A good bring-up on the eye lo..hi (holding 0) with the given settings: every figure of the report. With
// drop, the fake drops LOCKED at every unclean offset and regains it after relock clean words. Between the
// sides the return to 0: its recovery (rec words), then one count at 0 (zero_check, sweep_words), clean.
void check_good(int32_t lo, int32_t hi, const gq_config &cfg, uint32_t lock_after, int32_t centre,
                int32_t mlow, int32_t mhigh, bool drop = false, uint32_t relock = 24) {
    RegFake f;
    f.set_eye(lo, hi);
    f.lock_after = lock_after;
    f.lose_lock_unclean = drop;
    f.relock_words = relock;
    gq_report r;
    const gq_status st = run(f, cfg, r);
    check_status(r, st, GQ_OK);
    const uint32_t lock_words = ((lock_after + cfg.poll_words - 1) / cfg.poll_words) * cfg.poll_words;
    const uint32_t per_point = cfg.settle_words + cfg.sweep_words;
    const uint32_t rec = recovery_words(cfg, drop, relock);
    int32_t order[GQ_MAX_OFFSETS];
    const int n = outward_order(lo, hi, order);
    CHECK_EQ(r.id, GQ_ID_VALUE);
    CHECK_EQ(r.lock_words, lock_words);
    // LOCK_TIME counts from the edge that leaves START, GQ_START_WORDS after the SEQ_START write (the fake as
    // rtl/sequencer.sv)
    CHECK_EQ(r.lock_time_reg, lock_after - GQ_START_WORDS);
    CHECK_EQ(r.offset_min, -24);
    CHECK_EQ(r.offset_max, 13);
    CHECK_EQ(r.n_points, static_cast<uint32_t>(n));
    const int n_high = hi + 2;  // 0 .. hi + 1
    for (int i = 0; i < n && i < static_cast<int>(r.n_points); ++i) {
        const gq_point &p = r.points[i];
        const int32_t o = order[i];
        const bool in = o >= lo && o <= hi;
        CHECK_EQ(p.offset, o);
        CHECK_EQ(p.clean, in ? 1u : 0u);
        CHECK_EQ(p.bits, cfg.sweep_words * 16u);
        CHECK_EQ(p.errors, in ? 0u : cfg.sweep_words * f.errors_per_word);
        CHECK_EQ(p.sync_losses, 0u);
        // the return to 0, its recovery and the count at 0 come between the high side and the low side
        CHECK_EQ(p.words_at_start, lock_words + static_cast<uint32_t>(i) * per_point +
                                       (i >= n_high ? rec + cfg.sweep_words : 0u));
        // the tracking mode, read after each count: engaged wherever the sequencer is in TRACK (HOLDOFF set
        // after lock, the fake's loop not released, FREQ its knob 0); with drop an unclean point has lost
        // the lock before its read, so none of the three is set there
        CHECK_EQ(p.counts, 1u);  // LOCKED held, or gone at an unclean point: one count
        CHECK_EQ(p.engaged, (!drop || in) ? 1u : 0u);
        CHECK_EQ(p.released, 0u);
        CHECK_EQ(p.freq, 0);
    }
    // the count at 0 after the return: one, clean, after the recovery (in TRACK: engaged)
    CHECK_EQ(r.zero_checks, 1u);
    CHECK_EQ(r.zero_check.engaged, 1u);
    CHECK_EQ(r.zero_check.released, 0u);
    CHECK_EQ(r.zero_check.offset, 0);
    CHECK_EQ(r.zero_check.clean, 1u);
    CHECK_EQ(r.zero_check.errors, 0u);
    CHECK_EQ(r.zero_check.bits, cfg.sweep_words * 16u);
    CHECK_EQ(r.zero_check.words_at_start, lock_words + static_cast<uint32_t>(n_high) * per_point + rec);
    CHECK_EQ(r.margin_basis_bits, cfg.sweep_words * 16u);
    CHECK_EQ(r.clean_low, lo);
    CHECK_EQ(r.clean_high, hi);
    CHECK_EQ(r.edge_low, lo - 1);
    CHECK_EQ(r.edge_high, hi + 1);
    CHECK_EQ(r.centre, centre);
    CHECK_EQ(r.margin_low_codes, mlow);
    CHECK_EQ(r.margin_high_codes, mhigh);
    CHECK_NEAR(r.margin_low_ui, mlow / 16.0);
    CHECK_NEAR(r.margin_high_ui, mhigh / 16.0);
    CHECK_EQ(r.centre_errors, 0u);
    CHECK_EQ(r.centre_bits, cfg.sweep_words * 16u);
    CHECK_EQ(r.words_total, lock_words + static_cast<uint32_t>(n) * per_point + rec + cfg.sweep_words + rec +
                                cfg.sweep_words);
    CHECK_EQ(r.words_total, f.words_waited);
    CHECK(r.last_status & GQ_ST_LOCKED);
    // the registers as the firmware left them: mission mode, CTRL 0x0D (LOOP_EN, STATS_OFF, CHK_OFF) as its last
    // CTRL write, IRQ_STATUS 0 (the lock's event, and with drop the losses and relocks, cleared)
    CHECK_EQ(f.offset_reg, centre);
    CHECK_EQ(GQ_CTRL_MISSION, 0x0Du);
    CHECK_EQ(f.ctrl_reg, 0x0Du);
    CHECK_EQ(f.ctrl_last_write, 0x0Du);
    CHECK_EQ(f.irq_status, 0u);
    CHECK_EQ(f.start_code_reg, cfg.start_code);
    CHECK_EQ(f.lock_timeout_reg, cfg.lock_timeout);
    CHECK_EQ(f.stuck_timeout_reg, cfg.stuck_timeout);
    CHECK_EQ(f.irq_cleared, 0xFu);
    // the tracking mode: LOOP_CFG = HOLDOFF once, right after lock (in track), before the first sweep point
    CHECK_EQ(f.loop_cfg_reg, GQ_LOOP_CFG_HOLDOFF);
    CHECK_EQ(f.loop_cfg_writes, 1u);
    CHECK_EQ(f.loop_cfg_at_words, lock_words);
    CHECK_EQ(f.loop_cfg_at_state, 2u);
    CHECK_EQ(f.resets, 1u);
    CHECK_EQ(f.seq_starts, 1u);
    CHECK_EQ(f.cnt_clears, static_cast<uint32_t>(n) + 2u);  // the points, the count at 0, the centre's
    CHECK_EQ(f.unfrozen_count_reads, 0u);  // ERR_COUNT and BIT_COUNT read together, frozen
    CHECK_EQ(f.loop_cfg_reads, static_cast<uint32_t>(n) + 2u);  // LOOP_CFG read after every count
    // the clamp probed at both ends, then 0; the high side, 0 again, the low side, the centre
    CHECK_EQ(f.offset_writes, 3u + static_cast<uint32_t>(n) + 2u);
    CHECK_EQ(f.offset_log[0], -24);
    CHECK_EQ(f.offset_log[1], 13);
    CHECK_EQ(f.offset_log[2], 0);
    for (int i = 0; i < n_high; ++i) CHECK_EQ(f.offset_log[3 + i], order[i]);
    CHECK_EQ(f.offset_log[3 + n_high], 0);
    for (int i = n_high; i < n; ++i) CHECK_EQ(f.offset_log[4 + i], order[i]);
    CHECK_EQ(f.offset_log[4 + n], centre);
    // the text: figures and one line a point
    const Text t(r);
    char line[96];
    std::snprintf(line, sizeof line, "\ncentre = %d\n", static_cast<int>(centre));
    CHECK(t.has(line));
    std::snprintf(line, sizeof line, "\nedge_low = %d\n", static_cast<int>(lo - 1));
    CHECK(t.has(line));
    std::snprintf(line, sizeof line, "\nedge_high = %d\n", static_cast<int>(hi + 1));
    CHECK(t.has(line));
    std::snprintf(line, sizeof line, "\nmargin_low_ui = %.4f\n", mlow / 16.0);
    CHECK(t.has(line));
    std::snprintf(line, sizeof line, "\nmargin_high_ui = %.4f\n", mhigh / 16.0);
    CHECK(t.has(line));
    std::snprintf(line, sizeof line, "\nwords_total = %u\n", static_cast<unsigned>(r.words_total));
    CHECK(t.has(line));
    CHECK_EQ(count_lines(t.buf, "point["), n);
    std::snprintf(line, sizeof line, "\npoint[%d] = clean 0, ", static_cast<int>(lo - 1));
    CHECK(t.has(line));
    CHECK(t.has("\noffset_min = -24\n"));
    CHECK(t.has("\noffset_max = 13\n"));
    CHECK(t.has("\nzero_checks = 1\n"));
    CHECK(t.has("\nzero_check = clean 1, errors 0, "));
    std::snprintf(line, sizeof line, "\nmargin_basis = 0 errors in %u bits a point (an error rate below ",
                  static_cast<unsigned>(cfg.sweep_words * 16u));
    CHECK(t.has(line));
}

// ---------------------------------------------------------------------------------------------------
// good bring-ups

void test_good_eye_even_asymmetric() {
    // clean -9..4 (14 offsets): edges -10 and 5, centre -2 (the even run's middle -2.5 rounded towards 0, the
    // loop's own centre), margins 7/6;
    // LOCKED kept throughout: 104 + 16 x 104 + (40 + 64) + 40 + 64 = 1,976 words (the return's recovery and its
    // count at 0, then the centre's recovery and count)
    check_good(-9, 4, defaults(), 100, -2, 7, 6);
    RegFake f;
    f.set_eye(-9, 4);
    gq_report r;
    run(f, defaults(), r);
    CHECK_EQ(r.words_total, 1976u);
    // the basis as a bound: -ln(0.05) / 1024 = 2.93e-3 at 95 % confidence (the rule of three)
    CHECK(Text(r).has("\nmargin_basis = 0 errors in 1024 bits a point (an error rate below 2.93e-03 at 95 % "
                      "confidence, not 1e-12)\n"));
}

void test_good_eye_lock_dropped_at_edges() {
    // clean -9..4 (centre -2, margins 7/6, as above), LOCKED dropped at both edges and regained 60 clean
    // words later: each recovery is
    // 40 + 3 polls of 8 = 64 words; 104 + 16 x 104 + (64 + 64) + 64 + 64 = 2,024 words
    check_good(-9, 4, defaults(), 100, -2, 7, 6, true, 60);
    RegFake f;
    f.set_eye(-9, 4);
    f.lose_lock_unclean = true;
    f.relock_words = 60;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.words_total, 2024u);
    CHECK_EQ(r.points[5].offset, 5);  // edge_high, lock lost there and accepted
    CHECK_EQ(r.points[15].offset, -10);
    CHECK_EQ(r.last_status & GQ_ST_LOCKED, GQ_ST_LOCKED);
}

void test_good_eye_odd_other_settings() {
    // clean -2..10 (13 offsets): edges -3 and 11, centre 4, margins 6/6; settings away from the defaults,
    // LOCKED dropped at the edges and regained after 30 clean words (4 + 6 polls of 5 = 34 words)
    gq_config c = defaults();
    c.start_code = 17;
    c.lock_timeout = 3000;
    c.stuck_timeout = 300;
    c.poll_words = 5;
    c.settle_words = 4;
    c.sweep_words = 32;
    check_good(-2, 10, c, 23, 4, 6, 6, true, 30);
}

void test_sweep_order() {
    // clean -3..6: points 0, 1 .. 7 (edge_high), -1 .. -4 (edge_low); OFFSET back to 0 between the sides
    RegFake f;
    f.set_eye(-3, 6);
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    const int32_t want[] = {0, 1, 2, 3, 4, 5, 6, 7, -1, -2, -3, -4};
    CHECK_EQ(r.n_points, 12u);
    for (int i = 0; i < 12; ++i) CHECK_EQ(r.points[i].offset, want[i]);
    const int32_t writes[] = {-24, 13, 0, 0, 1, 2, 3, 4, 5, 6, 7, 0, -1, -2, -3, -4, 1};
    CHECK_EQ(f.offset_writes, 17u);
    for (int i = 0; i < 17; ++i) CHECK_EQ(f.offset_log[i], writes[i]);
    CHECK_EQ(r.centre, 1);  // -3 + 9 / 2
    CHECK_EQ(r.points[8].words_at_start, 104u + 8u * 104u + 40u + 64u);  // after the return to 0 and its count
}

void test_fallback_eye_high_side() {
    // clean 3..12 (all above 0, 0 unclean): the whole range after 0's point: 0, -24 .. -1, 1 .. 13 (38
    // points); centre 7, margins 4/5, edges 2 and 13 (OFFSET_MAX unclean); 104 + 38 x 104 + 40 + 64 words
    RegFake f;
    f.set_eye(3, 12);
    f.lock_after = 64;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.n_points, 38u);
    CHECK_EQ(r.points[0].offset, 0);
    CHECK_EQ(r.points[0].clean, 0u);
    for (int i = 1; i <= 24; ++i) CHECK_EQ(r.points[i].offset, -25 + i);
    for (int i = 25; i < 38; ++i) CHECK_EQ(r.points[i].offset, i - 24);
    for (int i = 0; i < 38; ++i) {
        const int32_t o = r.points[i].offset;
        CHECK_EQ(r.points[i].clean, (o >= 3 && o <= 12) ? 1u : 0u);
        CHECK_EQ(r.points[i].words_at_start, 64u + static_cast<uint32_t>(i) * 104u);
    }
    CHECK_EQ(r.clean_low, 3);
    CHECK_EQ(r.clean_high, 12);
    CHECK_EQ(r.edge_low, 2);
    CHECK_EQ(r.edge_high, 13);
    CHECK_EQ(r.centre, 7);
    CHECK_EQ(r.margin_low_codes, 4);
    CHECK_EQ(r.margin_high_codes, 5);
    CHECK_EQ(r.centre_bits, 1024u);
    CHECK_EQ(r.words_total, 64u + 38u * 104u + 40u + 64u);
    CHECK_EQ(r.words_total, f.words_waited);
    CHECK_EQ(f.offset_writes, 3u + 38u + 1u);  // no return to 0 before the fallback
    CHECK_EQ(f.offset_log[3], 0);
    CHECK_EQ(f.offset_log[4], -24);
    CHECK_EQ(f.offset_log[41], 7);
    CHECK_EQ(f.offset_reg, 7);
    CHECK_EQ(f.cnt_clears, 39u);
}

// The shortest runs: two clean offsets, their middle +0.5 (0..1) or -0.5 (-1..0), rounded towards 0 (the
// loop's own centre) either way: centre 0, margins 0/1 or 1/0 codes; then single clean offsets.
void test_short_runs_and_single_offsets() {
    for (int k = 0; k < 2; ++k) {
        const int32_t lo = k == 0 ? 0 : -1, hi = lo + 1;  // two clean offsets
        RegFake f;
        f.set_eye(lo, hi);
        gq_report r;
        const gq_status st = run(f, defaults(), r);
        check_status(r, st, GQ_OK);
        CHECK_EQ(r.centre, 0);
        CHECK_EQ(r.margin_low_codes, k == 0 ? 0 : 1);
        CHECK_EQ(r.margin_high_codes, k == 0 ? 1 : 0);
        CHECK_NEAR(r.margin_low_ui, k == 0 ? 0.0 : 0.0625);
        CHECK_NEAR(r.margin_high_ui, k == 0 ? 0.0625 : 0.0);
    }
    // a single clean offset at 0: centre on it, no margin
    {
        RegFake f;
        f.set_eye(0, 0);
        gq_report r;
        check_status(r, run(f, defaults(), r), GQ_OK);
        CHECK_EQ(r.centre, 0);
        CHECK_EQ(r.n_points, 3u);  // 0, 1, -1
        CHECK_EQ(r.edge_low, -1);
        CHECK_EQ(r.edge_high, 1);
    }
    // a single clean offset away from 0 (the fallback): centre on it, no margin
    RegFake f;
    f.set_eye(5, 5);
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.centre, 5);
    CHECK_EQ(r.margin_low_codes, 0);
    CHECK_EQ(r.margin_high_codes, 0);
    CHECK_EQ(r.edge_low, 4);
    CHECK_EQ(r.edge_high, 6);
}

void test_fallback_tie_takes_low_run() {
    // 0 unclean; two runs of 6: -20..-15 and 2..7; the low one is chosen. LOCKED dropped at every unclean
    // offset and regained within the first clean point
    RegFake f;
    f.set_eye(-20, 7);
    for (int o = -14; o <= 1; ++o) f.set_point(o, RegFake::ERRORS);
    f.lose_lock_unclean = true;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.n_points, 38u);
    CHECK_EQ(r.clean_low, -20);
    CHECK_EQ(r.clean_high, -15);
    CHECK_EQ(r.edge_low, -21);
    CHECK_EQ(r.edge_high, -14);
    // the even run's middle -17.5 rounded towards 0 (edges at both ends): centre -17, margins 3/2
    CHECK_EQ(r.centre, -17);
    CHECK_EQ(r.margin_low_codes, 3);
    CHECK_EQ(r.margin_high_codes, 2);
    CHECK_EQ(f.offset_reg, -17);
}

void test_fallback_longer_high_run_wins() {
    // 0 unclean; -20..-16 (5) against 2..7 (6): the longer, higher one; its middle 4.5 rounded towards 0:
    // centre 4, margins 2/3
    RegFake f;
    f.set_eye(-20, 7);
    for (int o = -15; o <= 1; ++o) f.set_point(o, RegFake::ERRORS);
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.clean_low, 2);
    CHECK_EQ(r.clean_high, 7);
    CHECK_EQ(r.edge_low, 1);
    CHECK_EQ(r.edge_high, 8);
    CHECK_EQ(r.centre, 4);
    CHECK_EQ(r.margin_low_codes, 2);
    CHECK_EQ(r.margin_high_codes, 3);
}

void test_clean_needs_sync_and_bits() {
    // inside the eye -9..4, offset -2 is made unclean without an error: by a sync loss, by no sync at all,
    // by no bit compared while in sync, by a checker that syncs one word late in the count (1,008 bits of the
    // basis's 1,024, in sync at the end, no loss); the low side ends there
    const RegFake::Point kinds[] = {RegFake::SYNC_LOST, RegFake::NO_SYNC, RegFake::NO_BITS, RegFake::LATE_SYNC};
    for (int k = 0; k < 4; ++k) {
        RegFake f;
        f.set_eye(-9, 4);
        f.set_point(-2, kinds[k]);
        gq_report r;
        check_status(r, run(f, defaults(), r), GQ_OK);
        CHECK_EQ(r.n_points, 8u);  // 0 .. 5, -1, -2
        const gq_point &p = r.points[7];
        CHECK_EQ(p.offset, -2);
        CHECK_EQ(p.clean, 0u);
        CHECK_EQ(p.errors, 0u);
        CHECK_EQ(p.sync_losses, k == 0 ? 1u : 0u);
        CHECK_EQ(p.bits, k == 0 ? 1024u : (k == 3 ? 1008u : 0u));
        CHECK_EQ(r.clean_low, -1);
        CHECK_EQ(r.clean_high, 4);
        CHECK_EQ(r.edge_low, -2);
        // the run -1..4 is even: its middle 1.5 rounded towards 0, whatever made the low edge unclean
        CHECK_EQ(r.centre, 1);
        CHECK_EQ(r.margin_low_codes, 2);
        CHECK_EQ(r.margin_high_codes, 3);
    }
}

// Where both sides have an edge, an even run's middle goes to the one of its two middle offsets nearer 0
// (the loop's own centre: the tracking mode that ships has no lag, and at OFFSET 0 its data samplers sit
// half a UI from the crossings), whichever edge was the cleaner: edges alike, the high edge nearly clean
// (1 error a word), the low edge nearly clean, and the high one with a sync loss against errors at the low
// one, all give the same centre. Middles -0.5, +0.5, -2.5 and +2.5 give 0, 0, -2 and 2.
void test_even_run_rounds_towards_zero() {
    struct Case {
        int32_t lo, hi, centre, mlow, mhigh;
    };
    const Case cases[] = {
        {-6, 5, 0, 6, 5},   // 12 offsets, middle -0.5: 0 (the rule before took -1 on the cleaner low edge)
        {-5, 6, 0, 5, 6},   // middle +0.5: 0 (before: 1 on the cleaner high edge)
        {-8, 3, -2, 6, 5},  // middle -2.5: -2, not -3
        {-3, 8, 2, 5, 6},   // middle +2.5: 2, not 3
    };
    for (const Case &c : cases) {
        for (int k = 0; k < 4; ++k) {
            RegFake f;
            f.set_eye(c.lo, c.hi);
            if (k == 1) f.set_point_errors(c.hi + 1, 1);  // the high edge the cleaner
            if (k == 2) f.set_point_errors(c.lo - 1, 1);  // the low edge the cleaner
            if (k == 3) f.set_point(c.hi + 1, RegFake::SYNC_LOST);  // high: a sync loss, no error
            gq_report r;
            check_status(r, run(f, defaults(), r), GQ_OK);
            CHECK_EQ(r.edge_low, c.lo - 1);
            CHECK_EQ(r.edge_high, c.hi + 1);
            CHECK_EQ(r.centre, c.centre);
            CHECK_EQ(r.margin_low_codes, c.mlow);
            CHECK_EQ(r.margin_high_codes, c.mhigh);
            CHECK_NEAR(r.margin_low_ui, c.mlow / 16.0);
            CHECK_NEAR(r.margin_high_ui, c.mhigh / 16.0);
            CHECK_EQ(f.offset_reg, c.centre);
        }
    }
}

// An odd run has one middle, whatever its edges: -6..6 (13 offsets) centre 0 with either edge the
// cleaner; -7..3 (11 offsets) centre -2, not moved towards 0 (margins 5/5).
void test_odd_run_takes_its_middle() {
    for (int k = 0; k < 2; ++k) {
        RegFake f;
        f.set_eye(-6, 6);
        f.set_point_errors(k == 0 ? 7 : -7, 1);
        gq_report r;
        check_status(r, run(f, defaults(), r), GQ_OK);
        CHECK_EQ(r.centre, 0);
        CHECK_EQ(r.margin_low_codes, 6);
        CHECK_EQ(r.margin_high_codes, 6);
    }
    RegFake f;
    f.set_eye(-7, 3);
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.centre, -2);
    CHECK_EQ(r.margin_low_codes, 5);
    CHECK_EQ(r.margin_high_codes, 5);
}

void test_no_reset_callback() {
    RegFake f;
    f.set_eye(-9, 4);
    const gq_bus b = f.bus_without_reset();
    const gq_config c = defaults();
    gq_report r;
    check_status(r, gq_bringup(&b, &c, &r), GQ_OK);
    CHECK_EQ(f.resets, 0u);
    CHECK_EQ(r.centre, -2);  // -9..4's middle -2.5 rounded towards 0
}

void test_minor_version_accepted() {
    RegFake f;
    f.set_eye(-9, 4);
    f.id = 0x475101A7u;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.id, 0x475101A7u);
}

void test_lock_at_the_firmware_limit() {
    // LOCKED on the very poll that ends lock_wait_words: a lock, not a time-out; likewise in a recovery
    RegFake f;
    f.set_eye(-9, 4);
    f.lock_after = 1000;
    gq_config c = defaults();
    c.lock_wait_words = 1000;
    gq_report r;
    check_status(r, run(f, c, r), GQ_OK);
    CHECK_EQ(r.lock_words, 1000u);
    RegFake g;
    g.set_eye(-9, 4);
    g.lose_lock_unclean = true;
    g.relock_words = 40 + 200;  // regained on the recovery's last poll; the count at 0 after it still taken
    c = defaults();
    c.lock_wait_words = 200;
    check_status(r, run(g, c, r), GQ_OK);
    CHECK_EQ(r.zero_checks, 1u);
    CHECK_EQ(r.words_total, 104u + 16u * 104u + 240u + 64u + 240u + 64u);
}

void test_config_bounds_accepted() {
    RegFake f;
    f.set_eye(-9, 4);
    gq_config c = defaults();
    c.start_code = 63;
    c.lock_timeout = 65535;
    c.stuck_timeout = 65535;
    c.poll_words = 1;
    c.settle_words = 1;
    c.sweep_words = 1;
    gq_report r;
    check_status(r, run(f, c, r), GQ_OK);
    CHECK_EQ(f.start_code_reg, 63u);
    CHECK_EQ(f.lock_timeout_reg, 65535u);
    CHECK_EQ(r.lock_words, 100u);
    CHECK_EQ(r.points[0].bits, 16u);
    CHECK_EQ(r.words_total, 100u + 16u * 2u + (1u + 1u) + 1u + 1u);  // the return's settle and count at 0
}

// ---------------------------------------------------------------------------------------------------
// errors, each by its own fault

void test_err_argument_null() {
    RegFake f;
    const gq_config c = defaults();
    gq_report r;
    CHECK_EQ(gq_bringup(nullptr, &c, &r), GQ_ERR_ARGUMENT);
    CHECK_EQ(r.status, GQ_ERR_ARGUMENT);
    const gq_bus b = f.bus();
    check_status(r, gq_bringup(&b, nullptr, &r), GQ_ERR_ARGUMENT);
    CHECK_EQ(gq_bringup(&b, &c, nullptr), GQ_ERR_ARGUMENT);
    for (int k = 0; k < 3; ++k) {
        gq_bus bb = f.bus();
        if (k == 0) bb.read = nullptr;
        if (k == 1) bb.write = nullptr;
        if (k == 2) bb.wait = nullptr;
        check_status(r, gq_bringup(&bb, &c, &r), GQ_ERR_ARGUMENT);
        CHECK_EQ(r.words_total, 0u);
    }
    CHECK_EQ(f.reads + f.writes + f.waits + f.resets, 0u);  // nothing touched
}

// Each setting below its range, above it (the GQ_MAX_ limits plus 1) and at 0xFFFFFFFF: GQ_ERR_CONFIG (not
// GQ_ERR_ARGUMENT, a null pointer's), nothing touched on the bus.
void test_err_config() {
    for (int k = 0; k < 25; ++k) {
        RegFake f;
        gq_config c = defaults();
        switch (k) {
        case 13: c.poll_words = GQ_MAX_POLL_WORDS + 1u; break;
        case 14: c.lock_wait_words = GQ_MAX_LOCK_WAIT_WORDS + 1u; break;
        case 15: c.settle_words = GQ_MAX_SETTLE_WORDS + 1u; break;
        case 16: c.sweep_words = GQ_MAX_SWEEP_WORDS + 1u; break;
        case 17: c.mode_polls = GQ_MAX_MODE_POLLS + 1u; break;
        case 18: c.poll_words = 0xFFFFFFFFu; break;
        case 19: c.lock_wait_words = 0xFFFFFFFFu; break;
        case 20: c.settle_words = 0xFFFFFFFFu; break;
        case 21: c.sweep_words = 0xFFFFFFFFu; break;
        case 22: c.mode_polls = 0xFFFFFFFFu; break;
        case 23: c.lock_timeout = 0xFFFFFFFFu; break;
        case 24: c.stuck_timeout = 0xFFFFFFFFu; break;
        case 10: c.mode = 3; break;
        case 11: c.mode = 0xFFFFFFFFu; break;
        case 12: c.mode_polls = 0; break;
        case 0: c.start_code = 64; break;
        case 1: c.lock_timeout = 0; break;
        case 2: c.lock_timeout = 65536; break;
        case 3: c.stuck_timeout = 0; break;
        case 4: c.stuck_timeout = 65536; break;
        case 5: c.poll_words = 0; break;
        case 6: c.lock_wait_words = 0; break;
        case 7: c.settle_words = 0; break;
        case 8: c.sweep_words = 0; break;
        case 9: c.start_code = 0xFFFFFFFFu; break;
        }
        gq_report r;
        check_status(r, run(f, c, r), GQ_ERR_CONFIG);
        CHECK_EQ(f.reads + f.writes + f.waits + f.resets, 0u);
    }
    // the limits as the header states them
    CHECK_EQ(GQ_MAX_TIMEOUT, 65535u);
    CHECK_EQ(GQ_MAX_POLL_WORDS, 65535u);
    CHECK_EQ(GQ_MAX_LOCK_WAIT_WORDS, 16777216u);
    CHECK_EQ(GQ_MAX_SETTLE_WORDS, 1048576u);
    CHECK_EQ(GQ_MAX_SWEEP_WORDS, 16777216u);
    CHECK_EQ(GQ_MAX_MODE_POLLS, 4096u);
}

void test_err_argument_throwing_callback() {
    RegFake f;
    f.throw_on_wait = true;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_ARGUMENT);
}

void test_err_bad_id() {
    const uint32_t ids[] = {0x00000000u, 0xFFFFFFFFu, 0x47510200u, 0x47520100u, 0x12345678u};
    for (uint32_t id : ids) {
        RegFake f;
        f.id = id;
        gq_report r;
        check_status(r, run(f, defaults(), r), GQ_ERR_BAD_ID);
        CHECK_EQ(r.id, id);
        CHECK_EQ(f.seq_starts, 0u);
        CHECK_EQ(f.writes, 0u);  // nothing written to a block that is not giquart
        CHECK_EQ(r.words_total, 0u);
    }
}

void test_err_bad_status_high_bit() {
    RegFake f;
    f.status_or = 1u << 12;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_BAD_STATUS);
    CHECK(r.last_status & (1u << 12));
    CHECK_EQ(r.words_total, 8u);  // the first STATUS read, poll_words after SEQ_START, ends it
}

void test_err_bad_status_locked_in_acquire() {
    RegFake f;
    f.locked_outside_track = true;
    f.status_fault_from = 2;  // the first read (acquire, at 8 words) clean, the second (acquire) LOCKED
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_BAD_STATUS);
    CHECK_EQ(r.last_status & 0x7u, 0x5u);
    CHECK_EQ(r.words_total, 16u);
}

void test_err_bad_status_flag_outside_error() {
    RegFake f;
    f.flag_outside_error = true;
    f.status_fault_from = 3;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_BAD_STATUS);  // not GQ_ERR_STUCK_LANE
    CHECK_EQ(r.last_status & 0x1Fu, 0x09u);
    CHECK_EQ(r.words_total, 24u);  // the third read: 8, 16, 24 words
}

void test_err_bad_status_error_without_flag() {
    RegFake f;
    f.error_without_flag = true;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_BAD_STATUS);
    CHECK_EQ(r.last_status & 0x1Fu, 0x03u);
}

void test_err_bad_status_track_without_locked() {
    RegFake f;
    f.set_eye(-9, 4);
    f.track_without_locked = true;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_BAD_STATUS);  // not a wait until GQ_ERR_NO_LOCK
    CHECK_EQ(r.last_status & 0x7u, 0x2u);
    CHECK_EQ(r.words_total, 104u);
}

void test_err_bad_status_in_sweep() {
    // lock seen on the 13th STATUS read (8, 16, ..., 104 words); the 15th, the sweep's second point, is bad
    RegFake f;
    f.set_eye(-9, 4);
    f.status_or = 1u << 31;
    f.status_fault_from = 15;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_BAD_STATUS);
    CHECK_EQ(r.lock_words, 104u);
    CHECK_EQ(r.n_points, 2u);
    CHECK_EQ(f.offset_reg, 0);  // OFFSET back to 0
    CHECK_EQ(r.centre, 0);
}

void test_err_stuck_lane() {
    RegFake f;
    f.stuck_lane = true;
    gq_config c = defaults();
    c.stuck_timeout = 300;  // STUCK_ERR at word 300, seen on the poll at 304
    gq_report r;
    check_status(r, run(f, c, r), GQ_ERR_STUCK_LANE);
    CHECK_EQ(f.stuck_timeout_reg, 300u);
    CHECK_EQ(r.words_total, 304u);
    CHECK_EQ(r.words_total, f.words_waited);
    CHECK_EQ(r.last_status & 0x1Fu, 0x0Bu);
    CHECK_EQ(r.n_points, 0u);
}

// The tracking mode is set after lock only: a reset clears a HOLDOFF left on, and a bring-up that never
// locks (here the lock time-out, and the stuck lane) leaves it off.
void test_holdoff_only_after_lock() {
    {
        RegFake f;
        f.loop_cfg_reg = GQ_LOOP_CFG_HOLDOFF;  // left on by an earlier run: the reset clears it
        f.lock_timeout_fault = true;
        gq_report r;
        check_status(r, run(f, defaults(), r), GQ_ERR_LOCK_TIMEOUT);
        CHECK_EQ(f.loop_cfg_reg, 0u);
        CHECK_EQ(f.loop_cfg_writes, 0u);
    }
    {
        RegFake f;
        f.stuck_lane = true;
        gq_report r;
        check_status(r, run(f, defaults(), r), GQ_ERR_STUCK_LANE);
        CHECK_EQ(f.loop_cfg_writes, 0u);
    }
    {
        RegFake f;  // a good bring-up: on, once, in track, at the lock's poll (lock at 100 words: 104)
        f.set_eye(-5, 5);
        gq_report r;
        check_status(r, run(f, defaults(), r), GQ_OK);
        CHECK_EQ(f.loop_cfg_reg, GQ_LOOP_CFG_HOLDOFF);
        CHECK_EQ(f.loop_cfg_writes, 1u);
        CHECK_EQ(f.loop_cfg_at_words, 104u);
        CHECK_EQ(f.loop_cfg_at_state, 2u);
        CHECK(f.loop_cfg_at_words < static_cast<uint32_t>(r.points[0].words_at_start) + 1u);
    }
}

void test_err_lock_timeout() {
    RegFake f;
    f.lock_timeout_fault = true;
    gq_config c = defaults();
    c.lock_timeout = 1001;  // LOCK_ERR at word 1001, seen at 1008
    gq_report r;
    check_status(r, run(f, c, r), GQ_ERR_LOCK_TIMEOUT);
    CHECK_EQ(f.lock_timeout_reg, 1001u);
    CHECK_EQ(r.words_total, 1008u);
    CHECK_EQ(r.words_total, f.words_waited);
    CHECK_EQ(r.last_status & 0x1Fu, 0x13u);
}

void test_err_no_lock_counted_in_words() {
    for (int k = 0; k < 2; ++k) {
        RegFake f;
        f.never_lock = true;
        gq_config c = defaults();
        c.lock_wait_words = k == 0 ? 1000u : 1003u;  // 1003: the last wait is 3 words, not 8
        gq_report r;
        check_status(r, run(f, c, r), GQ_ERR_NO_LOCK);
        CHECK_EQ(r.words_total, c.lock_wait_words);
        CHECK_EQ(f.words_waited, c.lock_wait_words);
        CHECK_EQ(f.max_wait, 8u);
        CHECK_EQ(f.waits, (c.lock_wait_words + 7u) / 8u);
        CHECK_EQ(r.lock_words, c.lock_wait_words);
        CHECK_EQ(r.last_status & 0x1Fu, 0x01u);
    }
    // the firmware's own limit is shorter than the logic's LOCK_TIMEOUT: NO_LOCK, not LOCK_TIMEOUT
    RegFake f;
    f.lock_timeout_fault = true;
    gq_config c = defaults();
    c.lock_timeout = 5000;
    c.lock_wait_words = 4000;
    gq_report r;
    check_status(r, run(f, c, r), GQ_ERR_NO_LOCK);
    CHECK_EQ(r.words_total, 4000u);
}

void test_err_bad_status_in_recovery() {
    // points 0 .. 5 read STATUS 14th to 19th; the 20th, the recovery's after the return to 0, is bad
    RegFake f;
    f.set_eye(-9, 4);
    f.status_or = 1u << 31;
    f.status_fault_from = 20;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_BAD_STATUS);
    CHECK_EQ(r.n_points, 6u);
    CHECK_EQ(r.words_total, 104u + 6u * 104u + 40u);
    CHECK_EQ(f.offset_reg, 0);
}

void test_err_stuck_lane_on_return() {
    // LOCKED dropped at edge_high (5) and STUCK_ERR 300 words later: after 103 words there, 197 more are
    // needed, seen on the recovery's poll at 40 + 20 x 8 = 200 words
    RegFake f;
    f.set_eye(-9, 4);
    f.lose_lock_unclean = true;
    f.stuck_after_loss = true;
    gq_config c = defaults();
    c.stuck_timeout = 300;
    gq_report r;
    check_status(r, run(f, c, r), GQ_ERR_STUCK_LANE);
    CHECK_EQ(r.n_points, 6u);
    CHECK_EQ(r.edge_high, 5);
    CHECK_EQ(r.words_total, 104u + 6u * 104u + 200u);
    CHECK_EQ(r.words_total, f.words_waited);
    CHECK_EQ(r.last_status & 0x1Fu, 0x0Bu);
    CHECK_EQ(f.offset_reg, 0);
}

void test_err_lock_lost() {
    // LOCKED gone at -5, a clean offset of the low side
    RegFake f;
    f.set_eye(-9, 4);
    f.lose_lock = true;
    f.lose_lock_at = -5;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_LOCK_LOST);
    CHECK_EQ(r.n_points, 11u);  // 0 .. 5, -1 .. -5
    CHECK_EQ(r.points[10].offset, -5);
    CHECK_EQ(r.points[10].clean, 1u);
    CHECK_EQ(r.points[10].counts, 2u);  // counted again after LOCKED went: clean again, the error
    CHECK_EQ(r.last_status & GQ_ST_LOCKED, 0u);
    CHECK_EQ(r.words_total, 104u + 11u * 104u + 40u + 64u + 64u);
    CHECK_EQ(f.offset_reg, 0);
    CHECK_EQ(f.ctrl_reg, GQ_CTRL_LOOP_EN);
    CHECK_EQ(r.centre, 0);
}

void test_err_lock_lost_at_clean_in_fallback() {
    // 0 unclean, eye 3..12; LOCKED gone at 6, clean: an error in the fallback too
    RegFake f;
    f.set_eye(3, 12);
    f.lose_lock = true;
    f.lose_lock_at = 6;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_LOCK_LOST);
    CHECK_EQ(r.n_points, 31u);  // 0, -24 .. -1, 1 .. 6
    CHECK_EQ(r.points[30].offset, 6);
    CHECK_EQ(r.points[30].counts, 2u);
    CHECK_EQ(r.words_total, 104u + 31u * 104u + 64u);
}

void test_err_lock_not_regained_after_return() {
    // LOCKED dropped at edge_high (5) and never back: the firmware's limit (200 words of polling) after the
    // settle, or the sequencer's LOCK_ERR (LOCK_TIMEOUT 300 words after the loss, seen at 200 words)
    for (int k = 0; k < 2; ++k) {
        RegFake f;
        f.set_eye(-9, 4);
        f.lose_lock_unclean = true;
        f.never_relock = true;
        gq_config c = defaults();
        if (k == 0) c.lock_wait_words = 200;
        if (k == 1) c.lock_timeout = 300;
        gq_report r;
        check_status(r, run(f, c, r), GQ_ERR_LOCK_LOST);
        CHECK_EQ(r.n_points, 6u);
        CHECK_EQ(r.words_total, 104u + 6u * 104u + (k == 0 ? 240u : 200u));
        CHECK_EQ(r.words_total, f.words_waited);
        CHECK_EQ(r.last_status & 0x1Fu, k == 0 ? 0x01u : 0x13u);  // acquire / error with LOCK_ERR
        CHECK_EQ(f.offset_reg, 0);
    }
}

void test_err_lock_not_regained_at_centre() {
    // LOCKED gone for good at the 18th OFFSET write since SEQ_START, the centre's (-2, -9..4's middle -2.5
    // rounded towards 0): 16 points and the
    // return to 0 with its count at 0 come first; the recovery polls 400 words in vain
    RegFake f;
    f.set_eye(-9, 4);
    f.lose_lock_from_write = 18;
    gq_config c = defaults();
    c.lock_wait_words = 400;
    gq_report r;
    check_status(r, run(f, c, r), GQ_ERR_LOCK_LOST);
    CHECK_EQ(r.n_points, 16u);
    CHECK_EQ(r.centre, -2);
    CHECK_EQ(r.centre_bits, 0u);  // not counted
    CHECK_EQ(r.words_total, 104u + 16u * 104u + 40u + 64u + 40u + 400u);
    CHECK_EQ(f.offset_reg, -2);  // left at the centre
    CHECK_EQ(f.cnt_clears, 17u);
}

void test_err_lock_lost_at_centre_count() {
    // the centre's recovery sees LOCKED; it goes at the centre's CNT_CLEAR (the centre -2: -9..4's middle
    // -2.5 rounded towards 0)
    RegFake f;
    f.set_eye(-9, 4);
    f.lose_lock_from_write = 18;
    f.lose_lock_on_clear = true;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_LOCK_LOST);
    CHECK_EQ(r.n_points, 16u);
    CHECK_EQ(r.centre, -2);
    CHECK_EQ(r.centre_bits, 1024u);
    CHECK_EQ(r.last_status & GQ_ST_LOCKED, 0u);
    CHECK_EQ(r.words_total, 1976u);
    CHECK_EQ(f.offset_reg, -2);
}

void test_err_never_clean() {
    RegFake f;  // eye closed everywhere: 0 unclean, the fallback finds nothing
    f.lose_lock_unclean = true;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_NEVER_CLEAN);
    CHECK_EQ(r.n_points, 38u);
    for (uint32_t i = 0; i < r.n_points; ++i) CHECK_EQ(r.points[i].clean, 0u);
    CHECK_EQ(r.points[0].offset, 0);
    CHECK_EQ(r.points[37].offset, 13);
    CHECK_EQ(f.offset_reg, 0);
    CHECK_EQ(r.words_total, 104u + 38u * 104u);
}

void test_err_edge_low() {
    RegFake f;
    f.set_eye(-30, 3);  // clean from OFFSET_MIN (-24) up to 3
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_EDGE_LOW);
    CHECK_EQ(r.n_points, 5u + 24u);  // 0 .. 4, -1 .. -24
    CHECK_EQ(r.points[28].offset, -24);
    CHECK_EQ(r.clean_low, -24);
    CHECK_EQ(r.clean_high, 3);
    CHECK_EQ(r.edge_high, 4);
    CHECK_EQ(r.edge_low, 0);  // not found
    CHECK_EQ(f.offset_reg, 0);
    CHECK_EQ(r.words_total, 104u + 29u * 104u + 40u + 64u);
}

void test_err_edge_high() {
    RegFake f;
    f.set_eye(-5, 20);  // clean from 0 up to OFFSET_MAX (13): the sweep ends there
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_EDGE_HIGH);
    CHECK_EQ(r.n_points, 14u);  // 0 .. 13
    CHECK_EQ(r.clean_low, 0);   // the run as far as swept
    CHECK_EQ(r.clean_high, 13);
    CHECK_EQ(r.edge_high, 0);   // not found
    CHECK_EQ(f.offset_reg, 0);
    CHECK_EQ(r.words_total, 104u + 14u * 104u);
}

void test_err_edge_open_both_ends() {
    RegFake f;
    f.set_eye(-32, 31);  // clean everywhere: the high side is swept first and ends it
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_EDGE_HIGH);
    CHECK_EQ(r.clean_high, 13);
    CHECK_EQ(r.n_points, 14u);
}

void test_err_edges_in_fallback() {
    // 0 unclean: the fallback's run reaches OFFSET_MIN (-24..-20) or OFFSET_MAX (8..13)
    for (int k = 0; k < 2; ++k) {
        RegFake f;
        if (k == 0) f.set_eye(-30, -20);
        if (k == 1) f.set_eye(8, 20);
        gq_report r;
        check_status(r, run(f, defaults(), r), k == 0 ? GQ_ERR_EDGE_LOW : GQ_ERR_EDGE_HIGH);
        CHECK_EQ(r.n_points, 38u);
        CHECK_EQ(r.clean_low, k == 0 ? -24 : 8);
        CHECK_EQ(r.clean_high, k == 0 ? -20 : 13);
        CHECK_EQ(r.edge_high, k == 0 ? -19 : 0);
        CHECK_EQ(r.edge_low, k == 0 ? 0 : 7);
        CHECK_EQ(f.offset_reg, 0);
    }
}

void test_err_centre_not_clean() {
    RegFake f;
    f.set_eye(-9, 4);
    f.dirty_from_write = 18;  // the centre's OFFSET write on
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_CENTRE_NOT_CLEAN);
    // the centre -2 (-9..4's middle -2.5 rounded towards 0), margins 7/6
    CHECK_EQ(r.centre, -2);
    CHECK_EQ(r.centre_errors, 64u * 3u);
    CHECK_EQ(r.centre_bits, 1024u);
    CHECK_EQ(r.margin_low_codes, 7);
    CHECK_EQ(r.margin_high_codes, 6);
    CHECK_EQ(r.words_total, 1976u);
    CHECK_EQ(f.offset_reg, -2);
}

void test_err_offset_readback() {
    RegFake f;
    f.set_eye(-9, 4);
    f.wrong_readback = true;
    f.wrong_offset = 2;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_OFFSET_RANGE);
    CHECK_EQ(r.n_points, 3u);  // 0, 1, 2
    CHECK_EQ(r.points[2].offset, 2);
    CHECK_EQ(f.offset_reg, 0);
    CHECK_EQ(r.words_total, 104u + 2u * 104u);
    // on the low side, after the return to 0
    RegFake g;
    g.set_eye(-9, 4);
    g.wrong_readback = true;
    g.wrong_offset = -3;
    check_status(r, run(g, defaults(), r), GQ_ERR_OFFSET_RANGE);
    CHECK_EQ(r.n_points, 9u);  // 0 .. 5, -1 .. -3
    CHECK_EQ(r.centre, 0);
    CHECK_EQ(g.offset_reg, 0);
    // the return to 0 (the 7th OFFSET write since SEQ_START) and the centre's write (the 18th, -2: -9..4's
    // middle -2.5 rounded towards 0)
    for (int k = 0; k < 2; ++k) {
        RegFake h;
        h.set_eye(-9, 4);
        h.wrong_write_n = k == 0 ? 7u : 18u;
        check_status(r, run(h, defaults(), r), GQ_ERR_OFFSET_RANGE);
        CHECK_EQ(r.n_points, k == 0 ? 6u : 16u);
        CHECK_EQ(r.words_total, k == 0 ? 104u + 6u * 104u : 104u + 16u * 104u + 40u + 64u);
        CHECK_EQ(r.centre, k == 0 ? 0 : -2);
        CHECK_EQ(r.centre_bits, 0u);
        CHECK_EQ(h.offset_reg, k == 0 ? 0 : -2);
    }
}

void test_err_offset_range_from_clamp() {
    for (int k = 0; k < 6; ++k) {
        RegFake f;
        f.set_eye(-9, 4);
        switch (k) {
        case 0: f.omin = 1; f.omax = 10; break;    // does not hold 0
        case 1: f.omin = -10; f.omax = -1; break;  // does not hold 0
        case 2: f.omin = -40; break;               // below -32
        case 3: f.omax = 32; break;                // above 31
        case 4: f.sign_extend = false; break;      // OFFSET_MIN reads 0xE8
        case 5: f.wrong_readback = true; f.wrong_offset = 0; break;  // 0 reads back 1
        }
        gq_report r;
        check_status(r, run(f, defaults(), r), GQ_ERR_OFFSET_RANGE);
        CHECK_EQ(f.seq_starts, 0u);
        CHECK_EQ(r.n_points, 0u);
        CHECK_EQ(r.words_total, 0u);
        if (k == 2) CHECK_EQ(r.offset_min, -40);
        if (k == 4) CHECK_EQ(r.offset_min, 0xE8);
    }
    // the widest range allowed, -32..31 (64 offsets): the fallback fills the point array
    RegFake f;
    f.omin = -32;
    f.omax = 31;
    f.set_eye(3, 12);
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.n_points, 64u);
    CHECK_EQ(r.points[0].offset, 0);
    CHECK_EQ(r.points[1].offset, -32);
    CHECK_EQ(r.points[63].offset, 31);
    CHECK_EQ(r.centre, 7);
}

// ---------------------------------------------------------------------------------------------------
// data-rate modes

gq_config mode_config(uint32_t mode) {
    gq_config c = defaults();
    c.mode = mode;
    return c;
}

void test_qr_with_reset_touches_no_mode() {
    // QR after the reset callback: MODE is neither written nor read (the bring-up as before the modes)
    RegFake f;
    f.set_eye(-9, 4);
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(f.mode_writes, 0u);
    CHECK_EQ(f.mode_reads, 0u);
    CHECK_EQ(r.mode, GQ_MODE_QR);
    CHECK_EQ(r.mode_reg, 0u);
    CHECK_EQ(r.mode_words, 0u);
    CHECK_EQ(r.margin_flags, 0u);
    CHECK_EQ(r.words_total, 1976u);
    const Text t(r);
    CHECK(!t.has("\nmode = "));  // a QR report's text as before
}

void test_mode_write_and_poll() {
    // HR: MODE = 1 written once before SEQ_START; the first read shows QR still in effect, the poll 8 words
    // later HR (the applied offset at 0); then SEQ_START, in HR
    RegFake f;
    f.set_eye(-12, 9);
    gq_report r;
    check_status(r, run(f, mode_config(GQ_MODE_HR), r), GQ_OK);
    CHECK_EQ(f.mode_writes, 1u);
    CHECK_EQ(f.mode_reads, 2u);
    CHECK_EQ(f.mode_reg, GQ_MODE_HR);
    CHECK_EQ(f.mode_effect, GQ_MODE_HR);
    CHECK_EQ(r.mode_words, 8u);
    CHECK_EQ(r.mode_reg, GQ_MODE_HR | (GQ_MODE_HR << 8));
    CHECK_EQ(f.mode_at_seq_start, GQ_MODE_HR);
    CHECK_EQ(f.seq_starts, 1u);
    CHECK_EQ(f.seq_start_at_words, 8u);  // restarted after the mode took effect
    CHECK_EQ(r.lock_words, 104u);        // counted from SEQ_START
    // the sweep as in QR: edges -13 / +10, run -12..9 (even, both edges found: its middle -1.5 rounded
    // towards 0), centre -1, margins 11 / 10 codes of a 32-code UI; 8 bits a word
    CHECK_EQ(r.edge_low, -13);
    CHECK_EQ(r.edge_high, 10);
    CHECK_EQ(r.centre, -1);
    CHECK_EQ(r.margin_low_codes, 11);
    CHECK_EQ(r.margin_high_codes, 10);
    CHECK_NEAR(r.margin_low_ui, 11.0 / 32.0);
    CHECK_NEAR(r.margin_high_ui, 10.0 / 32.0);
    CHECK_EQ(r.margin_flags, 0u);
    CHECK_EQ(r.points[0].bits, 64u * 8u);
    CHECK_EQ(r.centre_bits, 64u * 8u);
    CHECK_EQ(r.n_points, 11u + 13u);     // 0 .. 10, -1 .. -13
    CHECK_EQ(r.words_total, 8u + 104u + 24u * 104u + 40u + 64u + 40u + 64u);
    CHECK_EQ(r.margin_basis_bits, 64u * 8u);  // HR: 8 bits a word
    CHECK_EQ(r.words_total, f.words_waited);
    const Text t(r);
    CHECK(t.has("\nmode = hr\n"));
    CHECK(t.has("\nmode_words = 8\n"));
    CHECK(t.has("\ncodes_per_ui = 32\n"));
    CHECK(t.has("\nmargin_high_ui = 0.3125\n"));  // 10 / 32
    CHECK(t.has("\nmargin_high_at_least = 0\n"));
    CHECK(t.has("\nmargin_not_measured = 0\n"));
    CHECK(t.has("\nmargin_basis = 0 errors in 512 bits a point (an error rate below 5.85e-03 at 95 % confidence, "
                "not 1e-12)\n"));  // -ln(0.05) / 512
    // the change later: in effect 20 words after the offset reached 0, seen on the poll at 24 words
    RegFake g;
    g.set_eye(-12, 9);
    g.mode_extra_words = 20;
    check_status(r, run(g, mode_config(GQ_MODE_HR), r), GQ_OK);
    CHECK_EQ(r.mode_words, 24u);
    CHECK_EQ(g.mode_reads, 4u);
    CHECK_EQ(g.seq_start_at_words, 24u);
    CHECK_EQ(r.lock_words, 104u);
}

void test_mode_without_reset_callback() {
    // no reset: MODE is written and polled in QR too. A logic left in HR by an earlier bring-up, OFFSET at -3:
    // the QR call writes 0 and waits for the applied offset's ramp to 0 (3 words), seen on the poll at 8
    RegFake f;
    f.set_eye(-9, 4);
    f.mode_reg = f.mode_effect = GQ_MODE_HR;
    f.offset_reg = f.applied_offset = -3;
    const gq_bus b = f.bus_without_reset();
    const gq_config c = defaults();
    gq_report r;
    check_status(r, gq_bringup(&b, &c, &r), GQ_OK);
    CHECK_EQ(f.mode_writes, 1u);
    CHECK_EQ(f.mode_reg, GQ_MODE_QR);
    CHECK_EQ(f.mode_at_seq_start, GQ_MODE_QR);
    CHECK_EQ(r.mode_words, 8u);
    CHECK_EQ(f.mode_effect_at_words, 8u);  // in the first poll's wait
    CHECK_EQ(r.centre, -2);                // -9..4's middle -2.5 rounded towards 0
    CHECK_EQ(r.points[0].bits, 1024u);
    CHECK_EQ(r.words_total, 8u + 1976u);
    // QR already in effect without a reset: one write, one read, no wait
    RegFake g;
    g.set_eye(-9, 4);
    const gq_bus bg = g.bus_without_reset();
    check_status(r, gq_bringup(&bg, &c, &r), GQ_OK);
    CHECK_EQ(g.mode_writes, 1u);
    CHECK_EQ(g.mode_reads, 1u);
    CHECK_EQ(r.mode_words, 0u);
    CHECK_EQ(r.words_total, 1976u);
}

void test_mode_never_in_effect() {
    // bits 1:0 take the write but 9:8 stay QR: 16 reads over 15 polls of 8 words, then the error; the
    // sequencer is not restarted and nothing of the lock is waited for
    for (int k = 0; k < 2; ++k) {
        RegFake f;
        f.set_eye(-9, 4);
        f.mode_never = true;
        gq_config c = mode_config(k == 0 ? GQ_MODE_HR : GQ_MODE_FR);
        if (k == 1) c.mode_polls = 3;  // 3 reads, 2 polls
        gq_report r;
        check_status(r, run(f, c, r), GQ_ERR_MODE_NOT_IN_EFFECT);
        CHECK_EQ(f.mode_reads, k == 0 ? 16u : 3u);
        CHECK_EQ(r.mode_words, k == 0 ? 120u : 16u);
        CHECK_EQ(r.words_total, r.mode_words);
        CHECK_EQ(r.words_total, f.words_waited);
        CHECK_EQ(f.seq_starts, 0u);
        CHECK_EQ(r.lock_words, 0u);
        CHECK_EQ(r.n_points, 0u);
        CHECK_EQ(r.mode_reg, k == 0 ? 1u : 2u);  // asked for, QR in effect
        CHECK_EQ(f.loop_cfg_writes, 0u);
        const Text t(r);
        CHECK(t.has(k == 0 ? "\nmode = hr\n" : "\nmode = fr\n"));
    }
    // an older logic with no MODE register (0x50 reads 0): bits 1:0 do not read back, at once
    RegFake f;
    f.no_mode_reg = true;
    gq_report r;
    check_status(r, run(f, mode_config(GQ_MODE_HR), r), GQ_ERR_MODE_NOT_IN_EFFECT);
    CHECK_EQ(f.mode_reads, 1u);
    CHECK_EQ(r.words_total, 0u);
    CHECK_EQ(f.seq_starts, 0u);
}

void test_fr_skips_the_sweep() {
    // FR: no sweep, OFFSET not written after the clamp's probe, one count at 0 after settle_words, 4 bits
    // a word; margins not measured (flag, text 'not_measured', not a zero figure)
    RegFake f;
    f.set_eye(0, 0);   // only offset 0 clean: in FR the checker sees offset 0's eye whatever OFFSET holds
    f.loop_freq = -67;  // the check at 0 records the tracking mode as the centre's count does
    f.loop_released = true;
    gq_report r;
    check_status(r, run(f, mode_config(GQ_MODE_FR), r), GQ_OK);
    CHECK_EQ(r.centre_engaged, 0u);
    CHECK_EQ(r.centre_released, 1u);
    CHECK_EQ(r.centre_freq, -67);
    CHECK_EQ(f.mode_at_seq_start, GQ_MODE_FR);
    CHECK_EQ(r.mode_words, 8u);
    CHECK_EQ(r.n_points, 0u);
    CHECK_EQ(f.offset_writes, 3u);  // -128, 127, 0 of the probe only
    CHECK_EQ(f.offset_reg, 0);
    CHECK_EQ(f.cnt_clears, 1u);
    CHECK_EQ(r.margin_flags, GQ_MARGIN_NOT_MEASURED);
    CHECK_EQ(r.centre, 0);
    CHECK_EQ(r.margin_low_codes, 0);
    CHECK_EQ(r.margin_high_codes, 0);
    CHECK_EQ(r.centre_errors, 0u);
    CHECK_EQ(r.centre_bits, 64u * 4u);
    CHECK_EQ(r.words_total, 8u + 104u + 40u + 64u);
    CHECK_EQ(r.words_total, f.words_waited);
    CHECK_EQ(f.loop_cfg_reg, GQ_LOOP_CFG_HOLDOFF);
    CHECK_EQ(f.ctrl_reg, GQ_CTRL_MISSION);  // FR's GQ_OK: mission mode too, IRQ_STATUS cleared
    CHECK_EQ(f.irq_status, 0u);
    CHECK(r.last_status & GQ_ST_LOCKED);
    const Text t(r);
    CHECK(t.has("\nmargin_low_ui = not_measured\n"));
    CHECK(t.has("\nmargin_high_codes = not_measured\n"));
    CHECK(t.has("\nmargin_not_measured = 1\n"));
    CHECK(t.has("\nmargin_basis = not_measured\n"));
    CHECK_EQ(r.margin_basis_bits, 0u);
    CHECK_EQ(r.zero_checks, 0u);  // no sweep, no return
    CHECK(t.has("\nmargin_low_at_least = 0\n"));
    CHECK(t.has("\ncodes_per_ui = 64\n"));
    CHECK(!t.has("margin_low_ui = 0"));
    // an unclean lane at 0: the check fails; LOCKED gone at the count: lost
    RegFake g;
    g.set_eye(1, 5);
    check_status(r, run(g, mode_config(GQ_MODE_FR), r), GQ_ERR_CENTRE_NOT_CLEAN);
    CHECK_EQ(r.centre_errors, 64u * 3u);
    CHECK_EQ(r.n_points, 0u);
    RegFake h;
    h.set_eye(0, 0);
    h.lose_lock_from_write = 1;   // the first OFFSET write since SEQ_START: none in FR, so never
    check_status(r, run(h, mode_config(GQ_MODE_FR), r), GQ_OK);
    RegFake k;
    k.set_eye(0, 0);
    k.lose_lock_at_clear = 1;     // LOCKED goes at the check's CNT_CLEAR
    check_status(r, run(k, mode_config(GQ_MODE_FR), r), GQ_ERR_LOCK_LOST);
    CHECK_EQ(r.centre_bits, 256u);
    CHECK_EQ(r.last_status & GQ_ST_LOCKED, 0u);
}

void test_hr_one_sided_sweep() {
    // HR, eye -10..20: clean up to OFFSET_MAX (13), the high side 'at least' (no edge, not an error); the
    // low side's edge -11; the known run -10..13 (odd span 23) rounded up, towards the open side: centre 2,
    // margins 12 / at least 11 codes
    RegFake f;
    f.set_eye(-10, 20);
    gq_report r;
    check_status(r, run(f, mode_config(GQ_MODE_HR), r), GQ_OK);
    CHECK_EQ(r.n_points, 14u + 11u);  // 0 .. 13, -1 .. -11
    CHECK_EQ(r.points[13].offset, 13);
    CHECK_EQ(r.points[13].clean, 1u);
    CHECK_EQ(r.points[14].offset, -1);
    CHECK_EQ(r.clean_low, -10);
    CHECK_EQ(r.clean_high, 13);
    CHECK_EQ(r.edge_low, -11);
    CHECK_EQ(r.edge_high, 0);  // not found
    CHECK_EQ(r.margin_flags, GQ_MARGIN_HIGH_AT_LEAST);
    CHECK_EQ(r.centre, 2);
    CHECK_EQ(r.margin_low_codes, 12);
    CHECK_EQ(r.margin_high_codes, 11);
    CHECK_NEAR(r.margin_low_ui, 12.0 / 32.0);
    CHECK_NEAR(r.margin_high_ui, 11.0 / 32.0);
    CHECK_EQ(f.offset_reg, 2);
    CHECK_EQ(r.words_total, 8u + 104u + 25u * 104u + 40u + 64u + 40u + 64u);
    const Text t(r);
    CHECK(t.has("\nmargin_high_at_least = 1\n"));
    CHECK(t.has("\nmargin_low_at_least = 0\n"));
    CHECK(t.has("\nedge_high = 0\n"));
    // the same eye in QR: the high edge not found is an error, as before
    RegFake q;
    q.set_eye(-10, 20);
    check_status(r, run(q, defaults(), r), GQ_ERR_EDGE_HIGH);
    // an even span (-9..13, 22): the middle 2 itself, margins 11 / 11
    RegFake e;
    e.set_eye(-9, 20);
    check_status(r, run(e, mode_config(GQ_MODE_HR), r), GQ_OK);
    CHECK_EQ(r.centre, 2);
    CHECK_EQ(r.margin_low_codes, 11);
    CHECK_EQ(r.margin_high_codes, 11);
    // the low side open (-30..5: known -24..5, span 29): rounded down, towards it: centre -10, 14 / 15
    RegFake l;
    l.set_eye(-30, 5);
    check_status(r, run(l, mode_config(GQ_MODE_HR), r), GQ_OK);
    CHECK_EQ(r.margin_flags, GQ_MARGIN_LOW_AT_LEAST);
    CHECK_EQ(r.edge_low, 0);
    CHECK_EQ(r.edge_high, 6);
    CHECK_EQ(r.centre, -10);
    CHECK_EQ(r.margin_low_codes, 14);
    CHECK_EQ(r.margin_high_codes, 15);
    // both open (clean everywhere): -24..13 (span 37) rounded low as alike: centre -6, 18 / 19
    RegFake a;
    a.set_eye(-32, 31);
    check_status(r, run(a, mode_config(GQ_MODE_HR), r), GQ_OK);
    CHECK_EQ(r.margin_flags, GQ_MARGIN_LOW_AT_LEAST | GQ_MARGIN_HIGH_AT_LEAST);
    CHECK_EQ(r.centre, -6);
    CHECK_EQ(r.margin_low_codes, 18);
    CHECK_EQ(r.margin_high_codes, 19);
    // the fallback (0 unclean) reaching OFFSET_MAX: 6..20 known as 6..13 (span 7) rounded up: centre 10, 4 / 3
    RegFake b;
    b.set_eye(6, 20);
    check_status(r, run(b, mode_config(GQ_MODE_HR), r), GQ_OK);
    CHECK_EQ(r.n_points, 38u);
    CHECK_EQ(r.margin_flags, GQ_MARGIN_HIGH_AT_LEAST);
    CHECK_EQ(r.edge_low, 5);
    CHECK_EQ(r.edge_high, 0);
    CHECK_EQ(r.centre, 10);
    CHECK_EQ(r.margin_low_codes, 4);
    CHECK_EQ(r.margin_high_codes, 3);
}

// ---------------------------------------------------------------------------------------------------
// the start after an error, the return to 0, the tracking mode per point

// The fake's start, word by word, as rtl/reg_block.sv and rtl/sequencer.sv give it: after a stuck lane the
// SEQ_START write leaves ERROR (with STUCK_ERR) for one word, then START with STUCK_ERR still set for one
// word, then ACQUIRE with the flags cleared; after a lock, TRACK (LOCKED) for the first word.
void test_fake_start_follows_the_rtl() {
    RegFake f;
    f.stuck_lane = true;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_STUCK_LANE);
    const gq_bus b = f.bus_without_reset();
    CHECK_EQ(gq_read(&b, GQ_REG_STATUS) & 0x1Fu, 0x0Bu);        // error, STUCK_ERR
    gq_write(&b, GQ_REG_CTRL, GQ_CTRL_LOOP_EN | GQ_CTRL_SEQ_START);
    CHECK_EQ(gq_read(&b, GQ_REG_STATUS) & 0x1Fu, 0x0Bu);        // the pulse's word: still error
    b.wait(b.ctx, 1);
    CHECK_EQ(gq_read(&b, GQ_REG_STATUS) & 0x1Fu, 0x08u);        // START, STUCK_ERR kept
    b.wait(b.ctx, 1);
    CHECK_EQ(gq_read(&b, GQ_REG_STATUS) & 0x1Fu, 0x01u);        // acquire, the flags cleared
    // the time-out counts from the edge that leaves START: STUCK_ERR on the word 2 + 512
    b.wait(b.ctx, 511);
    CHECK_EQ(gq_read(&b, GQ_REG_STATUS) & 0x1Fu, 0x01u);
    b.wait(b.ctx, 1);
    CHECK_EQ(gq_read(&b, GQ_REG_STATUS) & 0x1Fu, 0x0Bu);
    // LOCK_ERR likewise, and after a lock the first word shows TRACK
    RegFake g;
    g.lock_timeout_fault = true;
    check_status(r, run(g, defaults(), r), GQ_ERR_LOCK_TIMEOUT);
    const gq_bus bg = g.bus_without_reset();
    gq_write(&bg, GQ_REG_CTRL, GQ_CTRL_LOOP_EN | GQ_CTRL_SEQ_START);
    bg.wait(bg.ctx, 1);
    CHECK_EQ(gq_read(&bg, GQ_REG_STATUS) & 0x1Fu, 0x10u);       // START, LOCK_ERR kept
    RegFake h;
    h.set_eye(-9, 4);
    check_status(r, run(h, defaults(), r), GQ_OK);
    const gq_bus bh = h.bus_without_reset();
    gq_write(&bh, GQ_REG_CTRL, GQ_CTRL_LOOP_EN | GQ_CTRL_SEQ_START);
    CHECK_EQ(gq_read(&bh, GQ_REG_STATUS) & 0x7u, 0x6u);         // the pulse's word: track, LOCKED
    bh.wait(bh.ctx, 1);
    CHECK_EQ(gq_read(&bh, GQ_REG_STATUS) & 0x7u, 0x0u);
}

// A bring-up again without a reset callback after a stuck lane (the lane then fixed): the firmware's first
// STATUS read comes after poll_words (at least GQ_START_WORDS) words, past the stale ERROR and START words,
// and the bring-up passes. Likewise after a lock time-out and after a good bring-up (a stale LOCKED).
void test_rerun_without_reset_after_an_error() {
    for (int k = 0; k < 3; ++k) {
        RegFake f;
        f.set_eye(-9, 4);
        gq_report r;
        if (k == 0) f.stuck_lane = true;
        if (k == 1) f.lock_timeout_fault = true;
        check_status(r, run(f, defaults(), r),
                     k == 0 ? GQ_ERR_STUCK_LANE : (k == 1 ? GQ_ERR_LOCK_TIMEOUT : GQ_OK));
        f.stuck_lane = f.lock_timeout_fault = false;  // the lane fixed
        const gq_bus b = f.bus_without_reset();
        const gq_config c = defaults();
        const uint32_t before = f.words_waited;
        check_status(r, gq_bringup(&b, &c, &r), GQ_OK);
        CHECK_EQ(f.resets, 1u);                 // the first call's reset only
        CHECK_EQ(f.seq_starts, 2u);
        CHECK_EQ(f.first_status_words, 8u);     // the first read at poll_words, not at once
        CHECK_EQ(r.lock_words, 104u);           // the lock of this start, not a stale LOCKED
        CHECK_EQ(r.lock_time_reg, 98u);
        CHECK_EQ(r.centre, -2);                 // -9..4's middle -2.5 rounded towards 0
        CHECK_EQ(r.words_total, 1976u);         // QR in effect: MODE written and read, no wait
        CHECK_EQ(f.words_waited - before, 1976u);
    }
    // poll_words 1: the first read still waits the two start words
    RegFake f;
    f.set_eye(-9, 4);
    f.stuck_lane = true;
    gq_config c = defaults();
    c.poll_words = 1;
    gq_report r;
    check_status(r, run(f, c, r), GQ_ERR_STUCK_LANE);
    CHECK_EQ(f.first_status_words, 2u);
    CHECK_EQ(r.words_total, 514u);              // STUCK_ERR on the word 2 + 512, seen at once
    f.stuck_lane = false;
    const gq_bus b = f.bus_without_reset();
    check_status(r, gq_bringup(&b, &c, &r), GQ_OK);
    CHECK_EQ(f.first_status_words, 2u);
    CHECK_EQ(r.lock_words, 100u);
}

// After the high side's unclean point and the return to 0, offset 0 is counted again before the low side:
// LOCKED stays set while the data at 0 are unclean (the loop slipping), so LOCKED alone would let the low
// side be swept on a slipping loop.
void test_zero_counted_clean_before_the_low_side() {
    // unclean for 100 words from the return (the 7th OFFSET write: 0 .. 5, then 0), LOCKED kept: the first
    // count at 0 (words 40..104 of the return) unclean, the second clean; then the low side as on a clean lane
    RegFake f;
    f.set_eye(-9, 4);
    f.dirty_from_write = 7;
    f.dirty_words = 100;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.zero_checks, 2u);
    CHECK_EQ(r.zero_check.clean, 1u);
    CHECK_EQ(r.zero_check.words_at_start, 104u + 6u * 104u + 40u + 64u);
    CHECK_EQ(r.points[6].offset, -1);
    CHECK_EQ(r.points[6].clean, 1u);
    CHECK_EQ(r.points[6].words_at_start, 104u + 6u * 104u + 40u + 128u);
    CHECK_EQ(r.edge_low, -10);
    CHECK_EQ(r.centre, -2);  // -9..4's middle -2.5 rounded towards 0
    CHECK_EQ(r.words_total, 1976u + 64u);
    CHECK_EQ(r.words_total, f.words_waited);
    const Text t(r);
    CHECK(t.has("\nzero_checks = 2\n"));
    // unclean for good with LOCKED set: counts at 0 until lock_wait_words (200) are spent, 4 of 64 words;
    // GQ_ERR_LOCK_LOST, the low side not swept, OFFSET back to 0
    RegFake g;
    g.set_eye(-9, 4);
    g.dirty_from_write = 7;
    gq_config c = defaults();
    c.lock_wait_words = 200;
    check_status(r, run(g, c, r), GQ_ERR_LOCK_LOST);
    CHECK_EQ(r.n_points, 6u);                   // 0 .. 5: no low side
    CHECK_EQ(r.zero_checks, 4u);
    CHECK_EQ(r.zero_check.clean, 0u);
    CHECK_EQ(r.zero_check.errors, 64u * 3u);
    CHECK(r.last_status & GQ_ST_LOCKED);        // LOCKED set all along
    CHECK_EQ(r.words_total, 104u + 6u * 104u + 40u + 4u * 64u);
    CHECK_EQ(g.offset_reg, 0);
    CHECK_EQ(r.centre, 0);
    // a sync loss at 0 after the return is unclean as well: counted again
    RegFake h;
    h.set_eye(-9, 4);
    h.dirty_from_write = 7;
    h.dirty_words = 41;                         // one word into the first count
    check_status(r, run(h, defaults(), r), GQ_OK);
    CHECK_EQ(r.zero_checks, 2u);
}

// LOCKED gone after a clean count: the point is counted once more at once. Unclean then (the loop began to
// slip at the eye's edge as the first count ended): the side's edge, the bring-up goes on; clean again: the
// loop lost lock with the data clean, GQ_ERR_LOCK_LOST (test err_lock_lost).
void test_lock_gone_after_a_clean_count_counts_again() {
    // eye -9..4, LOCKED gone at -5 (and not regained there); the 13th CNT_CLEAR since SEQ_START (0 .. 5, the
    // count at 0, -1 .. -4, -5's first: 12) starts 64 dirty words, -5's second count
    RegFake f;
    f.set_eye(-9, 4);
    f.lose_lock = true;
    f.lose_lock_at = -5;
    f.dirty_from_clear = 13;
    f.dirty_words = 64;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.n_points, 11u);                  // 0 .. 5, -1 .. -5: the low side ends at -5
    const gq_point &p = r.points[10];
    CHECK_EQ(p.offset, -5);
    CHECK_EQ(p.counts, 2u);
    CHECK_EQ(p.clean, 0u);
    CHECK_EQ(p.errors, 64u * 3u);               // the second count's figures
    CHECK_EQ(r.edge_low, -5);
    CHECK_EQ(r.clean_low, -4);
    CHECK_EQ(r.centre, 0);                      // -4..4
    CHECK_EQ(r.margin_low_codes, 4);
    CHECK_EQ(r.margin_high_codes, 4);
    CHECK_EQ(f.offset_reg, 0);
    for (uint32_t i = 0; i + 1 < r.n_points; ++i) CHECK_EQ(r.points[i].counts, 1u);
    const Text t(r);
    CHECK(t.has("\npoint[-5] = clean 0, errors 192, bits 1024, sync_losses 0, "));
    CHECK(t.has(", counts 2\n"));
    // the fallback (0 unclean) the same: LOCKED gone at 6 of 3..12 after a clean count, then unclean: 6 is an
    // unclean offset there, the longest run 7..12
    RegFake g;
    g.set_eye(3, 12);
    g.lose_lock = true;
    g.lose_lock_at = 6;
    g.dirty_from_clear = 32;                    // 0, -24 .. -1, 1 .. 6: 31 clears; the 32nd is 6's second count
    g.dirty_words = 64;
    check_status(r, run(g, defaults(), r), GQ_OK);
    CHECK_EQ(r.points[30].offset, 6);
    CHECK_EQ(r.points[30].counts, 2u);
    CHECK_EQ(r.points[30].clean, 0u);
    CHECK_EQ(r.clean_low, 7);
    CHECK_EQ(r.clean_high, 12);
}

// Each point records LOOP_CFG's ENGAGED, RELEASED and FREQ after its count, as the fake's loop state gives
// them (the knobs loop_released and loop_freq): in TRACK with HOLDOFF set the mode is engaged (FREQ the knob,
// both signs) or, released, RELEASED set instead, never both; the first point is read 104 words after the
// lock, so every count of a lane that keeps LOCKED sees them. A lock dropped at an edge: that point read out
// of TRACK (all three 0), the count at 0 after the return in TRACK again (the state as before).
void test_points_record_the_tracking_mode() {
    const int32_t freqs[] = {137, -211, 300, -300};
    for (int k = 0; k < 4; ++k) {
        const bool released = k >= 2;
        RegFake f;
        f.set_eye(-9, 4);
        f.loop_freq = freqs[k];
        f.loop_released = released;
        gq_report r;
        check_status(r, run(f, defaults(), r), GQ_OK);
        CHECK_EQ(r.n_points, 16u);
        for (uint32_t i = 0; i < r.n_points; ++i) {
            const gq_point &p = r.points[i];
            CHECK_EQ(p.engaged, released ? 0u : 1u);
            CHECK_EQ(p.released, released ? 1u : 0u);
            CHECK_EQ(p.freq, freqs[k]);
            CHECK(!(p.engaged == 1u && p.released == 1u));
        }
        CHECK_EQ(r.zero_check.engaged, released ? 0u : 1u);
        CHECK_EQ(r.zero_check.released, released ? 1u : 0u);
        CHECK_EQ(r.zero_check.freq, freqs[k]);
        CHECK_EQ(r.centre_engaged, released ? 0u : 1u);
        CHECK_EQ(r.centre_released, released ? 1u : 0u);
        CHECK_EQ(r.centre_freq, freqs[k]);
        const Text t(r);
        char line[160];
        std::snprintf(line, sizeof line,
                      "\npoint[0] = clean 1, errors 0, bits 1024, sync_losses 0, words_at_start 104, engaged %u, "
                      "released %u, freq %d, counts 1\n",
                      released ? 0u : 1u, released ? 1u : 0u, static_cast<int>(freqs[k]));
        CHECK(t.has(line));
        std::snprintf(line, sizeof line, ", engaged %u, released %u, freq %d\n", released ? 0u : 1u,
                      released ? 1u : 0u, static_cast<int>(freqs[k]));
        CHECK(t.has(line));  // the zero_check line
        std::snprintf(line, sizeof line, "\ncentre_engaged = %u\ncentre_released = %u\ncentre_freq = %d\n",
                      released ? 0u : 1u, released ? 1u : 0u, static_cast<int>(freqs[k]));
        CHECK(t.has(line));
    }
    // LOCKED dropped at both edges (regained 24 clean words later): the edges read out of TRACK, every clean
    // point and the count at 0 after the return in TRACK with the knob's FREQ
    RegFake f;
    f.set_eye(-9, 4);
    f.lose_lock_unclean = true;
    f.loop_freq = -95;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.points[4].offset, 4);
    CHECK_EQ(r.points[4].engaged, 1u);
    CHECK_EQ(r.points[4].freq, -95);
    CHECK_EQ(r.points[5].offset, 5);            // the high edge: LOCKED gone there
    CHECK_EQ(r.points[5].engaged, 0u);
    CHECK_EQ(r.points[5].released, 0u);
    CHECK_EQ(r.points[5].freq, 0);
    CHECK_EQ(r.zero_check.engaged, 1u);
    CHECK_EQ(r.zero_check.freq, -95);
    CHECK_EQ(r.zero_check.words_at_start, 104u + 6u * 104u + 40u);
    CHECK_EQ(r.points[r.n_points - 1].offset, -10);   // the low edge, likewise
    CHECK_EQ(r.points[r.n_points - 1].engaged, 0u);
    CHECK_EQ(r.points[r.n_points - 1].freq, 0);
    CHECK_EQ(r.centre_engaged, 1u);
    CHECK_EQ(r.centre_freq, -95);
}

// The fake's LOOP_CFG word itself, read on the bus in each state: HOLDOFF 0 or the sequencer out of TRACK
// give only HOLDOFF's bit (FREQ cleared); in TRACK with HOLDOFF, ENGAGED or RELEASED by the knob (never both)
// and FREQ in bits 31:16 as two's complement, both signs.
void test_fake_loop_cfg_fields() {
    RegFake f;
    f.loop_freq = -211;
    const gq_bus b = f.bus();
    b.reset(b.ctx);
    CHECK_EQ(gq_read(&b, GQ_REG_LOOP_CFG), 0u);                  // reset: START, HOLDOFF 0
    gq_write(&b, GQ_REG_LOOP_CFG, 0xFFFFFFFFu);                   // only HOLDOFF is written
    CHECK_EQ(f.loop_cfg_reg, GQ_LOOP_CFG_HOLDOFF);
    CHECK_EQ(gq_read(&b, GQ_REG_LOOP_CFG), GQ_LOOP_CFG_HOLDOFF);  // HOLDOFF, not in TRACK: FREQ 0
    gq_write(&b, GQ_REG_LOOP_CFG, 0u);
    gq_write(&b, GQ_REG_CTRL, GQ_CTRL_LOOP_EN | GQ_CTRL_SEQ_START);
    b.wait(b.ctx, 200);                                            // locked at 100
    CHECK_EQ(f.state, 2u);
    CHECK_EQ(gq_read(&b, GQ_REG_LOOP_CFG), 0u);                  // TRACK, HOLDOFF 0: nothing
    gq_write(&b, GQ_REG_LOOP_CFG, GQ_LOOP_CFG_HOLDOFF);
    // -211 is 0xFF2D in 16 bits
    CHECK_EQ(gq_read(&b, GQ_REG_LOOP_CFG), 0xFF2D0000u | GQ_LOOP_CFG_ENGAGED | GQ_LOOP_CFG_HOLDOFF);
    f.loop_freq = 262;                                            // 0x0106
    CHECK_EQ(gq_read(&b, GQ_REG_LOOP_CFG), 0x01060000u | GQ_LOOP_CFG_ENGAGED | GQ_LOOP_CFG_HOLDOFF);
    f.loop_released = true;
    CHECK_EQ(gq_read(&b, GQ_REG_LOOP_CFG), 0x01060000u | GQ_LOOP_CFG_RELEASED | GQ_LOOP_CFG_HOLDOFF);
    f.loop_released = false;
    f.lose_lock = true;                                           // the lock goes at offset 0: ACQUIRE
    b.wait(b.ctx, 1);
    CHECK_EQ(f.state, 1u);
    CHECK_EQ(gq_read(&b, GQ_REG_LOOP_CFG), GQ_LOOP_CFG_HOLDOFF);  // out of TRACK: FREQ cleared
    CHECK_EQ(f.loop_cfg_reads, 7u);
}


// ---------------------------------------------------------------------------------------------------
// the exit state, the whole basis, the error state at a count, the settings' limits

// GQ_OK leaves the lane in mission mode: CTRL = GQ_CTRL_MISSION (0x0D: LOOP_EN, STATS_OFF, CHK_OFF; CNT_FREEZE
// 0) as the last CTRL write, IRQ_STATUS 0 and the irq output low, though the bring-up's own events (the lock,
// and with LOCKED dropped at both edges two losses and two relocks) held irq high from the word after the
// lock (101) to the clear before the centre's count (at 2,024 - 64 = 1,960): 1,860 words. IRQ_ENABLE is not
// written; the checker is off (out of sync, its counts held) while the words pass after the return.
void test_exit_state_mission_mode() {
    RegFake f;
    f.set_eye(-9, 4);
    f.lose_lock_unclean = true;
    f.relock_words = 60;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_OK);
    CHECK_EQ(r.words_total, 2024u);
    CHECK_EQ(f.irq_high_words, 1860u);
    CHECK_EQ(f.irq_status, 0u);
    CHECK(!f.irq);
    CHECK_EQ(f.ctrl_reg, 0x0Du);
    CHECK_EQ(f.ctrl_last_write, GQ_CTRL_LOOP_EN | GQ_CTRL_STATS_OFF | GQ_CTRL_CHK_OFF);
    CHECK_EQ(f.irq_enable, 0xFu);
    CHECK_EQ(f.irq_cleared, 0xFu);
    CHECK_EQ(f.offset_reg, -2);
    CHECK_EQ(f.loop_cfg_reg, GQ_LOOP_CFG_HOLDOFF);
    CHECK_EQ(f.state, 2u);  // TRACK
    // the host's view afterwards: CTRL reads 0x0D, IRQ_STATUS 0, STATUS with LOCKED and without IRQ; the
    // checker stopped, its counts held
    const gq_bus b = f.bus();
    const uint32_t bits = gq_read(&b, GQ_REG_BIT_COUNT);
    b.wait(b.ctx, 10);
    CHECK_EQ(gq_read(&b, GQ_REG_CTRL), 0x0Du);
    CHECK_EQ(gq_read(&b, GQ_REG_IRQ_STATUS), 0u);
    const uint32_t st = gq_read(&b, GQ_REG_STATUS);
    CHECK_EQ(st & (GQ_ST_IRQ | GQ_ST_LOCKED | GQ_ST_CHK_SYNC | GQ_ST_STATE_MASK), GQ_ST_LOCKED | 2u);
    CHECK_EQ(gq_read(&b, GQ_REG_CHK_STATUS) & GQ_CHK_IN_SYNC, 0u);
    CHECK_EQ(gq_read(&b, GQ_REG_BIT_COUNT), bits);
    // the same in HR (the eye -12..9) and FR: mission mode, IRQ_STATUS 0
    const uint32_t modes[] = {GQ_MODE_HR, GQ_MODE_FR};
    for (uint32_t mode : modes) {
        RegFake g;
        g.set_eye(mode == GQ_MODE_HR ? -12 : 0, mode == GQ_MODE_HR ? 9 : 0);
        gq_config c = defaults();
        c.mode = mode;
        check_status(r, run(g, c, r), GQ_OK);
        CHECK_EQ(g.ctrl_reg, 0x0Du);
        CHECK_EQ(g.irq_status, 0u);
        CHECK(!g.irq);
        CHECK(g.irq_high_words > 0u);
    }
    // an error leaves the lane for diagnosis: CTRL = LOOP_EN, the events kept (the lock, the loss at -5,
    // a clean offset: 0x9), irq high
    RegFake h;
    h.set_eye(-9, 4);
    h.lose_lock = true;
    h.lose_lock_at = -5;
    check_status(r, run(h, defaults(), r), GQ_ERR_LOCK_LOST);
    CHECK_EQ(h.ctrl_reg, GQ_CTRL_LOOP_EN);
    CHECK_EQ(h.irq_status, 0x9u);
    CHECK(h.irq);
}

// IRQ_STATUS is cleared after the centre's recovery and read after its count: an event in the count fails
// the check, a stuck lane as GQ_ERR_STUCK_LANE (before the others), any other as GQ_ERR_LOCK_LOST, the events
// left in IRQ_STATUS, CTRL = LOOP_EN, OFFSET at the centre (-2). The eye -9..4 counts 16 points and one count
// at 0: the centre's is the 18th CNT_CLEAR. An event in an earlier count is the bring-up's own: GQ_OK, 0.
void test_exit_event_in_centre_count() {
    {   // the lock lost at the centre's clear and regained 24 clean words later: LOCKED at the count's end,
        // the count clean, the events lost and lock (0x9)
        RegFake f;
        f.set_eye(-9, 4);
        f.blip_at_clear = 18;
        gq_report r;
        check_status(r, run(f, defaults(), r), GQ_ERR_LOCK_LOST);
        CHECK(r.last_status & GQ_ST_LOCKED);
        CHECK_EQ(r.centre_errors, 0u);
        CHECK_EQ(r.centre_bits, 1024u);
        CHECK_EQ(r.words_total, 1976u);
        CHECK_EQ(f.irq_status, 0x9u);
        CHECK_EQ(f.ctrl_reg, GQ_CTRL_LOOP_EN);
        CHECK_EQ(f.offset_reg, -2);
    }
    struct Case {
        uint32_t clear, bits;
        gq_status want;
    };
    const Case cases[] = {
        {18, 0x2u, GQ_ERR_STUCK_LANE}, {18, 0xAu, GQ_ERR_STUCK_LANE}, {18, 0x8u, GQ_ERR_LOCK_LOST},
        {18, 0x1u, GQ_ERR_LOCK_LOST},  {18, 0x4u, GQ_ERR_LOCK_LOST},  {17, 0x8u, GQ_OK},
        {1, 0xFu, GQ_OK},
    };
    for (const Case &k : cases) {
        RegFake f;
        f.set_eye(-9, 4);
        f.irq_inject_at_clear = k.clear;
        f.irq_inject_bits = k.bits;
        gq_report r;
        check_status(r, run(f, defaults(), r), k.want);
        CHECK_EQ(f.irq_status, k.want == GQ_OK ? 0u : k.bits);
        CHECK_EQ(f.ctrl_reg, k.want == GQ_OK ? GQ_CTRL_MISSION : GQ_CTRL_LOOP_EN);
        CHECK_EQ(f.offset_reg, -2);
    }
    // FR: its one count is the centre's (the first CNT_CLEAR)
    RegFake g;
    g.set_eye(0, 0);
    g.irq_inject_at_clear = 1;
    g.irq_inject_bits = 0x8u;
    gq_config c = defaults();
    c.mode = GQ_MODE_FR;
    gq_report r;
    check_status(r, run(g, c, r), GQ_ERR_LOCK_LOST);
    CHECK_EQ(g.ctrl_reg, GQ_CTRL_LOOP_EN);
}

// A point is clean only on its whole basis: a checker that syncs late in the count (in sync at its end, no
// sync lost, no error) compared fewer bits than sweep_words words of the mode's bits, and the point is not
// clean. Eye -9..4 with +3 syncing one word late (1,008 of 1,024 bits): edge_high 3, the run -9..2 (middle
// -3.5 rounded towards 0: -3, margins 6 / 5). 63 words late: 16 bits. Synced at the clear (late 0): 1,024
// bits, clean, the sweep as on the plain eye. HR (-12..9, +5 one word late): 504 of 512 bits, the run
// -12..4, centre -4. FR (0 one word late): 252 of 256 bits, GQ_ERR_CENTRE_NOT_CLEAN.
void test_late_sync_point_not_clean() {
    const uint32_t lates[] = {1, 63, 0};
    for (uint32_t late : lates) {
        RegFake f;
        f.set_eye(-9, 4);
        f.set_point(3, RegFake::LATE_SYNC);
        f.late_sync_words = late;
        gq_report r;
        check_status(r, run(f, defaults(), r), GQ_OK);
        if (late == 0) {
            CHECK_EQ(r.points[3].clean, 1u);
            CHECK_EQ(r.points[3].bits, 1024u);
            CHECK_EQ(r.edge_high, 5);
            CHECK_EQ(r.centre, -2);
            continue;
        }
        CHECK_EQ(r.n_points, 4u + 10u);  // 0 .. 3, -1 .. -10
        const gq_point &p = r.points[3];
        CHECK_EQ(p.offset, 3);
        CHECK_EQ(p.clean, 0u);
        CHECK_EQ(p.errors, 0u);
        CHECK_EQ(p.sync_losses, 0u);
        CHECK_EQ(p.bits, (64u - late) * 16u);
        CHECK_EQ(p.counts, 1u);
        CHECK_EQ(r.points[2].clean, 1u);
        CHECK_EQ(r.points[2].bits, 1024u);
        CHECK_EQ(r.clean_high, 2);
        CHECK_EQ(r.edge_high, 3);
        CHECK_EQ(r.clean_low, -9);
        CHECK_EQ(r.edge_low, -10);
        CHECK_EQ(r.centre, -3);
        CHECK_EQ(r.margin_low_codes, 6);
        CHECK_EQ(r.margin_high_codes, 5);
    }
    RegFake h;
    h.set_eye(-12, 9);
    h.set_point(5, RegFake::LATE_SYNC);
    gq_config c = defaults();
    c.mode = GQ_MODE_HR;
    gq_report r;
    check_status(r, run(h, c, r), GQ_OK);
    CHECK_EQ(r.points[5].offset, 5);
    CHECK_EQ(r.points[5].clean, 0u);
    CHECK_EQ(r.points[5].bits, 63u * 8u);
    CHECK_EQ(r.points[4].bits, 64u * 8u);
    CHECK_EQ(r.clean_low, -12);
    CHECK_EQ(r.clean_high, 4);
    CHECK_EQ(r.centre, -4);
    RegFake g;
    g.set_eye(0, 0);
    g.set_point(0, RegFake::LATE_SYNC);
    c.mode = GQ_MODE_FR;
    check_status(r, run(g, c, r), GQ_ERR_CENTRE_NOT_CLEAN);
    CHECK_EQ(r.centre_bits, 63u * 4u);
    CHECK_EQ(r.centre_errors, 0u);
    CHECK_EQ(g.ctrl_reg, GQ_CTRL_LOOP_EN);
}

// The fallback reads the error state at each count. The lane goes quiet at offset 0's OFFSET write (the
// first since SEQ_START), just after the lock at 104 words: 0 unclean (no sync) with LOCKED still set, so
// the fallback; LOCKED goes after 128 quiet words (in -24's point), STUCK_ERR after 512 (STUCK_TIMEOUT) in
// the fourth fallback point, -21 (quiet words 417..520): GQ_ERR_STUCK_LANE there, 5 points, 104 + 5 x 104 =
// 624 words, STATUS 0x0B (ERROR, STUCK_ERR), not GQ_ERR_NEVER_CLEAN after the whole range. The error exit:
// OFFSET 0, CTRL = LOOP_EN, IRQ_STATUS the lock, the loss and the stuck lane (0xB).
// The same with a lock lost at 0 and never regained, LOCK_TIMEOUT 300: LOCK_ERR 300 words after the loss
// (word 105), at word 405 in -23's count: GQ_ERR_LOCK_LOST at the third point, 416 words, STATUS 0x13; the
// fallback went on before to the clean offset 3 (28 points).
void test_fallback_reads_the_error_state() {
    RegFake f;
    f.set_eye(-9, 4);
    f.stuck_from_write = 1;
    gq_report r;
    check_status(r, run(f, defaults(), r), GQ_ERR_STUCK_LANE);
    CHECK_EQ(r.n_points, 5u);
    CHECK_EQ(r.points[0].offset, 0);
    CHECK_EQ(r.points[0].clean, 0u);
    CHECK_EQ(r.points[0].bits, 0u);
    CHECK_EQ(r.points[4].offset, -21);
    CHECK_EQ(r.words_total, 624u);
    CHECK_EQ(r.words_total, f.words_waited);
    CHECK_EQ(r.last_status & 0x1Fu, 0x0Bu);
    CHECK_EQ(f.offset_reg, 0);
    CHECK_EQ(f.ctrl_reg, GQ_CTRL_LOOP_EN);
    CHECK_EQ(f.irq_status, 0xBu);
    CHECK_EQ(r.zero_checks, 0u);
    RegFake g;
    g.set_eye(3, 12);
    g.lose_lock_unclean = true;
    g.never_relock = true;
    gq_config c = defaults();
    c.lock_timeout = 300;
    check_status(r, run(g, c, r), GQ_ERR_LOCK_LOST);
    CHECK_EQ(r.n_points, 3u);
    CHECK_EQ(r.points[2].offset, -23);
    CHECK_EQ(r.words_total, 416u);
    CHECK_EQ(r.last_status & 0x1Fu, 0x13u);
    CHECK_EQ(g.irq_status, 0xDu);  // the lock, the loss, the time-out
}

// A bus that keeps the words waited in 64 bits and answers only what the bring-up reads before its lock: ID,
// OFFSET (the clamp, -24..13), MODE (bits 1:0 as written, never in effect), STATUS in ACQUIRE.
struct Ledger {
    uint64_t waited = 0;
    uint32_t waits = 0, max_wait = 0, mode = 0;
    int32_t offset = 0;
    static uint32_t read(void *ctx, uint32_t addr) {
        Ledger &l = *static_cast<Ledger *>(ctx);
        if (addr == GQ_REG_ID) return GQ_ID_VALUE;
        if (addr == GQ_REG_OFFSET) return static_cast<uint32_t>(l.offset);
        if (addr == GQ_REG_MODE) return l.mode;
        if (addr == GQ_REG_STATUS) return 1u;
        return 0u;
    }
    static void write(void *ctx, uint32_t addr, uint32_t value) {
        Ledger &l = *static_cast<Ledger *>(ctx);
        if (addr == GQ_REG_MODE) l.mode = value & 3u;
        if (addr == GQ_REG_OFFSET) {
            int32_t v = static_cast<int8_t>(static_cast<uint8_t>(value & 0xFFu));
            l.offset = v < -24 ? -24 : (v > 13 ? 13 : v);
        }
    }
    static void wait(void *ctx, uint32_t words) {
        Ledger &l = *static_cast<Ledger *>(ctx);
        l.waited += words;
        ++l.waits;
        if (words > l.max_wait) l.max_wait = words;
    }
    gq_bus bus() { return gq_bus{read, write, wait, nullptr, this}; }
};

gq_config largest() {
    gq_config c;
    c.start_code = 63;
    c.lock_timeout = GQ_MAX_TIMEOUT;
    c.stuck_timeout = GQ_MAX_TIMEOUT;
    c.poll_words = GQ_MAX_POLL_WORDS;
    c.lock_wait_words = GQ_MAX_LOCK_WAIT_WORDS;
    c.settle_words = GQ_MAX_SETTLE_WORDS;
    c.sweep_words = GQ_MAX_SWEEP_WORDS;
    c.mode = GQ_MODE_QR;
    c.mode_polls = GQ_MAX_MODE_POLLS;
    return c;
}

// Every setting at its limit. A good bring-up on a range -2..2 with the eye -1..1: the lock's first poll at
// 65,535 words, then 5 points, the count at 0 and the centre's, each a settle of 2^20 and a count of 2^24
// words: 65,535 + 7 x 17,825,792 = 124,846,079 words, exact in words_total and in the fake's own sum; 2^28
// bits at each clean point (the basis), 3 x 2^24 errors at an unclean one; the basis's bound
// -ln(0.05) / 2^28 = 1.12e-08. Then the longest waits on a 64-bit ledger: the mode never in effect (4,095 waits
// of 65,535: 268,365,825 words) and no lock (2^24 words in 256 polls of 65,535 and a last one of 256).
void test_largest_settings() {
    RegFake f;
    f.omin = -2;
    f.omax = 2;
    f.set_eye(-1, 1);
    const gq_config c = largest();
    gq_report r;
    check_status(r, run(f, c, r), GQ_OK);
    CHECK_EQ(r.lock_words, 65535u);
    CHECK_EQ(r.n_points, 5u);
    CHECK_EQ(r.zero_checks, 1u);
    CHECK_EQ(r.words_total, 124846079u);
    CHECK_EQ(f.words_waited, 124846079u);
    CHECK_EQ(f.max_wait, GQ_MAX_SWEEP_WORDS);
    CHECK_EQ(r.margin_basis_bits, 268435456u);
    CHECK_EQ(r.points[0].bits, 268435456u);
    CHECK_EQ(r.points[0].clean, 1u);
    CHECK_EQ(r.points[2].offset, 2);
    CHECK_EQ(r.points[2].errors, 3u * 16777216u);
    CHECK_EQ(r.centre, 0);
    CHECK_EQ(r.centre_bits, 268435456u);
    CHECK_EQ(f.start_code_reg, 63u);
    CHECK_EQ(f.ctrl_reg, GQ_CTRL_MISSION);
    CHECK(Text(r).has("\nmargin_basis = 0 errors in 268435456 bits a point (an error rate below 1.12e-08 at "
                      "95 % confidence, not 1e-12)\n"));
    {
        Ledger l;
        gq_config m = largest();
        m.mode = GQ_MODE_HR;
        const gq_bus b = l.bus();
        check_status(r, gq_bringup(&b, &m, &r), GQ_ERR_MODE_NOT_IN_EFFECT);
        CHECK_EQ(l.waited, 268365825ull);
        CHECK_EQ(r.mode_words, 268365825u);
        CHECK_EQ(r.words_total, 268365825u);
        CHECK_EQ(l.waits, 4095u);
    }
    {
        Ledger l;
        l.mode = 0;
        gq_config m = largest();
        const gq_bus b = l.bus();  // no reset: QR's MODE written and read once (in effect at once)
        check_status(r, gq_bringup(&b, &m, &r), GQ_ERR_NO_LOCK);
        CHECK_EQ(l.waited, 16777216ull);
        CHECK_EQ(r.lock_words, 16777216u);
        CHECK_EQ(r.words_total, 16777216u);
        CHECK_EQ(l.waits, 257u);
        CHECK_EQ(l.max_wait, 65535u);
    }
}

// ---------------------------------------------------------------------------------------------------
// names, text, accessors

void test_status_names() {
    const char *want[] = {"GQ_OK",
                          "GQ_ERR_ARGUMENT",
                          "GQ_ERR_BAD_ID",
                          "GQ_ERR_BAD_STATUS",
                          "GQ_ERR_STUCK_LANE",
                          "GQ_ERR_LOCK_TIMEOUT",
                          "GQ_ERR_NO_LOCK",
                          "GQ_ERR_LOCK_LOST",
                          "GQ_ERR_NEVER_CLEAN",
                          "GQ_ERR_EDGE_LOW",
                          "GQ_ERR_EDGE_HIGH",
                          "GQ_ERR_CENTRE_NOT_CLEAN",
                          "GQ_ERR_OFFSET_RANGE",
                          "GQ_ERR_MODE_NOT_IN_EFFECT",
                          "GQ_ERR_CONFIG"};
    for (int i = 0; i < 15; ++i) {
        const char *got = gq_status_name(static_cast<gq_status>(i));
        CHECK(got != nullptr && std::strcmp(got, want[i]) == 0);
        gq_report r{};
        r.status = static_cast<gq_status>(i);
        char first[64];
        std::snprintf(first, sizeof first, "status = %s\n", want[i]);
        CHECK(Text(r).starts(first));
    }
    CHECK(std::strcmp(gq_status_name(static_cast<gq_status>(15)), "unknown") == 0);
    CHECK(std::strcmp(gq_mode_name(GQ_MODE_QR), "qr") == 0);
    CHECK(std::strcmp(gq_mode_name(GQ_MODE_HR), "hr") == 0);
    CHECK(std::strcmp(gq_mode_name(GQ_MODE_FR), "fr") == 0);
    CHECK(std::strcmp(gq_mode_name(3), "unknown") == 0);
    CHECK_EQ(gq_codes_per_ui(GQ_MODE_QR), 16u);
    CHECK_EQ(gq_codes_per_ui(GQ_MODE_HR), 32u);
    CHECK_EQ(gq_codes_per_ui(GQ_MODE_FR), 64u);
    CHECK_EQ(gq_codes_per_ui(3), 0u);
    CHECK(std::strcmp(gq_status_name(static_cast<gq_status>(-1)), "unknown") == 0);
}

void test_report_text_snprintf() {
    RegFake f;
    f.set_eye(-9, 4);
    gq_report r;
    run(f, defaults(), r);
    const Text full(r);
    CHECK_EQ(full.len, std::strlen(full.buf));
    CHECK(full.len > 1000u && full.len < sizeof full.buf);
    CHECK_EQ(gq_report_text(&r, nullptr, 0), full.len);
    char small[10];
    std::memset(small, 'x', sizeof small);
    CHECK_EQ(gq_report_text(&r, small, sizeof small), full.len);
    CHECK(small[9] == '\0');
    CHECK(std::strncmp(small, full.buf, 9) == 0);
    char one[1] = {'x'};
    CHECK_EQ(gq_report_text(&r, one, 1), full.len);
    CHECK(one[0] == '\0');
    // every line is 'name = value'
    int lines = 0;
    bool all = true;
    for (const char *p = full.buf; *p;) {
        const char *nl = std::strchr(p, '\n');
        if (!nl) { all = false; break; }
        const char *eq = std::strstr(p, " = ");
        if (!eq || eq >= nl || eq == p || eq + 3 >= nl) all = false;
        ++lines;
        p = nl + 1;
    }
    CHECK(all);
    // 26 report lines (the 20 from before, margin_basis, centre_engaged, centre_released, centre_freq,
    // zero_checks, zero_check) and one a point
    CHECK_EQ(lines, 26 + 16);
    char tiny[4];
    CHECK_EQ(gq_report_text(nullptr, tiny, sizeof tiny), 0u);
    CHECK(tiny[0] == '\0');
}

void test_accessors_and_defaults() {
    RegFake f;
    const gq_bus b = f.bus();
    CHECK_EQ(gq_read(&b, GQ_REG_ID), GQ_ID_VALUE);
    gq_write(&b, GQ_REG_OFFSET, 0xF0u);  // -16
    CHECK_EQ(gq_read(&b, GQ_REG_OFFSET), 0xFFFFFFF0u);
    gq_write(&b, GQ_REG_OFFSET, 0x40u);  // +64 clamps to 13
    CHECK_EQ(gq_read(&b, GQ_REG_OFFSET), 13u);
    CHECK_EQ(gq_read(nullptr, GQ_REG_ID), 0u);
    gq_write(nullptr, GQ_REG_CTRL, 0u);  // no crash
    gq_config c;
    std::memset(&c, 0xA5, sizeof c);
    gq_default_config(&c);
    CHECK_EQ(c.start_code, 0u);
    CHECK_EQ(c.lock_timeout, 4096u);
    CHECK_EQ(c.stuck_timeout, 512u);
    CHECK_EQ(c.poll_words, 8u);
    CHECK_EQ(c.lock_wait_words, 8192u);
    CHECK_EQ(c.settle_words, 40u);
    CHECK_EQ(c.sweep_words, 64u);
    CHECK_EQ(c.mode, GQ_MODE_QR);
    CHECK_EQ(c.mode_polls, 16u);
    gq_default_config(nullptr);  // no crash
}

struct Test {
    const char *name;
    void (*fn)();
};

const Test kTests[] = {
    {"good_eye_even_asymmetric", test_good_eye_even_asymmetric},
    {"good_eye_lock_dropped_at_edges", test_good_eye_lock_dropped_at_edges},
    {"good_eye_odd_other_settings", test_good_eye_odd_other_settings},
    {"sweep_order", test_sweep_order},
    {"fallback_eye_high_side", test_fallback_eye_high_side},
    {"short_runs_and_single_offsets", test_short_runs_and_single_offsets},
    {"even_run_rounds_towards_zero", test_even_run_rounds_towards_zero},
    {"odd_run_takes_its_middle", test_odd_run_takes_its_middle},
    {"fallback_tie_takes_low_run", test_fallback_tie_takes_low_run},
    {"fallback_longer_high_run_wins", test_fallback_longer_high_run_wins},
    {"clean_needs_sync_and_bits", test_clean_needs_sync_and_bits},
    {"no_reset_callback", test_no_reset_callback},
    {"minor_version_accepted", test_minor_version_accepted},
    {"lock_at_the_firmware_limit", test_lock_at_the_firmware_limit},
    {"config_bounds_accepted", test_config_bounds_accepted},
    {"err_argument_null", test_err_argument_null},
    {"err_config", test_err_config},
    {"err_argument_throwing_callback", test_err_argument_throwing_callback},
    {"err_bad_id", test_err_bad_id},
    {"err_bad_status_high_bit", test_err_bad_status_high_bit},
    {"err_bad_status_locked_in_acquire", test_err_bad_status_locked_in_acquire},
    {"err_bad_status_flag_outside_error", test_err_bad_status_flag_outside_error},
    {"err_bad_status_error_without_flag", test_err_bad_status_error_without_flag},
    {"err_bad_status_track_without_locked", test_err_bad_status_track_without_locked},
    {"err_bad_status_in_sweep", test_err_bad_status_in_sweep},
    {"err_stuck_lane", test_err_stuck_lane},
    {"holdoff_only_after_lock", test_holdoff_only_after_lock},
    {"err_lock_timeout", test_err_lock_timeout},
    {"err_no_lock_counted_in_words", test_err_no_lock_counted_in_words},
    {"err_bad_status_in_recovery", test_err_bad_status_in_recovery},
    {"err_stuck_lane_on_return", test_err_stuck_lane_on_return},
    {"err_lock_lost", test_err_lock_lost},
    {"err_lock_lost_at_clean_in_fallback", test_err_lock_lost_at_clean_in_fallback},
    {"err_lock_not_regained_after_return", test_err_lock_not_regained_after_return},
    {"err_lock_not_regained_at_centre", test_err_lock_not_regained_at_centre},
    {"err_lock_lost_at_centre_count", test_err_lock_lost_at_centre_count},
    {"err_never_clean", test_err_never_clean},
    {"err_edge_low", test_err_edge_low},
    {"err_edge_high", test_err_edge_high},
    {"err_edge_open_both_ends", test_err_edge_open_both_ends},
    {"err_edges_in_fallback", test_err_edges_in_fallback},
    {"err_centre_not_clean", test_err_centre_not_clean},
    {"err_offset_readback", test_err_offset_readback},
    {"err_offset_range_from_clamp", test_err_offset_range_from_clamp},
    {"qr_with_reset_touches_no_mode", test_qr_with_reset_touches_no_mode},
    {"mode_write_and_poll", test_mode_write_and_poll},
    {"mode_without_reset_callback", test_mode_without_reset_callback},
    {"mode_never_in_effect", test_mode_never_in_effect},
    {"fr_skips_the_sweep", test_fr_skips_the_sweep},
    {"hr_one_sided_sweep", test_hr_one_sided_sweep},
    {"fake_start_follows_the_rtl", test_fake_start_follows_the_rtl},
    {"rerun_without_reset_after_an_error", test_rerun_without_reset_after_an_error},
    {"zero_counted_clean_before_the_low_side", test_zero_counted_clean_before_the_low_side},
    {"points_record_the_tracking_mode", test_points_record_the_tracking_mode},
    {"fake_loop_cfg_fields", test_fake_loop_cfg_fields},
    {"lock_gone_after_a_clean_count_counts_again", test_lock_gone_after_a_clean_count_counts_again},
    {"exit_state_mission_mode", test_exit_state_mission_mode},
    {"exit_event_in_centre_count", test_exit_event_in_centre_count},
    {"late_sync_point_not_clean", test_late_sync_point_not_clean},
    {"fallback_reads_the_error_state", test_fallback_reads_the_error_state},
    {"largest_settings", test_largest_settings},
    {"status_names", test_status_names},
    {"report_text_snprintf", test_report_text_snprintf},
    {"accessors_and_defaults", test_accessors_and_defaults},
};

}  // namespace

int main() {
    int passed = 0, failed = 0;
    for (const Test &t : kTests) {
        std::fflush(stdout);
        const pid_t pid = fork();
        if (pid < 0) {
            std::printf("FAIL %s: fork failed\n", t.name);
            ++failed;
            continue;
        }
        if (pid == 0) {
            g_failed_checks = 0;
            t.fn();
            std::fflush(stdout);
            _exit(g_failed_checks == 0 ? 0 : 1);
        }
        int ws = 0;
        if (waitpid(pid, &ws, 0) != pid) {
            std::printf("FAIL %s: lost the test's process\n", t.name);
            ++failed;
        } else if (WIFSIGNALED(ws)) {
            std::printf("FAIL %s: crashed (signal %d)\n", t.name, WTERMSIG(ws));
            ++failed;
        } else if (!WIFEXITED(ws) || WEXITSTATUS(ws) != 0) {
            std::printf("FAIL %s\n", t.name);
            ++failed;
        } else {
            std::printf("PASS %s\n", t.name);
            ++passed;
        }
    }
    std::printf("fw tests: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
