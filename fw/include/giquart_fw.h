/* giquart_fw.h: the giquart receiver's bring-up firmware, its one header.
 *
 * A C++ library (fw/src, built by g++ from the project's Makefile) with C linkage, so that a host program,
 * a microcontroller's start-up code or a Python bench (ctypes) can call it alike. It reaches the logic only
 * through the register accessors that the caller supplies (gq_bus): read and write of one 32-bit register
 * at a byte address of the register map (rtl/README.md), a wait of a number of 125 MHz words, and an
 * optional reset of the logic. It keeps no state between calls.
 *
 * Bring-up (gq_bringup):
 *   1. reset: the bus's reset callback if given (the logic's rst_n), then ID checked, the lane set up
 *      (OFFSET 0, START_CODE, LOCK_TIMEOUT and STUCK_TIMEOUT from the configuration, CTRL = LOOP_EN,
 *      IRQ_STATUS cleared) and the sequencer restarted (SEQ_START);
 *   2. lock: STATUS polled every poll_words until LOCKED, the first read after poll_words words and never
 *      before GQ_START_WORDS (2) words: for the word after the SEQ_START write the sequencer is still in
 *      its old state (ERROR after an error, TRACK after a lock), and for the START word after it STATUS
 *      still holds the old STUCK_ERR / LOCK_ERR (rtl/sequencer.sv clears them on leaving START; without a
 *      reset callback a re-run after an error would read them and stop on a stale error). STUCK_ERR,
 *      LOCK_ERR (in the error state) or a status word that the register map cannot give end it with their
 *      own codes, and so does the firmware's own time-out
 *      (lock_wait_words of waiting with no verdict). After lock, LOOP_CFG = HOLDOFF: the loop's tracking
 *      mode, a second-order loop: a frequency path whose rate F (1/1024 code a word, limited to about
 *      +-300) takes the steady frequency offset, so that the phase path needs no sustained slewing, and a
 *      phase path that accumulates one early/late decision a word with a hold-off after each step; on a
 *      sustained error in one direction the mode is released and steps as the specification's loop for a
 *      while, then engages again. The logic runs it only in TRACK (acquisition keeps the specification's
 *      loop; out of TRACK its state clears). The firmware sets it and leaves it on: it is the mode that
 *      carries traffic (below, wait_lock). Set before the sweep, so that the sweep centres the loop as it
 *      then tracks;
 *   3. sweep, outwards from the tracked centre: first offset 0. If it is clean, +1, +2, ... up to the
 *      first unclean offset (edge_high), or past OFFSET_MAX (GQ_ERR_EDGE_HIGH: the run reaches the end);
 *      then OFFSET back to 0 and the recovery (settle_words, then STATUS polled as in step 2 until LOCKED,
 *      within lock_wait_words: not regained, or LOCK_ERR, is GQ_ERR_LOCK_LOST, STUCK_ERR GQ_ERR_STUCK_LANE),
 *      and offset 0 counted again (zero_check) until a count is clean: LOCKED stays set while the loop
 *      slips (rtl/README.md, Lock), so LOCKED alone does not show that the loop tracks again after an
 *      unclean point. An unclean count goes back to polling LOCKED and counts again; the polls and counts
 *      of the return share lock_wait_words (the count that follows a lock on the last poll is still
 *      taken): no clean count within it is GQ_ERR_LOCK_LOST, and so is LOCKED gone at a clean count;
 *      then -1, -2, ... down to the first unclean offset (edge_low), or past OFFSET_MIN (GQ_ERR_EDGE_LOW).
 *      Each point: OFFSET written and read back, settle_words of waiting, CNT_CLEAR, sweep_words counted by
 *      the PRBS7 checker, the counts frozen and read (ERR_COUNT, BIT_COUNT, CHK_STATUS, and LOOP_CFG: its
 *      ENGAGED, RELEASED and FREQ fields go into the point: whether the loop's tracking mode acted, was
 *      released, and the frequency path's rate then); a point is clean when the checker stayed in sync,
 *      lost no sync, compared the whole basis (BIT_COUNT at least sweep_words words of the mode's bits,
 *      16, 8 or 4 a word: a checker that syncs late in the count compares fewer, and 0 errors in fewer bits
 *      is not the stated basis) and counted no error.
 *      Every count (a sweep point, a count at 0, the centre's, FR's) reads STATUS: the error state there
 *      (the sequencer stopped until the next SEQ_START, so that no later count means anything) ends the
 *      bring-up, STUCK_ERR as GQ_ERR_STUCK_LANE (before LOCK_ERR), LOCK_ERR (a lock lost and not regained
 *      within LOCK_TIMEOUT) as GQ_ERR_LOCK_LOST; so the fallback, which has no recovery between its points,
 *      ends on a lane that went quiet with GQ_ERR_STUCK_LANE, not with GQ_ERR_NEVER_CLEAN after the range.
 *      LOCKED is checked at each point: gone after a clean count, the point is counted once more at once
 *      (counts 2): clean again is GQ_ERR_LOCK_LOST, unclean makes it an unclean point; gone at an unclean
 *      point is expected (the data samplers sit on a crossing there, where the loop, whose votes use the
 *      data samples too, cannot track), the point is kept and that side's sweep ends there as its edge.
 *      The second count: the lock detector drops LOCKED two windows (128 words) after the loop stopped
 *      finding near words, so a short count at the eye's edge can end clean as the loop starts to slip
 *      there; the slip's errors show in the next count (docs/failures/fw-rerun-after-error.md).
 *      If offset 0 itself is unclean, the fallback: with the loop at offset 0 as it was (no recovery;
 *      offset 0's point, the first, stands for 0), the rest of the range OFFSET_MIN..OFFSET_MAX in order,
 *      LOCKED gone at an unclean point accepted, at a clean one (after its second count) GQ_ERR_LOCK_LOST;
 *      the longest run of clean
 *      offsets is taken (the first of equal ones from the low end), GQ_ERR_NEVER_CLEAN when there is none;
 *      its edges are the unclean offsets next to it, GQ_ERR_EDGE_LOW / GQ_ERR_EDGE_HIGH where it reaches
 *      OFFSET_MIN / OFFSET_MAX;
 *   4. centre: the clean run clean_low..clean_high (from the outward sweep: the last clean offset each
 *      side); the centre is its middle; an even run's middle, between two offsets, is rounded towards 0
 *      (the one of the two nearer 0) where both sides have an edge: OFFSET 0 is the centre of the loop
 *      that ships (the second-order tracking mode takes the frequency offset in its frequency path, so it
 *      has no lag, and at OFFSET 0 the data samplers sit half a UI from the crossings its edge samplers
 *      track), and 1,024 bits at each edge decide nothing at 1e-12; OFFSET written to it and read back,
 *      the recovery as above (settle_words, LOCKED regained within lock_wait_words, else
 *      GQ_ERR_LOCK_LOST), IRQ_STATUS cleared (W1C 0xF: the bring-up's own events so far, the lock and the
 *      lock losses and relocks at the sweep's edges), then one more point counted there (centre_errors,
 *      centre_bits; LOCKED gone there is GQ_ERR_LOCK_LOST): not clean is GQ_ERR_CENTRE_NOT_CLEAN; then
 *      IRQ_STATUS read: an event during the centre's count (a lock lost and regained, a stuck lane) is
 *      GQ_ERR_STUCK_LANE for a stuck lane, else GQ_ERR_LOCK_LOST; then CTRL = GQ_CTRL_MISSION (below);
 *   5. report: margin each side in codes (centre to the run's last clean offset) and in UI (the mode's
 *      codes a UI: 16 in QR, a code 31.25 ps of a 500 ps UI at 2 Gb/s; 32 in HR, 1 Gb/s; 64 in FR). The
 *      margin's basis is 0 errors in the bits of one point (margin_basis_bits: sweep_words words of 16, 8
 *      or 4 bits; 1,024 with the defaults in QR). It is a bound, not an estimate: 0 errors in n bits puts
 *      the error rate there below -ln(0.05) / n at 95 % confidence (the rule of three, about 3 / n), so
 *      below about 3e-3 for 1,024 bits (2.93e-3; 5.85e-3 for HR's 512), nowhere near 1e-12.
 * Every failure returns its own gq_status, and the report names it (gq_status_name, gq_report_text).
 *
 * The state the lane is left in (the register map: the logic's README and rtl/reg_block.sv).
 * On GQ_OK, the lane carries traffic in mission mode:
 *   CTRL = GQ_CTRL_MISSION = LOOP_EN | STATS_OFF | CHK_OFF (0x0000000D): the loop steps the code
 *     (LOOP_EN), the counts do not freeze (CNT_FREEZE 0), the loop counts (VOTES, STEPS, WORD_COUNT) and the
 *     PRBS7 checker are stopped with their clocks (STATS_OFF, CHK_OFF: the mode in which the logic's power
 *     is stated); their counts then hold (the checker's may take a last word after the centre's count:
 *     the report, not the registers, holds the bring-up's figures). CHK_OFF stops the checker alone (the
 *     bring-up's instrument, not the data path): the data the lane carries is not touched. A host that
 *     wants the checker or the counts again writes CTRL with the bit cleared (the checker hunts afresh);
 *   IRQ_STATUS = 0, the irq output low: the bring-up's own events cleared before the centre's count, and
 *     none in it (above); IRQ_ENABLE is not written (as the host or the reset left it, reset 0xF), so a
 *     later event (a lock lost in traffic) raises irq;
 *   OFFSET = the centre (FR: 0), LOOP_CFG = HOLDOFF (the tracking mode, the second-order loop), MODE the
 *     mode asked for, in effect; START_CODE, LOCK_TIMEOUT and STUCK_TIMEOUT from the configuration; the
 *     sequencer in TRACK.
 * On an error after the ID check, the lane is left for diagnosis: CTRL = LOOP_EN (the checker and the counts
 * running), OFFSET 0 (a failure in the sweep or before it) or the centre (a failure in step 4), IRQ_STATUS
 * holding the events since its last clear (step 1's, or the one before the centre's count), so that irq shows
 * them. GQ_ERR_BAD_ID writes nothing; GQ_ERR_ARGUMENT and GQ_ERR_CONFIG touch no register.
 *
 * Settings (gq_config, below) have stated ranges, checked before any bus access (GQ_ERR_CONFIG): with them
 * no wait, no sum of waits and no count of the bring-up can pass 32 bits (the most a bring-up can wait is
 * under 2.6e9 words, the most bits a point can count 2^28); report.words_total is exact.
 *
 * Data-rate modes (gq_config.mode: GQ_MODE_QR 2 Gb/s, GQ_MODE_HR 1 Gb/s, GQ_MODE_FR 500 Mb/s; the logic's
 * MODE register): in step 1, before SEQ_START, MODE is written and read every poll_words until its bits 9:8
 * (the mode in effect, which changes once the applied data offset has ramped to 0) read the mode, at most
 * mode_polls reads (else GQ_ERR_MODE_NOT_IN_EFFECT; bits 1:0 reading back other than written is
 * GQ_ERR_MODE_NOT_IN_EFFECT at once). QR after the reset callback writes nothing (the reset leaves MODE at QR,
 * in effect), so a QR bring-up with a reset is the one before the modes, access for access. Then SEQ_START
 * (the edge role moves to another rotator with the mode). In HR (offset on ROT3 alone, a UI of 32 codes,
 * the offset range about -24..+13, less than the eye) a side of the sweep that stays clean to the end of the
 * range is not an error: its margin is "at least" (GQ_MARGIN_LOW_AT_LEAST / GQ_MARGIN_HIGH_AT_LEAST in
 * report.margin_flags), its edge is not found (edge 0), and the centre is the middle of the known clean run
 * (an even run's middle rounded towards the open side). In FR OFFSET moves no sampling point (both roles are
 * ROT3's two outputs): no sweep, OFFSET left 0, one check counted at 0 as the centre's is (IRQ_STATUS cleared
 * before it and read after it, GQ_ERR_CENTRE_NOT_CLEAN if unclean, CTRL = GQ_CTRL_MISSION on GQ_OK),
 * margins not measured (GQ_MARGIN_NOT_MEASURED; the margin fields 0 and printed as not_measured).
 */
