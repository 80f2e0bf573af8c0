// loop_track: the loop's tracking mode (LOOP_CFG.HOLDOFF; off at reset, which is the specification's loop), a
// second-order loop that the firmware turns on after lock: the loop that ships. model/loop.py (Loop(holdoff=True))
// is the same, word for word.
//
// It acts while `on` (enable = LOOP_CFG.HOLDOFF, and the sequencer in TRACK); out of it every register here
// clears and the step is the word's decision, as the specification's loop has it. The decision (dec_up / dec_dn,
// loop_step's verdict on the word's votes: QR a lead of more than three, HR and FR the majority) is late: it
// enters only the verdict's last gates and the D inputs here; everything that chooses among them comes from
// registers.
// - Phase path, engaged: ACC adds each decision, and a phase step is taken when it reaches ACC_STEP (2) in
//   size (ACC then clears). After a phase step the next HOLD_WORDS (2) words' decisions the same way are
//   dropped: a step reaches the rotators three clk250 cycles after the word's second transfer
//   (giquart_logic.sv, latency_words = 1), so the next two words were sampled before it took effect and
//   still show the error it corrects.
// - Release: RELEASE_RUN (12) decisions the same way in a row (a word with no decision neither counts nor
//   breaks the run; the dropped ones count) mean an error that the engaged path cannot follow (the steep
//   part of a large sinusoidal jitter): for RELEASE_WORDS (120) words from the last word of such a run (that
//   word counted) each decision is a phase step, as in the specification's loop, and ACC stays clear.
// - Frequency path: F (1/1024 code a word) adds F_KI (6) for each phase step up and takes 6 off for each one
//   down, within +-F_MAX (300: 1,144 ppm); PHI adds F every word and gives a frequency step at +-1024. A word
//   steps one code at most: a frequency step that meets a phase step the same way waits a word (PHI held at
//   +-1024), one that meets a phase step the other way cancels it. At +-1000 ppm F settles near -+262, so the
//   phase path corrects about the crossings and needs no sustained slewing.
// Why these numbers (the model, model.track on the slow params of the clean-clone CI run of 5db4ced, QR,
// +-1000 ppm; docs/loop.md has the runs): the phase path on every decision with the hold-off (ACC_STEP 1, the
// earlier candidate) dithered 3.8 codes peak to peak and left 0.2999 UI of margin; on two decisions it
// dithers 3.1 to 3.4 and leaves 0.3242. A release after 8 to 10 decisions came in that dither at +-1000 ppm
// (margin 0.15 to 0.25 UI); after 14 it came too late for the jitter at 0.1 to 1 MHz that the specification's
// loop takes, and 48 or 80 words of release did not carry the loop through those jitter periods' steep parts
// where 120 did. F_KI 4 learnt the offset too slowly (releases at +-1000 ppm), 6 did; F_MAX 340 failed the
// jitter at 0.5 to 5 MHz. The two paths' steps and the release change on the word's decision alone, never on
// whether the logic could take the step (a load, its ramp, the offset's ramp), none of which happens while a
// lane tracks at a fixed offset.
//
// Timing: the step's verdict to rot_ctrl is up_v / dn_v (late: the decision and one or two gates chosen by
// registers) and up_en / dn_en (registers only), the step taken being up_v && up_en (and the loop's other
// enables), as rot_ctrl needs ("The late step"). With no frequency step: up_v = dec_up, up_en = P_up (the
// phase path would step on an up decision); with a frequency step up pending (sf_up, from PHI + F, registers):
// up_v = !(dec_dn && P_dn) (a phase step down cancels it) and up_en = 1, dn_v = dn_en = 0; the same mirrored.
// What is held in registers for that (the routed logic at the slow corner, the bench flow; failure note
// flow-loop-track-setup): rel_on, equal to rel_left != 0; PHI + F (phi_t) in place of PHI, so that the
// frequency step's test is a compare on a register; F + KI and F - KI (f_plus, f_minus) beside F, so that
// no adder stands in front of PHI + F's; and each next value is made for every way the word may go, the
// decision choosing last. The frequency step's +-1024 changes bits 11:10 alone, so the adders take the low
// bits straight from phi_t. As first written (rel_left compared to 0, PHI and F alone) setup missed at slow
// by 1.99 ns (build/co/f0: u_track.rel_left through five or3 and the verdict's choice to u_rot.rot_codes;
// the loop's path from u_votes.early -0.62 ns); with rel_on and PHI + F, by 0.70 ns on PHI + F's own update
// (build/co/f1: the +-1024 chosen in front of the adder); with the rest, loop_track's own paths had
// +0.20 ns (build/co/f2), and +0.33 ns with the flow's repair margin of flow/config.mk (build/co/f4).
// The outputs are those of the module as first written, cycle by cycle (Icarus,
// 2,000,000 cycles of random decisions, enables, TRACK and resets: 0 mismatches).
module loop_track #(
    parameter int ACC_STEP      = 2,
    parameter int HOLD_WORDS    = 2,
    parameter int RELEASE_RUN   = 12,
    parameter int RELEASE_WORDS = 120,
    parameter int F_KI          = 6,
    parameter int F_MAX         = 300
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,       // LOOP_CFG.HOLDOFF
    input  logic       tracking,     // the sequencer's state is TRACK
    input  logic       dec_up,       // the word's decision (late: loop_step)
    input  logic       dec_dn,
    output logic       up_v,         // the step's verdict (late); the step is up_v && up_en
    output logic       dn_v,         // (never both)
    output logic       up_en,        // registers only
    output logic       dn_en,
    output logic       engaged,      // the mode acts and is not released (LOOP_CFG.ENGAGED)
    output logic       released,     // the mode acts and is released (LOOP_CFG.RELEASED)
    output logic [9:0] freq          // F, two's complement (LOOP_CFG.FREQ)
);
    // Elaboration checks: each parameter within what its register holds and the logic below assumes; any other
    // value stops elaboration (Yosys read_slang and Icarus both stop on $error here).
    //   ACC_STEP 1..2: acc is -1..1 (2 bits), compared with ACC_STEP - 1;
    //   HOLD_WORDS 0..3: hold_up / hold_dn are 2 bits;
    //   RELEASE_RUN 2..15: run is 4 bits, saturating at RELEASE_RUN, and tested against RELEASE_RUN - 1;
    //   RELEASE_WORDS 2..128: rel_left (7 bits) is loaded with RELEASE_WORDS - 1, and rel_on's next value
    //     tests rel_left against 1 (a release of one word would never end);
    //   F_MAX 1..511 and F_KI 1..F_MAX: F, F + KI and F - KI are 10-bit two's complement within +-F_MAX, and
    //     F_MAX below F_UNIT keeps PHI + F within 12 bits and one frequency step a word.
    if (ACC_STEP < 1 || ACC_STEP > 2) begin : g_acc_step_bad
        $error("loop_track: ACC_STEP must lie in 1..2 (acc holds -1..1)");
    end
    if (HOLD_WORDS < 0 || HOLD_WORDS > 3) begin : g_hold_words_bad
        $error("loop_track: HOLD_WORDS must lie in 0..3 (2-bit hold counters)");
    end
    if (RELEASE_RUN < 2 || RELEASE_RUN > 15) begin : g_release_run_bad
        $error("loop_track: RELEASE_RUN must lie in 2..15 (a 4-bit run count)");
    end
    if (RELEASE_WORDS < 2 || RELEASE_WORDS > 128) begin : g_release_words_bad
        $error("loop_track: RELEASE_WORDS must lie in 2..128 (a 7-bit count of the words left)");
    end
    if (F_MAX < 1 || F_MAX > 511 || F_KI < 1 || F_KI > F_MAX) begin : g_freq_bad
        $error("loop_track: F_MAX must lie in 1..511 and F_KI in 1..F_MAX (10-bit F)");
    end

    localparam int F_UNIT = 1024;
    localparam logic signed [11:0] UNIT = 12'sd1024;
    localparam logic signed [9:0]  FMAX = 10'(F_MAX);
    localparam logic signed [9:0]  KI   = 10'(F_KI);

    logic              on;
    logic signed [1:0] acc;                 // -1..1 (ACC_STEP 2)
    logic [1:0]        hold_up, hold_dn;    // words in which a decision up / down is still dropped
    logic [3:0]        run;                 // decisions the same way in a row, saturating at RELEASE_RUN
    logic              run_up;              // the run's direction (up) when run != 0
    logic [6:0]        rel_left;             // words of release left
    logic              rel_on;               // rel_left != 0, a register of its own (Timing, below)
    logic signed [9:0] f;                   // F
    logic signed [9:0] f_plus, f_minus;     // F + KI and F - KI within +-F_MAX, registers kept with F
                                            // (Timing, below)
    logic signed [11:0] phi_t;              // PHI + F: the sum that the frequency step judges, held in
                                            // place of PHI (Timing, below); PHI = phi_t - F

    // from registers
    logic              rel_base, rel_up, rel_dn, p_up, p_dn, sf_up, sf_dn, run_full_1, ph_up, ph_dn;
    logic              x_up, x_dn, no_sf;
    logic [1:0]        top_free;
    logic signed [9:0] fp_plus, fp_minus, fm_plus, fm_minus;
    logic signed [11:0] s_n, s_u, s_d, phi_t_n, phi_t_u, phi_t_d;

    assign on         = enable && tracking;
    assign rel_base   = rel_on;
    assign run_full_1 = (run >= 4'(RELEASE_RUN - 1));
    assign rel_up     = rel_base || (run_up && run_full_1);     // released if this word decides up
    assign rel_dn     = rel_base || (!run_up && (run != 4'd0) && run_full_1);
    assign p_up       = rel_up || ((hold_up == 2'd0) && (acc == 2'(ACC_STEP - 1)));    // an up decision steps
    assign p_dn       = rel_dn || ((hold_dn == 2'd0) && (acc == -2'(ACC_STEP - 1)));
    assign ph_up      = (phi_t >= UNIT);    // a frequency step up is due (where the mode acts)
    assign ph_dn      = (phi_t <= -UNIT);
    assign sf_up      = on && ph_up;
    assign sf_dn      = on && ph_dn;
    // PHI after the frequency step taken, PHI + F -+ 1024: only bits 11:10 change, so the adders below take
    // the low bits straight from the register
    assign top_free   = phi_t[11:10] - {1'b0, ph_up} + {1'b0, ph_dn};
    // F's next values after a phase step up (from f_plus) and down (from f_minus), each within +-F_MAX
    assign fp_plus    = (f_plus > FMAX - KI) ? FMAX : f_plus + KI;
    assign fp_minus   = (f_plus < -FMAX + KI) ? -FMAX : f_plus - KI;
    assign fm_plus    = (f_minus > FMAX - KI) ? FMAX : f_minus + KI;
    assign fm_minus   = (f_minus < -FMAX + KI) ? -FMAX : f_minus - KI;
    // the next PHI + F for each way the word may go: no phase step (PHI's step taken, F held), a phase step
    // up (F + KI; PHI held at 1024 where a frequency step up meets it) and down; the word's decision chooses
    // last
    assign s_n        = 12'({top_free, phi_t[9:0]}) + 12'({{2{f[9]}}, f});
    assign s_u        = 12'({top_free, phi_t[9:0]}) + 12'({{2{f_plus[9]}}, f_plus});
    assign s_d        = 12'({top_free, phi_t[9:0]}) + 12'({{2{f_minus[9]}}, f_minus});
    assign phi_t_n    = s_n;
    assign phi_t_u    = ph_up ? 12'(UNIT + 12'({{2{f_plus[9]}}, f_plus})) : s_u;
    assign phi_t_d    = ph_dn ? 12'(-UNIT + 12'({{2{f_minus[9]}}, f_minus})) : s_d;

    assign engaged    = on && !rel_base;
    assign released   = on && rel_base;
    assign freq       = f;

    // the verdict, in terms that leave the decision one gate from up_v / dn_v (x_*, no_sf: registers)
    assign x_up  = sf_up && !p_dn;          // a frequency step up that no phase step down can cancel
    assign x_dn  = sf_dn && !p_up;
    assign no_sf = !sf_up && !sf_dn;
    assign up_v  = x_up || (sf_up && !dec_dn) || (no_sf && dec_up);
    assign dn_v  = x_dn || (sf_dn && !dec_up) || (no_sf && dec_dn);
    assign up_en = sf_up || (no_sf && (!on || p_up));
    assign dn_en = sf_dn || (no_sf && (!on || p_dn));

    // the word's phase step (late) and the registers' next values
    logic sp_up, sp_dn, rel, blocked, run_hit;
    assign sp_up   = on && dec_up && p_up;
    assign sp_dn   = on && dec_dn && p_dn;
    assign rel     = dec_up ? rel_up : (dec_dn ? rel_dn : rel_base);
    assign blocked = (dec_up && (hold_up != 2'd0)) || (dec_dn && (hold_dn != 2'd0));
    // the run after this word reaches RELEASE_RUN
    assign run_hit = (dec_up && run_up && run_full_1) || (dec_dn && !run_up && (run != 4'd0) && run_full_1)
                  || (!dec_up && !dec_dn && (run >= 4'(RELEASE_RUN)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc     <= '0;
            hold_up <= '0;
            hold_dn <= '0;
            run     <= '0;
            run_up  <= 1'b0;
            rel_left <= '0;
            rel_on  <= 1'b0;
            f       <= '0;
            f_plus  <= KI;
            f_minus <= -KI;
            phi_t   <= '0;
        end else if (!on) begin
            acc     <= '0;
            hold_up <= '0;
            hold_dn <= '0;
            run     <= '0;
            run_up  <= 1'b0;
            rel_left <= '0;
            rel_on  <= 1'b0;
            f       <= '0;
            f_plus  <= KI;
            f_minus <= -KI;
            phi_t   <= '0;
        end else begin
            if (dec_up) begin
                run    <= (run_up && run != 4'd0) ? ((run >= 4'(RELEASE_RUN)) ? run : run + 4'd1) : 4'd1;
                run_up <= 1'b1;
            end else if (dec_dn) begin
                run    <= (!run_up && run != 4'd0) ? ((run >= 4'(RELEASE_RUN)) ? run : run + 4'd1) : 4'd1;
                run_up <= 1'b0;
            end
            rel_left <= run_hit ? 7'(RELEASE_WORDS - 1) : (rel_base ? rel_left - 7'd1 : 7'd0);
            rel_on   <= run_hit || (rel_base && (rel_left != 7'd1));         // the next rel_left != 0
            if (rel || sp_up || sp_dn)
                acc <= '0;
            else if (!blocked && dec_up)
                acc <= acc + 2'sd1;
            else if (!blocked && dec_dn)
                acc <= acc - 2'sd1;
            phi_t   <= sp_up ? phi_t_u : (sp_dn ? phi_t_d : phi_t_n);
            f       <= sp_up ? f_plus : (sp_dn ? f_minus : f);
            f_plus  <= sp_up ? fp_plus : (sp_dn ? fm_plus : f_plus);
            f_minus <= sp_up ? fp_minus : (sp_dn ? fm_minus : f_minus);
            hold_up <= sp_up ? 2'(HOLD_WORDS) : ((hold_up != 2'd0) ? hold_up - 2'd1 : 2'd0);
            hold_dn <= sp_dn ? 2'(HOLD_WORDS) : ((hold_dn != 2'd0) ? hold_dn - 2'd1 : 2'd0);
        end
    end
endmodule
