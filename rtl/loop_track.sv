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
    logic signed [9:0] f;                   // F
    logic signed [11:0] phi;                // PHI

    // from registers
    logic              rel_base, rel_up, rel_dn, p_up, p_dn, sf_up, sf_dn, run_full_1;
    logic signed [11:0] phi_t, phi_free, phi_held;
    logic signed [9:0] f_plus, f_minus;

    assign on         = enable && tracking;
    assign rel_base   = (rel_left != 7'd0);
    assign run_full_1 = (run >= 4'(RELEASE_RUN - 1));
    assign rel_up     = rel_base || (run_up && run_full_1);     // released if this word decides up
    assign rel_dn     = rel_base || (!run_up && (run != 4'd0) && run_full_1);
    assign p_up       = rel_up || ((hold_up == 2'd0) && (acc == 2'(ACC_STEP - 1)));    // an up decision steps
    assign p_dn       = rel_dn || ((hold_dn == 2'd0) && (acc == -2'(ACC_STEP - 1)));
    assign phi_t      = phi + {{2{f[9]}}, f};
    assign sf_up      = on && (phi_t >= UNIT);
    assign sf_dn      = on && (phi_t <= -UNIT);
    assign phi_free   = phi_t - (sf_up ? UNIT : 12'sd0) + (sf_dn ? UNIT : 12'sd0);     // the step taken
    assign phi_held   = sf_up ? UNIT : (sf_dn ? -UNIT : phi_t);                         // the step waits
    assign f_plus     = (f > FMAX - KI) ? FMAX : f + KI;
    assign f_minus    = (f < -FMAX + KI) ? -FMAX : f - KI;

    assign engaged    = on && !rel_base;
    assign released   = on && rel_base;
    assign freq       = f;

    // the verdict
    always_comb begin
        if (sf_up) begin
            up_v = !(dec_dn && p_dn);
            dn_v = 1'b0;
            up_en = 1'b1;
            dn_en = 1'b0;
        end else if (sf_dn) begin
            up_v = 1'b0;
            dn_v = !(dec_up && p_up);
            up_en = 1'b0;
            dn_en = 1'b1;
        end else begin
            up_v = dec_up;
            dn_v = dec_dn;
            up_en = !on || p_up;
            dn_en = !on || p_dn;
        end
    end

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
            f       <= '0;
            phi     <= '0;
        end else if (!on) begin
            acc     <= '0;
            hold_up <= '0;
            hold_dn <= '0;
            run     <= '0;
            run_up  <= 1'b0;
            rel_left <= '0;
            f       <= '0;
            phi     <= '0;
        end else begin
            if (dec_up) begin
                run    <= (run_up && run != 4'd0) ? ((run >= 4'(RELEASE_RUN)) ? run : run + 4'd1) : 4'd1;
                run_up <= 1'b1;
            end else if (dec_dn) begin
                run    <= (!run_up && run != 4'd0) ? ((run >= 4'(RELEASE_RUN)) ? run : run + 4'd1) : 4'd1;
                run_up <= 1'b0;
            end
            rel_left <= run_hit ? 7'(RELEASE_WORDS - 1) : (rel_base ? rel_left - 7'd1 : 7'd0);
            if (rel || sp_up || sp_dn)
                acc <= '0;
            else if (!blocked && dec_up)
                acc <= acc + 2'sd1;
            else if (!blocked && dec_dn)
                acc <= acc - 2'sd1;
            phi     <= ((sf_up && sp_up) || (sf_dn && sp_dn)) ? phi_held : phi_free;
            f       <= sp_up ? f_plus : (sp_dn ? f_minus : f);
            hold_up <= sp_up ? 2'(HOLD_WORDS) : ((hold_up != 2'd0) ? hold_up - 2'd1 : 2'd0);
            hold_dn <= sp_dn ? 2'(HOLD_WORDS) : ((hold_dn != 2'd0) ? hold_dn - 2'd1 : 2'd0);
        end
    end
endmodule
