// giquart_logic: the digital part of the giquart receiver (giquart specification; von Bueren et al.,
// "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate Selection in 90 nm Bulk CMOS", section III.B).
//
//   d8/e8 @ clk250 -> demux_1to2 -> vote_pipe (alexander_votes a transfer for QR, mode_votes on the word for
//     HR and FR; the mode in effect's counts ready @ clk125) -> loop_step (the word's decision) -> loop_track
//     (the tracking mode's second-order loop, LOOP_CFG.HOLDOFF; off, the decision is the step) ->
//     code_counter and rot_ctrl (rot_decode x12; the offset per mode and the mode in effect) ->
//     rot_se/rot_so/rot_w (from flops)
//   the data word (the mode's data samples, 16, 8 or 4 bits) registered @ clk125 -> prbs7_checker; the
//     same samples gathered @ clk125 by data_gather (the data output: 16-bit words, data_word/data_valid/
//     data_flag/data_locked); votes and
//   steps -> lock_detect (restarted by the sequencer and by a change of the mode in effect), sequencer,
//   loop_stats; reg_block: bus, map (MODE at 0x50), irq.
//
// Data-rate modes (rtl/README.md, "Data-rate modes"; model/modes.py): MODE selects QR (2 Gb/s, 16 pairs a
// word, a decision at a lead of more than three), HR (1 Gb/s, 8, the majority) or FR (500 Mb/s, 4, the
// majority). rot_ctrl holds the mode in effect:
// it takes MODE's value once the applied data offset has ramped to 0, so no rotator moves more than a code a
// word, and the votes, the data word and the offset's rotators follow it. The latency below is the same in
// every mode.
//
// Clocks: clk250 (from the receiver, CLK250) clocks the 1:2 stage's input flops and clk_div2; everything
// else runs on clk125, the output of clk_div2's flop, which is also an output for the register bus master.
// Reset: rst_n asserts asynchronously; each domain releases it through its own reset_sync.
//
// Loop latency: call the clk250 edges k (clk125 rises on even k, the "A" edges). A word is the transfer
// captured on A edge 2m (older) and the one captured on B edge 2m+1 (newer); vote_pipe has its counts in the
// 125 MHz domain from A edge 2m+2, and its votes reach the code and all rotator controls on A edge 2m+4, 3
// clk250 cycles after its second transfer. In the words of the model's loop (model.loop.Loop, pairing transfers
// from one captured on an A edge): latency_words = 1, i.e. the controls given after word n hold the steps of
// words up to n - 1. (A latency of 0 would need the votes within half a 125 MHz period, which the slow
// corner does not allow: rtl/README.md, the loop's latency.)
// The same latency in time, from a word's mean sampling instant to the rotators' new code (model/loop.py's
// LATENCY_PARTS_NS, docs/loop.md): 2.125 ns from the mean instant of the word's sixteen samples to clk250 edge
// 2m - 1, 8.0 ns for the AFE's two retiming cycles (a transfer sampled by the AFE's call k reaches this logic on
// edge k + 2), 12.0 ns in this logic (B edge 2m + 1 to A edge 2m + 4: the counts on A edge 2m + 2, then
// loop_step, loop_track, code_counter and rot_ctrl), 0 for the launch (the controls set the codes from the
// 500 MHz cycle that starts at that edge): 22.125 ns, 2.77 words of 8 ns; a step across an octant boundary
// completes half a word later (the interpolator's cells on the next B edge), 26.125 ns. These are the clocks'
// nominal edges: on the routed logic at slow the clk125 flops clock some 4 ns after the clk250 ones
// (vote_pipe.sv), by which the controls change later still.
//
// Data offset range: reg_block clamps an OFFSET write to OFFSET_MIN..OFFSET_MAX = -24..+13 codes, inside the
// offsets at which the data samplers' retiming across ROT2's clocks holds setup and hold at both the slow and
// the fast corner: bench retime (schematic) gave offset_min_codes..offset_max_codes = -28..+14 at slow and
// -26..+19 at fast (2026-12-19), -26..+14 common to both, with 8.8 ps (fast) and 21.5 ps (slow) to spare at
// its ends. The bench stands in for the rotators, so their INL (up to 17.8 ps each at slow, 35.7 ps between a
// data rotator and ROT2) and the samplers' mismatch (about 8 ps more resolve time over 16 samples) are not in
// those figures: they take one code off the upper end and two off the lower.
// With the retiming clocks one clk_buf behind the sampler clocks and the sampler's NAND latch (about 70 ps
// later Q), the bench gave -26..+13 at slow (boundaries -833.5 / +433.1 ps) and -25..+18 at fast (-796.4 /
// +574.7 ps; schematic, hand runs of 2026-12-20 on the tree before the front end's half current, which does
// not move the samplers' Q against their clocks). The same 43.6 ps allowance on those boundaries gives
// -24..+12: the lower end holds, the upper end +13 keeps 26.9 ps at slow against the allowance's 43.6. The
// clamp is left at -24..+13 (the firmware's sweep and its tests are built on it); a misretimed word at +13
// at slow would show as a closed eye at the sweep's far end, 6 or more codes beyond the edges it finds.
module giquart_logic #(
    parameter int OFFSET_MIN = -24,  // data offset range (codes): bench retime, slow and fast, see above
    parameter int OFFSET_MAX = 13
) (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [7:0]  d8,          // D0..D7, bit 0 the oldest
    input  logic [7:0]  e8,          // E0..E7, bit 0 the oldest
    output logic        clk125,      // the logic's 125 MHz clock; the register bus is synchronous to it
    input  logic [7:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [31:0] reg_rdata,
    output logic [15:0] rot_se,      // SE i of rotator r at bit 4r+i
    output logic [15:0] rot_so,      // SO i of rotator r at bit 4r+i
    output logic [31:0] rot_w,       // W i of rotator r at bit 8r+i
    output logic        irq,
    // the data output (rtl/data_gather.sv; rtl/README.md, "Data output"), flops on clk125, the register bus's
    // clock: 16 recovered bits, bit 0 the oldest, where data_valid is 1 (every word in QR, every second in HR,
    // every fourth in FR); data_flag with data_valid: the word's bits may not follow the last valid word's
    // (the first after reset, after a change of the mode in effect, in and just after a data offset ramp);
    // data_locked: the sequencer tracks (STATUS.LOCKED's state, a word later). None stops with CTRL.CHK_OFF.
    output logic [15:0] data_word,
    output logic        data_valid,
    output logic        data_flag,
    output logic        data_locked
);
    logic        rst250_n, rst125_n;
    logic        phase;          // clk125's value in the clk250 domain (the divider flop's output)
    logic [15:0] word_d, d;
    logic [7:0]  last_d, last_e;
    logic [4:0]  early, late, early_q, late_q;
    logic [4:0]  d_count;        // the data word's valid bits (16, 8, 4)
    logic [1:0]  mode, mode_now; // the MODE register and the mode in effect (rot_ctrl)
    logic        mode_pending, mode_changed;
    logic        transition, mixed, step_up, step_dn, step_up_en, step_dn_en, load;
    logic        off_ramp;       // rot_ctrl: the applied data offset ramps (the data output's flag)
    logic        ramp_up, ramp_dn, busy;   // code_counter: a load's ramp steps the code; a load or ramp holds it
    logic        off_hold_up, off_hold_dn; // rot_ctrl: the offset's ramp, having waited a word, takes this one
    logic        dec_up, dec_dn, up_raw, dn_raw, trk_up_en, trk_dn_en, holdoff_en, holdoff_engaged;
    logic        holdoff_released;
    logic [9:0]  holdoff_freq;
    logic [1:0]  mode_q;
    logic        mixed_q, step_up_q, step_dn_q;
    logic [5:0]  code, force_code, start_code, offset;
    logic [23:0] rot_codes;
    logic        loop_en, cnt_freeze, stats_off, chk_off, seq_start, cnt_clear, code_force;
    logic [15:0] stuck_timeout, lock_timeout, lock_time;
    logic [7:0]  lock_window, lock_near_min;
    logic [3:0]  lock_windows;
    logic [1:0]  seq_state;
    logic        restart, stuck_err, lock_err, lock_det, near;
    logic        ev_lock, ev_stuck, ev_lock_err, ev_lost;
    logic        chk_sync, chk_lost;
    logic [15:0] chk_loss_count;
    logic [31:0] err_count, bit_count, word_count;
    logic [15:0] early_count, late_count, up_count, dn_count;

    reset_sync u_rst250 (.clk(clk250), .arst_n(rst_n), .rst_n(rst250_n));
    clk_div2   u_div    (.clk250(clk250), .rst_n(rst250_n), .clk125(clk125), .phase(phase));
    reset_sync u_rst125 (.clk(clk125), .arst_n(rst_n), .rst_n(rst125_n));

    demux_1to2 u_demux (
        .clk250(clk250), .rst250_n(rst250_n), .phase(phase), .d8(d8), .e8(e8),
        .clk125(clk125), .rst125_n(rst125_n), .mode(mode_now), .d_off(chk_off), .last_d(last_d), .last_e(last_e),
        .word_d(word_d), .d(d), .d_count(d_count));

    // vote_pipe's word for HR's and FR's votes (mode_votes): in QR those votes are computed and not chosen, so
    // there the word's bits 14..0 reach them as 0 (bit 15, the next word's d_prev, is read in QR too); the
    // mode in effect is a clk125 register that changes on A edges, and the votes of a word are chosen on the A
    // edge after its B edge by the same register, so every chosen count is as before (power: the unused modes'
    // vote logic held still on a QR lane)
    logic [15:0] word_modes;
    assign word_modes = {word_d[15], (mode_now == 2'd0) ? 15'd0 : word_d[14:0]};
    vote_pipe u_votes (
        .clk250(clk250), .rst250_n(rst250_n), .phase(phase), .last_d(last_d), .last_e(last_e),
        .next_d(d8), .next_e(e8), .word_d(word_modes), .mode(mode_now), .clk125(clk125), .rst125_n(rst125_n),
        .early(early), .late(late), .transition(transition), .mixed(mixed));
    loop_step u_step (.early(early), .late(late), .qr(mode_now == 2'd0), .up(dec_up), .dn(dec_dn));

    // the tracking mode (LOOP_CFG.HOLDOFF, off at reset): loop_track's verdict (up_raw / dn_raw, late) and its
    // enables (trk_*_en, registers); off or out of TRACK the verdict is the decision and the enables are 1,
    // the specification's loop
    loop_track u_track (
        .clk(clk125), .rst_n(rst125_n), .enable(holdoff_en), .tracking(seq_state == 2'd2), .dec_up(dec_up),
        .dec_dn(dec_dn), .up_v(up_raw), .dn_v(dn_raw), .up_en(trk_up_en), .dn_en(trk_dn_en),
        .engaged(holdoff_engaged), .released(holdoff_released), .freq(holdoff_freq));

    assign load      = restart || code_force;
    // the step taken: the verdict (late) and its enables (registers); rot_ctrl takes the two apart, so that
    // the verdict chooses last among the controls made for each step (rtl/rot_ctrl.sv, "The late step")
    assign step_up_en = loop_en && trk_up_en && !busy && !off_hold_up;   // busy: a load, or its ramp
    assign step_dn_en = loop_en && trk_dn_en && !busy && !off_hold_dn;   // (code_counter)
    assign step_up    = up_raw && step_up_en;
    assign step_dn    = dn_raw && step_dn_en;

    code_counter u_code (
        .clk(clk125), .rst_n(rst125_n), .enable(loop_en), .up(step_up), .dn(step_dn), .load(load),
        .force_sel(code_force), .force_code(force_code), .start_code(start_code), .code(code), .ramp_up(ramp_up),
        .ramp_dn(ramp_dn), .busy(busy));

    // rot_codes: the four rotators' codes now (the code and the data offset that the controls apply, which
    // ramps one code a word to the OFFSET register's), for the register ROT_CODES
    rot_ctrl u_rot (
        .clk(clk125), .rst_n(rst125_n), .code(code), .ramp_up(ramp_up), .ramp_dn(ramp_dn), .up_v(up_raw),
        .dn_v(dn_raw), .up_en(step_up_en), .dn_en(step_dn_en), .offset(offset), .mode(mode), .mode_now(mode_now), .mode_pending(mode_pending),
        .rot_se(rot_se), .rot_so(rot_so), .rot_w(rot_w), .rot_codes(rot_codes),
        .hold_up(off_hold_up), .hold_dn(off_hold_dn), .ramp(off_ramp));

    // the word's votes and step, registered (a word later) for the lock detector and the counts, so that the
    // loop's comparison is the only long path from the word
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            early_q   <= '0;
            late_q    <= '0;
            mixed_q   <= 1'b0;
            step_up_q <= 1'b0;
            step_dn_q <= 1'b0;
        end else begin
            early_q   <= early;
            late_q    <= late;
            mixed_q   <= mixed;
            step_up_q <= step_up;
            step_dn_q <= step_dn;
        end
    end

    // the data output: the 1:2 stage's word packed by the mode in effect and gathered into 16-bit words (from
    // word_d, not from d, which CTRL.CHK_OFF's gate stops with the checker), all outputs flops (a clock-to-q
    // and the port buffer to the port), so that nothing is added to the loop's paths; off_ramp and the
    // sequencer's state are registers here
    data_gather u_data (
        .clk(clk125), .rst_n(rst125_n), .word_d(word_d), .mode(mode_now), .ramp(off_ramp),
        .tracking(seq_state == 2'd2),
        .data(data_word), .valid(data_valid), .flag(data_flag), .locked(data_locked));

    prbs7_checker u_chk (
        .clk(clk125), .rst_n(rst125_n), .r(d), .n(d_count), .clear(cnt_clear), .freeze(cnt_freeze),
        .off(chk_off), .sync(chk_sync), .lost(chk_lost), .err_count(err_count), .bit_count(bit_count),
        .loss_count(chk_loss_count));

    // a change of the mode in effect restarts the lock detector (its windows judged the old mode's votes), so
    // that LOCKED is never a verdict on a mode no longer in effect; mode_q is the mode in effect a word ago
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) mode_q <= 2'd0;
        else           mode_q <= mode_now;
    end
    assign mode_changed = (mode_q != mode_now);

    lock_detect u_lock (
        .clk(clk125), .rst_n(rst125_n), .restart(restart || mode_changed), .mixed(mixed_q),
        .step_up(step_up_q), .step_dn(step_dn_q), .window(lock_window), .near_min(lock_near_min),
        .windows(lock_windows), .locked(lock_det), .near(near));

    sequencer u_seq (
        .clk(clk125), .rst_n(rst125_n), .start(seq_start), .locked(lock_det), .transition(transition),
        .stuck_timeout(stuck_timeout), .lock_timeout(lock_timeout), .state(seq_state), .restart(restart),
        .stuck_err(stuck_err), .lock_err(lock_err), .lock_time(lock_time), .ev_lock(ev_lock),
        .ev_stuck(ev_stuck), .ev_lock_err(ev_lock_err), .ev_lost(ev_lost));

    loop_stats u_stats (
        .clk(clk125), .rst_n(rst125_n), .clear(cnt_clear), .freeze(cnt_freeze), .off(stats_off), .early(early_q),
        .late(late_q), .step_up(step_up_q), .step_dn(step_dn_q), .early_count(early_count), .late_count(late_count),
        .up_count(up_count), .dn_count(dn_count), .word_count(word_count));

    // LOOP_CFG.FREQ reads F where the mode acts (ENGAGED or RELEASED: HOLDOFF and TRACK, loop_track's on) and
    // 0 elsewhere, as the register map has it: loop_track clears F on the edge after the mode stops acting,
    // so without this a read in that one word gave the last F
    logic [9:0] holdoff_freq_rd;
    assign holdoff_freq_rd = (holdoff_engaged || holdoff_released) ? holdoff_freq : 10'd0;

    reg_block #(.OFFSET_MIN(OFFSET_MIN), .OFFSET_MAX(OFFSET_MAX)) u_regs (
        .clk(clk125), .rst_n(rst125_n), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .re(reg_re),
        .rdata(reg_rdata), .loop_en(loop_en), .cnt_freeze(cnt_freeze), .stats_off(stats_off), .chk_off(chk_off),
        .seq_start(seq_start),
        .cnt_clear(cnt_clear), .code_force(code_force), .force_code(force_code), .start_code(start_code),
        .offset(offset), .stuck_timeout(stuck_timeout), .lock_timeout(lock_timeout),
        .lock_window(lock_window), .lock_near_min(lock_near_min), .lock_windows(lock_windows), .irq(irq),
        .seq_state(seq_state), .stuck_err(stuck_err), .lock_err(lock_err), .lock_det(lock_det),
        .lock_time(lock_time), .ev_lock(ev_lock), .ev_stuck(ev_stuck), .ev_lock_err(ev_lock_err),
        .ev_lost(ev_lost), .code(code), .rot_codes(rot_codes), .chk_sync(chk_sync), .chk_lost(chk_lost),
        .chk_loss_count(chk_loss_count), .err_count(err_count), .bit_count(bit_count),
        .early_count(early_count), .late_count(late_count), .up_count(up_count), .dn_count(dn_count),
        .word_count(word_count), .holdoff(holdoff_en), .holdoff_engaged(holdoff_engaged),
        .holdoff_released(holdoff_released), .holdoff_freq(holdoff_freq_rd), .mode(mode), .mode_now(mode_now));
endmodule
