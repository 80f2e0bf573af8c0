// mode_votes: the early/late vote flags of one 8-bit transfer, read from the pairs of the data-rate mode in
// effect (von Bueren et al., "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate Selection in 90 nm Bulk CMOS",
// section III.B and Fig. 3; model/modes.py; rtl/README.md, "Data-rate modes").
// A transfer holds D0..D3 of two 500 MHz cycles (d[0..7]) and E0..E3 likewise (e[0..7]), bit 0 the oldest;
// d_prev is the bit before d[0] (the previous transfer's d[7], a data sample in every mode). The pairs (data,
// its edge, the data bit before it):
//   QR (mode 0): 8 pairs, data d[i], edge e[i], before it d[i-1];
//   HR (mode 1): 4 pairs, data d[2j+1], edge d[2j], before it d[2j-1] (e not read);
//   FR (mode 2): 2 pairs, data d[4j+3], edge d[4j+1], before it d[4j-1] (e not read).
// Each pair votes by the Alexander rule (alexander_votes). The flags of HR's pairs sit at even positions
// (0, 2, 4, 6), FR's at 0 and 4, the rest 0, so that vote_pipe's pair sums (positions 2p and 2p+1) and counts
// serve every mode alike. mode 3 (never in effect: a MODE write of 3 is ignored) reads as QR. Combinational:
// the votes and a mux on a register's select.
module mode_votes (
    input  logic [7:0] d,
    input  logic [7:0] e,
    input  logic       d_prev,
    input  logic [1:0] mode,     // the mode in effect: 0 QR, 1 HR, 2 FR
    output logic [7:0] early,
    output logic [7:0] late
);
    logic [7:0] qe, ql;
    logic [3:0] he, hl;
    logic [1:0] fe, fl;

    alexander_votes #(.N(8)) u_qr (.d(d), .e(e), .d_prev(d_prev), .early(qe), .late(ql));
    alexander_votes #(.N(4)) u_hr (.d({d[7], d[5], d[3], d[1]}), .e({d[6], d[4], d[2], d[0]}), .d_prev(d_prev),
                                   .early(he), .late(hl));
    alexander_votes #(.N(2)) u_fr (.d({d[7], d[3]}), .e({d[5], d[1]}), .d_prev(d_prev), .early(fe), .late(fl));

    logic [7:0] h_early, h_late, f_early, f_late;
    assign h_early = {1'b0, he[3], 1'b0, he[2], 1'b0, he[1], 1'b0, he[0]};
    assign h_late  = {1'b0, hl[3], 1'b0, hl[2], 1'b0, hl[1], 1'b0, hl[0]};
    assign f_early = {3'd0, fe[1], 3'd0, fe[0]};
    assign f_late  = {3'd0, fl[1], 3'd0, fl[0]};
    assign early   = (mode == 2'd1) ? h_early : ((mode == 2'd2) ? f_early : qe);
    assign late    = (mode == 2'd1) ? h_late : ((mode == 2'd2) ? f_late : ql);
endmodule
