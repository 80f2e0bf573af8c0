// vote_pipe: a word's early and late votes and its lead, in the data-rate mode in effect, counted in steps
// that fit the clock (the slow corner) and ready in the 125 MHz domain on the A edge after the word completes.
//   - older transfer (captured on an A edge, held in the 1:2 stage's s0 until the B edge): its vote flags
//     (mode_votes, d_prev = the previous word's d[15]) summed in pairs, and its lead (early - late),
//     registered on the B edge;
//   - newer transfer (the AFE's d8/e8, which the B edge captures into the 1:2 stage's word): its flags
//     (d_prev = the older transfer's D7, in s0) summed in pairs, and the lead of each half (bits 0..3 and
//     4..7, early - late of two pairs), ahead of the B edge and registered on it, beside the word itself;
//   - between the B edge and the next A edge (half a 125 MHz period): early = the older pair sums' count +
//     the newer pair sums' count, late likewise, lead = the older transfer's lead + the newer transfer's two
//     half leads + FR's carry, and two flags that need no count (a transition; both an early and a late
//     vote), all taken by the 125 MHz domain on the A edge. The loop's path in the 125 MHz domain then starts
//     at the registered lead: loop_step compares it with constants (the routed slow corner left no room for
//     the adders after the A edge, nor for an early-against-late compare there: the compare of early with
//     late + 3 was the head of the slow corner's tightest path before the modes). FR's carry (below) is one
//     more term of the lead's sum there, ready early (from clk125 registers).
// The mode's pairs (mode_votes; rtl/README.md, "Data-rate modes"): QR 16 a word, HR 8, FR 4; the bit before
// a word's first pair is the previous word's d[15] in every mode. mode is rot_ctrl's mode in effect, a
// clk125 register (it changes on A edges only), read here on B edges: a word's pairs are those of the mode in
// effect while it was counted.
// FR's carried lead (model/modes.py; docs/failures/fr-per-word-count.md): a word's lead in FR is its own
// early - late plus the carry, the last word's lead unless that word decided (its lead beyond three, taken or
// blocked), the loop is held on the A edge that takes its step (carry_clr: a load or its ramp, LOOP_EN = 0)
// or a mode change is pending (carry_clr too); else 0, and always 0 in QR and HR. The carry is chosen from the
// lead register in the 125 MHz domain (a compare and a mux, from the A edge on) and added with the word's
// votes on the next A edge; the loop's path after the A edge has no adder.
// Stages and their time at the slow corner: the AFE's transfer (launched on CLK250 by the AFE's flops) to
// the B edge's pair sums, one clk250 period (4 ns) for the votes, the mode's mux and a pair's half adder; the
// older transfer, from the A edge to the B edge, the same and its lead (the sum of its eight votes); the
// newer transfer's half leads two small adders more before the B edge; from the B edge to the A edge (half
// a 125 MHz period, 4 ns) the counts' adders and the lead's (four terms, the carry an early one) alone. With the newer transfer's votes after the B edge instead
// (votes, pair sums and adders, about 6 ns at slow), that stage was the slow corner's worst path in the
// flow's placement (-1.76 ns before its last repair), and the repair spent on it left the loop's comparison
// 0.36 ns short on the routed logic (docs/failures/flow-rot-ctrl-half-period.md). Every register read by the
// 125 MHz domain changes only on B edges or on clk125 itself, and the mode (a clk125 register, read by the
// clk250 flops here) changes on A edges only: race-free in RTL simulation. The counts equal the votes of the whole word's pairs
// (model.loop.votes); the loop's latency is that of registering the word on the A edge.
module vote_pipe (
    input  logic              clk250,
    input  logic              rst250_n,
    input  logic              phase,        // clk125 as a value in the clk250 domain (1 before a B edge)
    input  logic [7:0]        last_d,       // the transfer captured on the last A edge (1:2 stage's s0)
    input  logic [7:0]        last_e,
    input  logic [7:0]        next_d,       // the AFE's transfer now, which the B edge captures (the 1:2 stage's d8)
    input  logic [7:0]        next_e,
    input  logic [15:0]       word_d,       // the word held by the 1:2 stage (changed on B edges)
    input  logic [1:0]        mode,         // the mode in effect (rot_ctrl; clk125, changed on A edges)
    input  logic              decided,      // the lead register's word decided (|lead| > 3, loop_step)
    input  logic              carry_clr,    // no carry into the next word's lead (from clk125 registers: the
                                            // loop held on the coming A edge, or a mode change pending)
    input  logic              clk125,
    input  logic              rst125_n,
    output logic [4:0]        early,        // the word's votes, 0..16
    output logic [4:0]        late,
    output logic signed [5:0] lead,         // early - late, plus FR's carry (-19..19)
    output logic              transition,
    output logic              mixed
);
    logic [7:0] old_ef, old_lf, new_ef, new_lf;   // vote flags of each transfer
    logic [7:0] old_ep, old_lp, new_ep, new_lp;   // their sums in pairs: 4 x 2 bits
    logic [7:0] old_ep_b, old_lp_b;               // older pair sums, registered on the B edge
    logic [7:0] new_ep_b, new_lp_b;               // newer pair sums, registered on the B edge
    logic [3:0] old_ec, old_lc;                   // older counts
    logic signed [5:0] old_lead, carry;           // the older transfer's lead, FR's carry
    logic signed [5:0] old_lead_b;                // old_lead, registered on the B edge
    logic [7:0]        new_lh;                    // the newer transfer's half leads (-4..4), two 4-bit fields
    logic [7:0]        new_lh_b;                  // registered on the B edge
    logic [4:0] new_ec, new_lc;                   // newer counts

    // before the B edge, last_* is the older transfer and word_d[15] the previous word's last bit
    mode_votes u_old (.d(last_d), .e(last_e), .d_prev(word_d[15]), .mode(mode), .early(old_ef), .late(old_lf));
    // before the B edge, the AFE's transfer is the newer one and last_d[7] its d_prev (from the B edge on,
    // word_d[15:8] and word_d[7]: the same values)
    mode_votes u_new (.d(next_d), .e(next_e), .d_prev(last_d[7]), .mode(mode), .early(new_ef), .late(new_lf));

    for (genvar p = 0; p < 4; p++) begin : g_pairs
        assign old_ep[2*p +: 2] = {1'b0, old_ef[2*p]} + {1'b0, old_ef[2*p + 1]};
        assign old_lp[2*p +: 2] = {1'b0, old_lf[2*p]} + {1'b0, old_lf[2*p + 1]};
        assign new_ep[2*p +: 2] = {1'b0, new_ef[2*p]} + {1'b0, new_ef[2*p + 1]};
        assign new_lp[2*p +: 2] = {1'b0, new_lf[2*p]} + {1'b0, new_lf[2*p + 1]};
    end

    function automatic logic [4:0] sum4x2(input logic [7:0] pairs);
        return {3'd0, pairs[1:0]} + {3'd0, pairs[3:2]} + {3'd0, pairs[5:4]} + {3'd0, pairs[7:6]};
    endfunction

    // the older transfer's lead (-8..8); FR's carry into the next word's lead (|lead| <= 3 where it carries)
    assign old_lead = 6'(signed'({1'b0, sum4x2(old_ep)})) - 6'(signed'({1'b0, sum4x2(old_lp)}));
    assign carry    = (mode == 2'd2 && !decided && !carry_clr) ? lead : 6'sd0;
    for (genvar h = 0; h < 2; h++) begin : g_half
        assign new_lh[4*h +: 4] = ({2'd0, new_ep[4*h +: 2]} + {2'd0, new_ep[4*h + 2 +: 2]})
                                - ({2'd0, new_lp[4*h +: 2]} + {2'd0, new_lp[4*h + 2 +: 2]});
    end

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            old_ep_b   <= '0;
            old_lp_b   <= '0;
            new_ep_b   <= '0;
            new_lp_b   <= '0;
            old_lead_b <= '0;
            new_lh_b   <= '0;
        end else if (phase) begin
            old_ep_b   <= old_ep;
            old_lp_b   <= old_lp;
            new_ep_b   <= new_ep;
            new_lp_b   <= new_lp;
            old_lead_b <= old_lead;
            new_lh_b   <= new_lh;
        end
    end

    assign old_ec = 4'(sum4x2(old_ep_b));   // 0..8
    assign old_lc = 4'(sum4x2(old_lp_b));
    assign new_ec = sum4x2(new_ep_b);
    assign new_lc = sum4x2(new_lp_b);

    // the word's counts, lead and flags, registered on the A edge, from the pair sums registered on the B edge
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            early      <= '0;
            late       <= '0;
            lead       <= '0;
            transition <= 1'b0;
            mixed      <= 1'b0;
        end else begin
            early      <= {1'b0, old_ec} + new_ec;
            late       <= {1'b0, old_lc} + new_lc;
            lead       <= old_lead_b + 6'(signed'(new_lh_b[3:0])) + 6'(signed'(new_lh_b[7:4])) + carry;
            transition <= (|old_ep_b) || (|old_lp_b) || (|new_ep_b) || (|new_lp_b);
            mixed      <= ((|old_ep_b) || (|new_ep_b)) && ((|old_lp_b) || (|new_lp_b));
        end
    end
endmodule
