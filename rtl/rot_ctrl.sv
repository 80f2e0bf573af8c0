// rot_ctrl: the four rotators' codes and their controls (flops; the bits that a boundary step moves on the
// falling edge, the XOR of a rising-edge and a falling-edge flop: below).
//   ROT0 at c, ROT1 at c + 8 (+ offset in QR), ROT2 at c + 16, ROT3 at c + 24 (+ offset in QR and HR), mod 64
// (giquart block list, rotators; model.modes.rotator_codes). Bit order: rot_se[4r+i] = SE i of rotator r,
// rot_so[4r+i] = SO i, rot_w[8r+i] = W i.
//
// The data-rate mode in effect (mode_now; rtl/README.md, "Data-rate modes"): the mode that the votes, the
// data word and the offset's rotators follow. The offset is applied to ROT1 and ROT3 in QR, to ROT3 alone in
// HR, to none in FR (there OFFSET is held, and taken again in QR or HR). A change of the MODE register
// (mode) never moves a rotator by more than a code a word: while mode differs from mode_now (mode_pending),
// the offset's target is 0 (from the word after the write) and the applied offset ramps there, one code a
// word, as any offset move; on the
// edge where it is 0 and stays 0, mode_now takes mode's value (every rotator then at its nominal code c + 8r,
// the same in every mode); then the offset ramps to the target of the new mode (OFFSET in QR and HR, 0 in FR).
//
// One code a word: every rotator's code moves by at most one code a word (ROT2 makes CLK250, and a jump of
// its code would shorten or stretch a CLK250 cycle by the jump). The edge code moves by the loop's step or by
// one step of a load's ramp (code_counter); the data offset that the controls apply (off_now) ramps one code a
// word towards its target (the OFFSET register's value, offset, where the mode applies it; above), and a data
// rotator's move is the code's step plus the
// offset's: the offset's ramp step waits on a word where the code steps the same way (so that the data
// rotators never move two codes), and is taken on the others (on a word where the code steps the other way,
// the data rotators hold). It waits one word at most: after a word that it waited, hold_up / hold_dn (from
// registers) hold the loop's step its way for one word (giquart_logic gates the step with them), so that a
// loop that slews the offset's way every word (as it may with the data samplers on a crossing, whose votes
// then wander) cannot stall the ramp; the loop then slews at half a code a word at least that way while the
// offset ramps.
//
// Order of change (a selector changes its choice only while its pair has no cell, giquart block list): no
// edge changes both a rotator's selectors and its cells. With rotator code r before an A edge (clk rises, the
// code register steps) and r' after it:
//   inside an octant (no selector changes): W moves on the A edge, as the code does;
//   at an octant boundary b (b mod 8 = 0, codes b - 1 | b; the selector that changes has no cell at code b):
//     up   (b - 1 -> b): W on the A edge (the last cell leaves the old choice), the selector on the B edge
//                        (clk falls, 4 ns later);
//     down (b -> b - 1): the selector on the A edge, W on the B edge (a cell onto the new choice).
// Between the two the rotator holds the selectors of b - 1 with the cells of b (model/codemap.py's between
// word), code b's phase by the code map (that selector has no cell); after every B edge the controls are
// those of code r'. So every step but a step down across a boundary moves the phase on the A edge, as before,
// and that one 4 ns later.
// The bits that a boundary step moves on the B edge (SE, SO, and W0 and W7, the cells that a boundary moves)
// are each the XOR of a rising-edge flop (the A edge's change) and a falling-edge flop (the B edge's): they
// change 4 ns apart, never together, so the XOR's output changes once per change, without a glitch. W1..W6
// move only on A edges and are plain rising-edge flops.
//
// Timing: the loop's step (up/dn) comes from vote_pipe's counts and loop_step's comparison, the longest path
// of the logic. So each rotator's candidates after the A edge (held, + 1, - 1), already XORed with the
// falling-edge flops, are decoded from registers in parallel with it, and the step only chooses among them,
// last (as it chooses the offset's next value). The falling-edge flops take the controls of the codes after
// the A edge (se_pend, so_pend, w_pend: the decode of the code registers, which are registers of their own
// per rotator) XORed with the rising-edge flops: a decode and an XOR in the half period after the A edge (an
// adder and a decode in that half period missed setup at the slow corner by 2.2 ns on the routed logic:
// docs/failures/flow-rot-ctrl-half-period.md; the codes' own registers took the adder out).
//
// Reset value: the controls of codes 0, 8, 16, 24 (edge code 0, offset 0), a valid selection on every
// rotator, so that the rotators (and CLK250, taken from ROT2) keep running while the logic is in reset.
module rot_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code,        // the edge code now (code_counter's register)
    input  logic        ramp_up,     // code_counter's ramp steps the code +1 / -1 on this edge (registers)
    input  logic        ramp_dn,
    input  logic        up_v,        // loop_step's verdict on this word (late: the loop's longest path)
    input  logic        dn_v,        // (never both)
    input  logic        up_en,       // the loop may take a step up on this edge (registers: loop enable,
                                     // not busy (code_counter), not held (hold_up), no hold-off block);
    input  logic        dn_en,       // the step taken is up_v && up_en (dn_v && dn_en)
    input  logic [5:0]  offset,      // data offset, two's complement (-32..31), already clamped (OFFSET)
    input  logic [1:0]  mode,        // the MODE register: 0 QR, 1 HR, 2 FR (never 3)
    output logic [1:0]  mode_now,    // the mode in effect (a register, changed on A edges)
    output logic        mode_pending, // mode differs from mode_now: the offset ramps to 0, then mode_now changes
    output logic [15:0] rot_se,
    output logic [15:0] rot_so,
    output logic [31:0] rot_w,
    output logic [23:0] rot_codes,   // the four rotators' codes now (after the A edge), 6 bits each
    output logic        hold_up,     // the offset's ramp takes this word's step up (or down): no loop step
    output logic        hold_dn,     // that way on this edge (registers only)
    output logic        ramp         // the applied offset ramps on this edge: it differs from its target, or the
                                     // target has just changed (registers and a compare; the data output's
                                     // flag, rtl/data_gather.sv)
);
    localparam logic [15:0] RESET_SE = 16'h4221;       // codes 0, 8, 16, 24
    localparam logic [15:0] RESET_SO = 16'h2211;
    localparam logic [31:0] RESET_W  = 32'hFF00_FF00;
    localparam logic [31:0] W_B_BITS = 32'h8181_8181;  // W0 and W7 of each rotator: the cells a boundary moves

    logic [5:0]        off_now, off_next;   // the data offset the controls apply
    logic signed [6:0] off_diff;
    logic              off_up, off_dn, off_waited, off_waited_d;
    logic              off_up_q, off_dn_q, off_up_d, off_dn_d, off_changed;
    logic [5:0]        target, target_q;    // the offset's target (OFFSET, or 0: below), and a word ago
    logic              off_zero, zero_q, on1, off1_up, off1_dn, mode_switch;
    logic [1:0]        mode_q;
    logic [5:0]        rc [4];              // the rotators' codes now: rc_q's fields
    logic [23:0]       rc_q, rc_d;          // the four codes' registers, rotator r at bits 6r+5..6r
    logic [15:0]       se_now, so_now, se_dn, so_dn, se_up, so_up;
    logic [31:0]       w_now, w_up, w_dn, w_dn_a;
    logic [15:0]       se_a, so_a, se_b, so_b;     // flops: rising edge (a), falling edge (b)
    logic [31:0]       w_a, w_b;
    logic [15:0]       se_ax, so_ax;               // the rising-edge flops as stored: se_a ^ RESET_SE ...
    logic [31:0]       w_ax;
    logic [15:0]       se_next, so_next;           // the controls after the coming A edge, and after the B edge
    logic [31:0]       w_next;
    logic [15:0]       se_pend, so_pend;               // the controls of the codes after the A edge (the
    logic [31:0]       w_pend;                         // decode of the code registers, for the B edge)
    logic [15:0]       se_a_d, so_a_d;             // the rising-edge flops' D inputs
    logic [31:0]       w_a_d;

    // The offset's target, from registers: OFFSET where the mode in effect applies an offset (QR, HR) and no
    // mode change is pending, else 0. That choice (off_zero) is registered (zero_q), so that it reaches the
    // target a word after a MODE write or a change of the mode in effect: the MODE register's compare with the
    // mode in effect ahead of the target, the ramp's direction and the rotators' steps missed setup at slow
    // by 0.08 ns on the routed logic (docs/failures/flow-mode-before-b-edge.md, the second run).
    assign mode_now     = mode_q;
    assign mode_pending = (mode != mode_q);
    assign off_zero     = mode_pending || (mode_q == 2'd2);
    assign target       = zero_q ? 6'd0 : offset;
    assign on1          = (mode_q == 2'd0);         // ROT1 takes the offset in QR alone
    // The offset's ramp direction, from registers: off_up_q / off_dn_q hold sign(target - off_now) for this
    // word, judged on the last edge for each of the offset's three possible steps there and chosen by the step
    // taken (so no subtraction stands between the registers and the step's choice: offset - off_now ahead of
    // it missed setup at the slow corner by 0.91 ns on the routed logic,
    // docs/failures/flow-rot-ctrl-half-period.md). On the word after a change of the target (an OFFSET write,
    // a MODE write, a change of the mode in effect: target differs from target_q) that judgement is of the old
    // target: the offset holds for that word, and its ramp starts on the next (one word later than a
    // direction taken from the target at once).
    assign off_changed = (target != target_q);
    assign off_up   = off_up_q && !off_changed;
    assign off_dn   = off_dn_q && !off_changed;
    assign off_diff = 7'(signed'(target)) - 7'(signed'(off_now));
    // the mode in effect changes where the applied offset is 0 and takes no step on this edge
    assign mode_switch = mode_pending && (off_now == 6'd0) && !off_up && !off_dn;
    assign ramp     = off_up_q || off_dn_q || off_changed;
    assign hold_up  = off_waited && off_up;
    assign hold_dn  = off_waited && off_dn;

    // ROT1 takes the offset's step in QR alone (on1, a register: the same choice, on early selects)
    assign off1_up  = on1 && off_up;
    assign off1_dn  = on1 && off_dn;

    // The rotators' codes are registers of their own, each moved by its own step, so that they
    // are always code, code + 8 (+ off_now in QR), code + 16 and code + 24 + off_now (off_now is 0 in FR, and
    // whenever the mode in effect changes; a data rotator's step is the
    // code's and the offset's, never two codes) without an adder ahead of the decode: code + 8 + off_now
    // ahead of the decode and the XOR missed setup at the slow corner by 0.93 ns on the routed logic
    // (docs/failures/flow-rot-ctrl-half-period.md). code_counter's code and rc[0] are equal.
    assign rot_codes = rc_q;

    // each rotator's candidates after the A edge, decoded from its code register: held, + 1, - 1
    for (genvar r = 0; r < 4; r++) begin : g_rot
        assign rc[r] = rc_q[6*r +: 6];
        rot_decode u_now (.code(rc[r]), .se(se_now[4*r +: 4]), .so(so_now[4*r +: 4]), .w(w_now[8*r +: 8]));
        rot_decode u_up (.code(rc[r] + 6'd1), .se(se_up[4*r +: 4]), .so(so_up[4*r +: 4]), .w(w_up[8*r +: 8]));
        rot_decode u_dn (.code(rc[r] - 6'd1), .se(se_dn[4*r +: 4]), .so(so_dn[4*r +: 4]), .w(w_dn[8*r +: 8]));
        // a step down across a boundary (code r at a boundary) keeps the cells of r on the A edge
        assign w_dn_a[8*r +: 8] = (rc[r][2:0] == 3'd0) ? w_now[8*r +: 8] : w_dn[8*r +: 8];
    end

    // The late step. Every value that this edge's step moves is made three times from registers, once for
    // each step the edge may take (k = 0: the loop takes none, 1: up, if up_en, 2: down, if dn_en; the ramps'
    // steps, ramp_up / ramp_dn, and the offset's are in all three), and loop_step's verdict (up_v, dn_v)
    // chooses among the three, the last mux before each flop. With the step's AND of the verdict and its
    // enables, the code's and the offset's steps and each rotator's step between the verdict and the
    // controls' muxes, the loop's path (u_votes.early to u_rot.se_pend) missed setup at slow by 0.06 ns on
    // the routed logic (build/co/flowrb1; failure note flow-reg-read-shared-decode).
    localparam int K_NONE = 0, K_UP = 1, K_DN = 2;
    logic [2:0]        k_off_up_d, k_off_dn_d, k_waited;
    logic [2:0][5:0]   k_off_next;
    logic [2:0][23:0]  k_rc_d;
    logic [2:0][15:0]  k_se_a_d, k_so_a_d, k_se_next, k_so_next;
    logic [2:0][31:0]  k_w_a_d, k_w_next;

    for (genvar k = 0; k < 3; k++) begin : g_step
        logic       c_up, c_dn, data_up, data_dn, data1_up, data1_dn;
        logic [3:0] r_up, r_dn;   // each rotator's step on this edge
        // the edge code's step (never both up and down)
        assign c_up = ramp_up || (k == K_UP && up_en);
        assign c_dn = ramp_dn || (k == K_DN && dn_en);
        // the data rotators' step: the code's and the offset's; the offset's ramp step waits where the code
        // steps its way, so that they never move two codes
        assign data_up  = off_up ? !c_dn : (off_dn ? 1'b0 : c_up);
        assign data_dn  = off_dn ? !c_up : (off_up ? 1'b0 : c_dn);
        assign k_off_next[k] = (off_up && !c_up) ? off_now + 6'd1
                                                 : ((off_dn && !c_dn) ? off_now - 6'd1 : off_now);
        // the direction after this edge: of offset - off_next, i.e. off_diff less this edge's step of the
        // offset
        assign k_off_up_d[k] = (off_up && !c_up) ? (off_diff > 7'sd1)
                                                 : ((off_dn && !c_dn) ? (off_diff > -7'sd1) : (off_diff > 7'sd0));
        assign k_off_dn_d[k] = (off_up && !c_up) ? (off_diff < 7'sd1)
                                                 : ((off_dn && !c_dn) ? (off_diff < -7'sd1) : (off_diff < 7'sd0));
        assign k_waited[k]   = (off_up && c_up) || (off_dn && c_dn);   // the offset's step waits on this edge
        assign data1_up = off1_up ? !c_dn : (off1_dn ? 1'b0 : c_up);
        assign data1_dn = off1_dn ? !c_up : (off1_up ? 1'b0 : c_dn);
        assign r_up = {data_up, c_up, data1_up, c_up};
        assign r_dn = {data_dn, c_dn, data1_dn, c_dn};

        for (genvar r = 0; r < 4; r++) begin : g_rot
            assign k_rc_d[k][6*r +: 6] = r_up[r] ? rc[r] + 6'd1 : (r_dn[r] ? rc[r] - 6'd1 : rc[r]);
            // after the A edge: the selectors of r - 1 on a step down, else of r (a step up keeps them: they
            // change at a boundary on the B edge); the cells of r + 1 up, of r - 1 down (of r at a boundary)
            assign k_se_next[k][4*r +: 4] = r_dn[r] ? se_dn[4*r +: 4] : se_now[4*r +: 4];
            assign k_so_next[k][4*r +: 4] = r_dn[r] ? so_dn[4*r +: 4] : so_now[4*r +: 4];
            assign k_w_next[k][8*r +: 8]  = r_up[r] ? w_up[8*r +: 8] : (r_dn[r] ? w_dn_a[8*r +: 8] : w_now[8*r +: 8]);
            // the same choice for the rising-edge flops, among candidates already XORed with the falling-edge
            // flops (registers)
            assign k_se_a_d[k][4*r +: 4] = r_dn[r] ? (se_dn[4*r +: 4] ^ se_b[4*r +: 4])
                                                   : (se_now[4*r +: 4] ^ se_b[4*r +: 4]);
            assign k_so_a_d[k][4*r +: 4] = r_dn[r] ? (so_dn[4*r +: 4] ^ so_b[4*r +: 4])
                                                   : (so_now[4*r +: 4] ^ so_b[4*r +: 4]);
            assign k_w_a_d[k][8*r +: 8]  = r_up[r] ? (w_up[8*r +: 8] ^ w_b[8*r +: 8])
                                                   : (r_dn[r] ? (w_dn_a[8*r +: 8] ^ w_b[8*r +: 8])
                                                              : (w_now[8*r +: 8] ^ w_b[8*r +: 8]));
        end
    end

    // the verdict's choice: up_v, else dn_v, else none
    assign off_next     = up_v ? k_off_next[K_UP]  : (dn_v ? k_off_next[K_DN]  : k_off_next[K_NONE]);
    assign off_up_d     = up_v ? k_off_up_d[K_UP]  : (dn_v ? k_off_up_d[K_DN]  : k_off_up_d[K_NONE]);
    assign off_dn_d     = up_v ? k_off_dn_d[K_UP]  : (dn_v ? k_off_dn_d[K_DN]  : k_off_dn_d[K_NONE]);
    assign off_waited_d = up_v ? k_waited[K_UP]    : (dn_v ? k_waited[K_DN]    : k_waited[K_NONE]);
    assign rc_d         = up_v ? k_rc_d[K_UP]      : (dn_v ? k_rc_d[K_DN]      : k_rc_d[K_NONE]);
    assign se_next      = up_v ? k_se_next[K_UP]   : (dn_v ? k_se_next[K_DN]   : k_se_next[K_NONE]);
    assign so_next      = up_v ? k_so_next[K_UP]   : (dn_v ? k_so_next[K_DN]   : k_so_next[K_NONE]);
    assign w_next       = up_v ? k_w_next[K_UP]    : (dn_v ? k_w_next[K_DN]    : k_w_next[K_NONE]);
    assign se_a_d       = up_v ? k_se_a_d[K_UP]    : (dn_v ? k_se_a_d[K_DN]    : k_se_a_d[K_NONE]);
    assign so_a_d       = up_v ? k_so_a_d[K_UP]    : (dn_v ? k_so_a_d[K_DN]    : k_so_a_d[K_NONE]);
    assign w_a_d        = up_v ? k_w_a_d[K_UP]     : (dn_v ? k_w_a_d[K_DN]     : k_w_a_d[K_NONE]);

    // After the B edge: the controls of the codes after the A edge, each its own settled word: the decode of
    // the code registers (rc_q, loaded on the A edge), which is se_now / so_now / w_now. They were 40
    // rising-edge flops chosen by the late step (the same values on every edge after reset); as the decode
    // the falling-edge flops' D inputs are a decode and an XOR in the half period after the A edge, from
    // registers. A first try of this (docs/failures/flow-rot-ctrl-pend-decode.md) met the half period and
    // missed the register bus read, whose write decode the hold repair then loaded; the bus's write decode
    // now ends at its gates' enables (rtl/reg_block.sv).
    assign se_pend = se_now;
    assign so_pend = so_now;
    assign w_pend  = w_now;

    // The rising-edge flops hold each control XORed with its reset value, so that every one resets to 0: a
    // flop with an asynchronous set (the kit's dfstp) took 1.46 ns from clock to output at the slow corner on
    // the routed logic, where the rotator controls' port budget had no room for it (the constant folds into
    // the output's XOR, an XNOR for those bits).
    assign se_a = se_ax ^ RESET_SE;
    assign so_a = so_ax ^ RESET_SO;
    assign w_a  = w_ax ^ RESET_W;

    assign rot_se = se_a ^ se_b;
    assign rot_so = so_a ^ so_b;
    assign rot_w  = w_a ^ w_b;

    // se_next/so_next/w_next (the controls after the A edge) are rot_se/rot_so/rot_w's next values, for the
    // record and the bench (bench/logic/harness.py); the flops take se_a_d/so_a_d/w_a_d, the same values less
    // the falling-edge flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            se_ax      <= 16'd0;
            so_ax      <= 16'd0;
            w_ax       <= 32'd0;
            rc_q       <= {6'd24, 6'd16, 6'd8, 6'd0};
            off_now    <= 6'd0;
            off_waited <= 1'b0;
            off_up_q   <= 1'b0;
            off_dn_q   <= 1'b0;
            target_q   <= 6'd0;
            mode_q     <= 2'd0;
            zero_q     <= 1'b0;
        end else begin
            se_ax      <= se_a_d ^ RESET_SE;
            so_ax      <= so_a_d ^ RESET_SO;
            w_ax       <= w_a_d ^ RESET_W;
            rc_q       <= rc_d;
            off_now    <= off_next;
            off_up_q   <= off_up_d;
            off_dn_q   <= off_dn_d;
            target_q   <= target;
            zero_q     <= off_zero;
            if (mode_switch) mode_q <= mode;
            off_waited <= off_waited_d;   // the offset's step waited on this edge
        end
    end

    // The falling-edge flops stay on the free-running clock: gated to the B edges after a word next to a
    // boundary (a rising-edge gate on clk enabled from the code registers) they took 0.16 mW less at tt, but
    // behind their gate's subtree they reached the rotator controls' ports up to 0.55 ns late at slow with the
    // tree of flow/config.mk (docs/failures/flow-rot-b-gate-inverter.md, build/co/pw3 and build/co/pw5).
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            se_b <= 16'd0;
            so_b <= 16'd0;
            w_b  <= 32'd0;
        end else begin
            se_b <= se_pend ^ se_a;
            so_b <= so_pend ^ so_a;
            w_b  <= (w_pend ^ w_a) & W_B_BITS;
        end
    end
endmodule