#ifndef GIQUART_FW_H
#define GIQUART_FW_H

#include <stddef.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* The register map's byte addresses (rtl/reg_block.sv holds the same table). */
enum gq_reg {
    GQ_REG_ID = 0x00, GQ_REG_CTRL = 0x04, GQ_REG_STATUS = 0x08, GQ_REG_IRQ_STATUS = 0x0C,
    GQ_REG_IRQ_ENABLE = 0x10, GQ_REG_CODE = 0x14, GQ_REG_START_CODE = 0x18, GQ_REG_OFFSET = 0x1C,
    GQ_REG_ROT_CODES = 0x20, GQ_REG_STUCK_TIMEOUT = 0x24, GQ_REG_LOCK_TIMEOUT = 0x28,
    GQ_REG_LOCK_CFG = 0x2C, GQ_REG_LOCK_TIME = 0x30, GQ_REG_CHK_STATUS = 0x34, GQ_REG_ERR_COUNT = 0x38,
    GQ_REG_BIT_COUNT = 0x3C, GQ_REG_VOTES = 0x40, GQ_REG_STEPS = 0x44, GQ_REG_WORD_COUNT = 0x48,
    GQ_REG_LOOP_CFG = 0x4C, GQ_REG_MODE = 0x50
};

#define GQ_ID_VALUE        0x47510100u  /* "GQ", major 1, minor 0 */
#define GQ_ID_MAJOR_MASK   0xFFFFFF00u  /* the firmware accepts any minor version of major 1 */
#define GQ_CTRL_LOOP_EN    (1u << 0)
#define GQ_CTRL_CNT_FREEZE (1u << 1)
#define GQ_CTRL_STATS_OFF  (1u << 2)  /* the loop counts hold, clocks stopped (mission mode); reset 0 */
#define GQ_CTRL_CHK_OFF    (1u << 3)  /* the checker leaves sync and stops, counts hold (mission mode); reset 0 */
#define GQ_CTRL_MISSION    (GQ_CTRL_LOOP_EN | GQ_CTRL_STATS_OFF | GQ_CTRL_CHK_OFF)  /* 0x0D: CTRL on GQ_OK */
#define GQ_CTRL_SEQ_START  (1u << 8)
#define GQ_CTRL_CNT_CLEAR  (1u << 9)
#define GQ_ST_STATE_MASK   0x3u         /* 0 start, 1 acquire, 2 track, 3 error */
#define GQ_ST_LOCKED       (1u << 2)
#define GQ_ST_STUCK_ERR    (1u << 3)
#define GQ_ST_LOCK_ERR     (1u << 4)
#define GQ_ST_CHK_SYNC     (1u << 5)
#define GQ_ST_LOCK_DET     (1u << 6)
#define GQ_ST_IRQ          (1u << 7)
#define GQ_ST_DEFINED      0xFFu        /* STATUS bits 31:8 always read 0 */
/* LOOP_CFG (0x4C). HOLDOFF R/W, reset 0: the tracking mode, the second-order loop (a frequency path and a
 * phase path with a hold-off after each step). The rest read only, reset 0: ENGAGED, the mode acts now
 * (HOLDOFF, the sequencer in TRACK, not released); RELEASED, the mode on in TRACK but released, stepping as
 * the specification's loop after a sustained error in one direction (never set with ENGAGED); FREQ, bits
 * 31:16, the frequency path's rate F, two's complement, in 1/1024 code a word (about -300..300), 0 out of
 * TRACK or with HOLDOFF 0 (the state clears there). A word is 16 UI of 16 codes in QR (8 of 32 in HR, 4 of
 * 64 in FR), 256 codes in every mode, so an offset of 1,000 ppm is 0.256 codes a word, F about 262. */
