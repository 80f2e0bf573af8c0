// alexander_votes: the early/late vote of each of N bits (Alexander phase detector, von Bueren et al.,
// "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate Selection in 90 nm Bulk CMOS", section III.B).
// Bits d[0..N-1], e[0..N-1] in time order; e[i] is the edge sample at the boundary just before d[i];
// d[-1] = d_prev, the bit before d[0]. For each i with d[i-1] != d[i]:
//   early[i] (the clock is early: code + 1) if e[i] == d[i-1],
//   late[i]  (the clock is late:  code - 1) if e[i] == d[i].
// Every transition gives exactly one vote. A word's votes are those of its two 8-bit transfers (the newer
// transfer's d_prev being the older one's last bit, the older one's the previous word's d[15]); vote_pipe
// uses this module a transfer at a time. Combinational, two gates deep.
module alexander_votes #(
    parameter int N = 8
) (
    input  logic [N-1:0] d,
    input  logic [N-1:0] e,
    input  logic         d_prev,
    output logic [N-1:0] early,
    output logic [N-1:0] late
);
    logic [N-1:0] prev_d;   // d[i-1] for each i
    logic [N-1:0] trans;    // d[i-1] != d[i]

    assign prev_d = {d[N-2:0], d_prev};
    assign trans  = prev_d ^ d;
    assign early  = trans & ~(e ^ prev_d);
    assign late   = trans & (e ^ prev_d);
endmodule
