// vote_pipe: a word's early and late votes, in the data-rate mode in effect, counted in steps that fit the
// clock (the slow corner) and ready in the 125 MHz domain on the A edge after the word completes.
//   - older transfer (captured on an A edge, held in the 1:2 stage's s0 until the B edge): its vote flags
//     (alexander_votes, d_prev = the previous word's d[15]) summed in pairs, registered on the B edge;
//   - newer transfer (the AFE's d8/e8, which the B edge captures into the 1:2 stage's word): its flags
//     (d_prev = the older transfer's D7, in s0) summed in pairs ahead of the B edge and registered on it,
//     beside the word itself;
//   - between the B edge and the next A edge (half a 125 MHz period): early = the older pair sums' count +
//     the newer pair sums' count, late likewise, and two flags that need no count (a transition; both an
//     early and a late vote), all taken by the 125 MHz domain on the A edge. The loop's path in the 125 MHz
//     domain then starts at these registered counts (the routed slow corner left no room for the adders
//     after the A edge).
// Stages and their time at the slow corner: the AFE's transfer (launched on CLK250 by the AFE's flops) to
// the B edge's pair sums, one clk250 period (4 ns) for two gates of votes and a pair's half adder; the older
// transfer, from the A edge to the B edge, the same; from the B edge to the A edge (half a 125 MHz period,
// 4 ns, and some 4 ns more at slow, clk125's flops clocking that much after clk250's) the two counts' adders,
// and beside them HR's and FR's votes and counts and the mode's choice. With the newer transfer's votes after the B edge instead (votes, pair
// sums and adders, about 6 ns at slow), that stage was the slow corner's worst path in the flow's placement
// (-1.76 ns before its last repair), and the repair spent on it left the loop's comparison 0.36 ns short on
// the routed logic (docs/failures/flow-rot-ctrl-half-period.md). Every register read by the 125 MHz domain
// changes only on B edges or on clk125 itself: race-free in RTL simulation. The counts equal alexander_votes
// of the whole word; the loop's latency is that of registering the word on the A edge.
//
// Data-rate modes (rtl/README.md, "Data-rate modes"; model/modes.py). The above is QR's count (16 pairs a
// word, d[i] with e[i]). HR (8 pairs, data d[2j+1], edge d[2j]) and FR (4 pairs, data d[4j+3], edge
// d[4j+1]) read the data samples alone, so their votes (mode_votes) come from the 1:2 stage's word,
// registered on the B edge, in the half period before the A edge, beside QR's counts; mode (the mode in
// effect, rot_ctrl's clk125 register) chooses among the three on the A edge. Nothing of the modes stands
// before the B edge, whose stages the slow corner fills (a mode's choice there and an 8-vote sum took a
// routed run's stage from the A edge's mode register to the B edge 7.9 ns over, failure note
// flow-mode-before-b-edge). The bit before a word's first pair is the previous word's d[15] in every mode
// (QR: from word_d before the B edge; HR and FR: prev15, word_d[15] registered on the A edge).
// Every mode's counts are the word's own (model/modes.py): loop_step reduces them to the word's decision (QR a
// lead of more than three, HR and FR the majority), and the loops accumulate decisions over words (loop_track).
module vote_pipe (
    input  logic        clk250,
    input  logic        rst250_n,
    input  logic        phase,        // clk125 as a value in the clk250 domain (1 before a B edge)
    input  logic [7:0]  last_d,       // the transfer captured on the last A edge (1:2 stage's s0)
    input  logic [7:0]  last_e,
    input  logic [7:0]  next_d,       // the AFE's transfer now, which the B edge captures (the 1:2 stage's d8)
    input  logic [7:0]  next_e,
    input  logic [15:0] word_d,       // the word held by the 1:2 stage (changed on B edges)
    input  logic [1:0]  mode,         // the mode in effect: 0 QR, 1 HR, 2 FR (clk125, rot_ctrl)
    input  logic        clk125,
    input  logic        rst125_n,
    output logic [4:0]  early,        // the word's votes, 0..16
    output logic [4:0]  late,
    output logic        transition,
    output logic        mixed
);
    logic [7:0] old_ef, old_lf, new_ef, new_lf;   // vote flags of each transfer
    logic [7:0] old_ep, old_lp, new_ep, new_lp;   // their sums in pairs: 4 x 2 bits
    logic [7:0] old_ep_b, old_lp_b;               // older pair sums, registered on the B edge
    logic [7:0] new_ep_b, new_lp_b;               // newer pair sums, registered on the B edge
    logic [3:0] old_ec, old_lc;                   // older counts
    logic [4:0] qr_ec, qr_lc;                     // QR's counts of the word
    logic       qr_tr, qr_mx;                     // QR's flags: a transition, an early and a late vote
    logic       prev15;                           // the previous word's d[15] (for HR's and FR's first pair)
    logic       old_prev;                         // word_d[15] again, for the older transfer's first pair
    logic [7:0] hr_ef, hr_lf;
    logic [3:0] fr_ef, fr_lf, hr_ec, hr_lc;
    logic [2:0] fr_ec, fr_lc;
    logic       fr, hr;

    // before the B edge, last_* is the older transfer and word_d[15] the previous word's last bit: old_prev,
    // a flop of its own that always holds word_d[15] (the B edge loads both with the AFE's D7; an A edge loads
    // old_prev with word_d[15], which changes on B edges only). word_d[15] itself drives HR's and FR's votes,
    // the data word and prev15 too, and on the routed layout (build/co/flowmodes3) that load put an inverter
    // and a buffer on this stage's worst path (word_d[15] to old_lp_b, +0.01 ns at slow); old_prev drives the
    // first pair's votes alone. Its D input reads word_d[15] on A edges, not its own output, so that
    // synthesis does not merge it with word_d[15] (an identical flop is merged, a keep attribute or not).
    alexander_votes #(.N(8)) u_old (.d(last_d), .e(last_e), .d_prev(old_prev), .early(old_ef), .late(old_lf));
    // before the B edge, the AFE's transfer is the newer one and last_d[7] its d_prev (from the B edge on,
    // word_d[15:8] and word_d[7]: the same values)
    alexander_votes #(.N(8)) u_new (.d(next_d), .e(next_e), .d_prev(last_d[7]), .early(new_ef), .late(new_lf));

    for (genvar p = 0; p < 4; p++) begin : g_pairs
        assign old_ep[2*p +: 2] = {1'b0, old_ef[2*p]} + {1'b0, old_ef[2*p + 1]};
        assign old_lp[2*p +: 2] = {1'b0, old_lf[2*p]} + {1'b0, old_lf[2*p + 1]};
        assign new_ep[2*p +: 2] = {1'b0, new_ef[2*p]} + {1'b0, new_ef[2*p + 1]};
        assign new_lp[2*p +: 2] = {1'b0, new_lf[2*p]} + {1'b0, new_lf[2*p + 1]};
    end

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            old_ep_b <= '0;
            old_lp_b <= '0;
            new_ep_b <= '0;
            new_lp_b <= '0;
            old_prev <= 1'b0;
        end else begin
            old_prev <= phase ? next_d[7] : word_d[15];
            if (phase) begin
                old_ep_b <= old_ep;
                old_lp_b <= old_lp;
                new_ep_b <= new_ep;
                new_lp_b <= new_lp;
            end
        end
    end

    function automatic logic [4:0] sum4x2(input logic [7:0] pairs);
        return {3'd0, pairs[1:0]} + {3'd0, pairs[3:2]} + {3'd0, pairs[5:4]} + {3'd0, pairs[7:6]};
    endfunction

    assign old_ec   = 4'(sum4x2(old_ep_b));   // 0..8
    assign old_lc   = 4'(sum4x2(old_lp_b));

    assign qr_ec = {1'b0, old_ec} + sum4x2(new_ep_b);
    assign qr_lc = {1'b0, old_lc} + sum4x2(new_lp_b);
    assign qr_tr = (|old_ep_b) || (|old_lp_b) || (|new_ep_b) || (|new_lp_b);
    assign qr_mx = ((|old_ep_b) || (|new_ep_b)) && ((|old_lp_b) || (|new_lp_b));

    // HR's and FR's votes from the word registered on the B edge (mode_votes)
    mode_votes u_modes (.d(word_d), .d_prev(prev15), .hr_early(hr_ef), .hr_late(hr_lf), .fr_early(fr_ef),
                        .fr_late(fr_lf), .hr_ec(hr_ec), .hr_lc(hr_lc), .fr_ec(fr_ec), .fr_lc(fr_lc));

    assign hr = (mode == 2'd1);
    assign fr = (mode == 2'd2);

    // the word's counts and flags, registered on the A edge, from the pair sums and the word registered on the
    // B edge, chosen by the mode in effect
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            early      <= '0;
            late       <= '0;
            transition <= 1'b0;
            mixed      <= 1'b0;
            prev15     <= 1'b0;
        end else begin
            early      <= fr ? {2'd0, fr_ec} : (hr ? {1'b0, hr_ec} : qr_ec);
            late       <= fr ? {2'd0, fr_lc} : (hr ? {1'b0, hr_lc} : qr_lc);
            transition <= fr ? (|fr_ef || |fr_lf) : (hr ? (|hr_ef || |hr_lf) : qr_tr);
            mixed      <= fr ? (|fr_ef && |fr_lf) : (hr ? (|hr_ef && |hr_lf) : qr_mx);
            prev15     <= word_d[15];
        end
    end
endmodule