#define GQ_LOOP_CFG_HOLDOFF  (1u << 0)
#define GQ_LOOP_CFG_ENGAGED  (1u << 8)
#define GQ_LOOP_CFG_ENGAGED_SHIFT 8
#define GQ_LOOP_CFG_RELEASED (1u << 9)
#define GQ_LOOP_CFG_RELEASED_SHIFT 9
#define GQ_LOOP_CFG_FREQ_SHIFT 16      /* FREQ: bits 31:16, sign-extended by the reader */
#define GQ_START_WORDS     2            /* words after a SEQ_START write before STATUS shows the restart
                                           (the start pulse's word, then the START word with the old flags) */
#define GQ_CHK_IN_SYNC     (1u << 0)
#define GQ_CHK_LOST        (1u << 1)
#define GQ_CODES_PER_UI    16           /* QR; gq_codes_per_ui gives each mode's */
#define GQ_MODE_QR         0u           /* gq_config.mode and the MODE register's bits 1:0 */
#define GQ_MODE_HR         1u
#define GQ_MODE_FR         2u
#define GQ_MODE_SET_MASK   0x3u         /* MODE bits 1:0, R/W: the mode asked for (a write of 3 is ignored) */
#define GQ_MODE_EFFECT_SHIFT 8          /* MODE bits 9:8, R: the mode in effect */
#define GQ_MARGIN_NOT_MEASURED  (1u << 0)  /* report.margin_flags: no sweep (FR), margins not measured */
#define GQ_MARGIN_LOW_AT_LEAST  (1u << 1)  /* HR: clean down to OFFSET_MIN, the low margin at least that */
#define GQ_MARGIN_HIGH_AT_LEAST (1u << 2)  /* HR: clean up to OFFSET_MAX, the high margin at least that */

/* Results. Each failure has its own code; gq_status_name gives its name. */
typedef enum gq_status {
    GQ_OK = 0,
    GQ_ERR_ARGUMENT = 1,          /* a null bus, configuration, report or callback, or a callback that
                                     throws */
    GQ_ERR_BAD_ID = 2,            /* ID is not giquart major 1: no logic, or the bus reads garbage */
    GQ_ERR_BAD_STATUS = 3,        /* a STATUS word the register map cannot give (bits 31:8 set, LOCKED
                                     outside track, an error flag outside the error state and the START
                                     word, which keeps the flags of the error before it) */
    GQ_ERR_STUCK_LANE = 4,        /* the sequencer's STUCK_ERR: no data transitions (while waiting for
                                     lock, or for its return after an OFFSET write, or the error state
                                     read at a count, or a stuck-lane event in the centre's count) */
    GQ_ERR_LOCK_TIMEOUT = 5,      /* the sequencer's LOCK_ERR: no lock within LOCK_TIMEOUT words (while
                                     waiting for the first lock, step 2) */
    GQ_ERR_NO_LOCK = 6,           /* the firmware's own time-out: lock_wait_words with no verdict */
    GQ_ERR_LOCK_LOST = 7,         /* LOCKED gone at a clean offset of the sweep (counted clean twice) or
                                     at the centre's
                                     count, or not regained (within lock_wait_words, or LOCK_ERR)
                                     after a return to 0 or to the centre, or offset 0 not counted
                                     clean within lock_wait_words after the return to 0, or the error
                                     state with LOCK_ERR read at a count, or a lock event (lost, reached)
                                     in IRQ_STATUS after the centre's count */
    GQ_ERR_NEVER_CLEAN = 8,       /* offset 0 unclean, and the fallback sweep of the whole range found
                                     no clean offset either */
    GQ_ERR_EDGE_LOW = 9,          /* the clean run reaches OFFSET_MIN: the low edge is not found (the
                                     outward sweep clean down to OFFSET_MIN, or the fallback's run) */
    GQ_ERR_EDGE_HIGH = 10,        /* the clean run reaches OFFSET_MAX: the high edge is not found (the
                                     outward sweep clean up to OFFSET_MAX, or the fallback's run) */
    GQ_ERR_CENTRE_NOT_CLEAN = 11, /* the check at the centre after the sweep counted errors */
    GQ_ERR_OFFSET_RANGE = 12,     /* the OFFSET clamp reads back a range that does not hold 0, or a
                                     written offset reads back other than written */
    GQ_ERR_MODE_NOT_IN_EFFECT = 13, /* MODE bits 9:8 did not read the mode within mode_polls reads, or
                                     bits 1:0 did not read back the mode written */
    GQ_ERR_CONFIG = 14            /* a gq_config setting outside its range (gq_config's comments, the
                                     GQ_MAX_ limits): nothing is touched on the bus */
} gq_status;

/* Register accessors, supplied by the caller. ctx is passed back unchanged. */
typedef uint32_t (*gq_read_fn)(void *ctx, uint32_t addr);
typedef void (*gq_write_fn)(void *ctx, uint32_t addr, uint32_t value);
typedef void (*gq_wait_fn)(void *ctx, uint32_t words);  /* let this many 125 MHz words pass */
/* May be null. Hold rst_n low for at least 8 CLK250 cycles with CLK250 running, release it, and return no
 * sooner than the 7th CLK250 rising edge after the release, when the bus can be used (datasheet, section 11,
 * "Power-up, reset and the logic's levels"). gq_bringup reads ID as soon as it returns: a callback that
 * returns at the release fails with GQ_ERR_BAD_ID. */
typedef void (*gq_reset_fn)(void *ctx);

typedef struct gq_bus {
    gq_read_fn read;
    gq_write_fn write;
    gq_wait_fn wait;
    gq_reset_fn reset;
    void *ctx;
} gq_bus;

/* The settings' upper limits (each setting's lower limit is 1; start_code 0..63, mode 0..2). With them the
 * most a bring-up can wait, (mode_polls - 1) x poll_words + 3 x lock_wait_words + 66 x settle_words +
 * 130 x sweep_words (the mode's polls, the lock, at most 64 points of a settle and two counts, the return to
 * 0's and the centre's recoveries and counts), is 2,568,941,569 words, under 2^32, and a point's bits,
 * 16 x sweep_words, at most 2^28: no wait or count can wrap its 32 bits. */
#define GQ_MAX_TIMEOUT         65535u          /* lock_timeout, stuck_timeout: the registers' 16 bits */
#define GQ_MAX_POLL_WORDS      65535u          /* 524 us */
#define GQ_MAX_LOCK_WAIT_WORDS (1u << 24)      /* 16,777,216 words, 134 ms */
#define GQ_MAX_SETTLE_WORDS    (1u << 20)      /* 1,048,576 words, 8.4 ms */
#define GQ_MAX_SWEEP_WORDS     (1u << 24)      /* 2^28 bits a point in QR (a bound below about 1.1e-8) */
#define GQ_MAX_MODE_POLLS      4096u

/* The bring-up's settings; gq_default_config fills the values named there. A setting out of its range is
 * GQ_ERR_CONFIG. */
typedef struct gq_config {
    uint32_t start_code;       /* START_CODE, 0..63 (default 0) */
    uint32_t lock_timeout;     /* LOCK_TIMEOUT in words, 1..65535 (default 4096) */
    uint32_t stuck_timeout;    /* STUCK_TIMEOUT in words, 1..65535 (default 512) */
    uint32_t poll_words;       /* words between STATUS polls while waiting for lock, 1..65535 (default 8) */
    uint32_t lock_wait_words;  /* the firmware's own limit on waiting for a verdict, 1..2^24 (default 8192) */
    uint32_t settle_words;     /* words after an OFFSET write before counting, 1..2^20 (default 40: past the
                                  eye the loop wanders, as its votes use the data samples; back inside,
                                  it needs up to half a period of slew, 32 words at a code a word, and
                                  the checker two clean words to sync) */
    uint32_t sweep_words;      /* words counted at each offset, 1..2^24 (default 64: 1,024 bits in QR, 512
                                  in HR, 256 in FR) */
    uint32_t mode;             /* GQ_MODE_QR, _HR or _FR, 0..2 (default QR) */
    uint32_t mode_polls;       /* MODE reads, poll_words apart, for the mode to take effect, 1..4096 (default
                                  16: 120 words with the default poll; the logic's change takes |o| + 1 to
                                  2 |o| + 2 words from an applied offset o, at most 50 words for -24) */
} gq_config;

#define GQ_MAX_OFFSETS 64      /* the logic's offset range lies in -32..31 */

typedef struct gq_point {      /* one offset of the sweep (or one count at an offset) */
    int32_t offset;
    uint32_t errors;           /* ERR_COUNT */
    uint32_t bits;             /* BIT_COUNT */
    uint32_t sync_losses;      /* CHK_STATUS 31:16 */
    uint32_t clean;            /* 1 when clean (see above: in sync, no sync lost, no error, and bits at
                                  least sweep_words words of the mode's bits) */
    uint32_t words_at_start;   /* the bring-up's own word count when this offset was written (for a count
                                  without a write: when the count began) */
    uint32_t engaged;          /* LOOP_CFG.ENGAGED (bit 8) read after the count: 1 when the loop's tracking
                                  mode acted then, 0 when the loop was the specification's (or released) */
    uint32_t released;         /* LOOP_CFG.RELEASED (bit 9) read with it: 1 when the mode was on in TRACK
                                  but released (stepping as the specification's loop) */
    int32_t freq;              /* LOOP_CFG.FREQ (bits 31:16, sign-extended) read with it: the frequency
                                  path's rate F, 1/1024 code a word; 0 out of TRACK or with HOLDOFF 0 */
    uint32_t counts;           /* counts made here: 1, or 2 when LOCKED was gone after a clean count (the
                                  figures above are then the second count's) */
} gq_point;

typedef struct gq_report {
    gq_status status;
    uint32_t id;               /* ID as read */
    uint32_t last_status;      /* the last STATUS word read */
    uint32_t lock_words;       /* words waited from SEQ_START to LOCKED (the firmware's count) */
    uint32_t lock_time_reg;    /* LOCK_TIME as read after lock */
    int32_t offset_min, offset_max;   /* the range read back from the clamp */
    uint32_t n_points;
    gq_point points[GQ_MAX_OFFSETS];  /* in sweep order */
    int32_t clean_low, clean_high;    /* the chosen run of clean offsets (valid when found) */
    int32_t edge_low, edge_high;      /* first unclean offset each side (valid when found) */
    int32_t centre;                   /* the centre written at the end (0 when not reached) */
    int32_t margin_low_codes, margin_high_codes;  /* centre - clean_low, clean_high - centre */
    double margin_low_ui, margin_high_ui;         /* the same over GQ_CODES_PER_UI */
    uint32_t centre_errors, centre_bits;          /* the final check at the centre */
    uint32_t words_total;      /* every word the bring-up waited, from its first step to its return */
    uint32_t mode;             /* the mode asked for (gq_config.mode) */
    uint32_t mode_reg;         /* MODE as last read (0 when not read: QR after a reset) */
    uint32_t mode_words;       /* words waited for the mode to take effect */
    uint32_t margin_flags;     /* GQ_MARGIN_NOT_MEASURED, GQ_MARGIN_LOW_AT_LEAST, GQ_MARGIN_HIGH_AT_LEAST */
    uint32_t margin_basis_bits;   /* the bits counted at a point (sweep_words x 16, 8 or 4): a margin is the
                                     offsets with 0 errors in this many bits each, which bounds the error
                                     rate there below -ln(0.05) / margin_basis_bits at 95 % confidence
                                     (the rule of three: 2.93e-3 for 1,024), not at 1e-12; 0 when no
                                     margin is measured (FR) */
    uint32_t centre_engaged;      /* LOOP_CFG.ENGAGED after the centre's count (FR: the check at 0) */
    uint32_t centre_released;     /* LOOP_CFG.RELEASED then */
    int32_t centre_freq;          /* LOOP_CFG.FREQ then (sign-extended) */
    uint32_t zero_checks;         /* counts at offset 0 after the return from the high side (0 when there
                                     was no return: the fallback, FR, or a failure before it) */
    gq_point zero_check;          /* the last of them (offset 0) */
} gq_report;

void gq_default_config(gq_config *cfg);
gq_status gq_bringup(const gq_bus *bus, const gq_config *cfg, gq_report *report);
const char *gq_status_name(gq_status status);   /* "GQ_OK", "GQ_ERR_STUCK_LANE", ...; "unknown" else */
const char *gq_mode_name(uint32_t mode);        /* "qr", "hr", "fr"; "unknown" else */
uint32_t gq_codes_per_ui(uint32_t mode);        /* 16, 32, 64; 0 for no mode */
/* The report as text (one 'name = value' a line, the status by name first); returns the length that the
 * whole text needs, writes at most size - 1 characters and a terminating zero. */
size_t gq_report_text(const gq_report *report, char *buf, size_t size);

/* Register accessors on a bus, for the caller's own steps. */
uint32_t gq_read(const gq_bus *bus, uint32_t addr);
void gq_write(const gq_bus *bus, uint32_t addr, uint32_t value);

#ifdef __cplusplus
}
#endif

#endif /* GIQUART_FW_H */
