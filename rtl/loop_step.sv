// loop_step: the loop's decision for one word, in the data-rate mode in effect (model.loop.step):
//   QR (qr = 1): up (code + 1, a later clock) when early - late > 3, down (code - 1) when late - early > 3, the
//     giquart specification's rule;
//   HR and FR (qr = 0): the word's majority, up when early > late, down when late > early (von Bueren et al.,
//     "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate Selection in 90 nm Bulk CMOS", section III.B: "a single
//     early or late signal after majority voting"; their eight and four pairs rarely lead by more than three).
// At most one of up and dn. Combinational; qr comes from a register (the mode in effect), so it only chooses
// between the two compares.
module loop_step (
    input  logic [4:0] early,
    input  logic [4:0] late,
    input  logic       qr,
    output logic       up,
    output logic       dn
);
    // 6-bit sums: at most 16 + 3 = 19, no overflow.
    assign up = qr ? ({1'b0, early} > ({1'b0, late} + 6'd3)) : (early > late);
    assign dn = qr ? ({1'b0, late} > ({1'b0, early} + 6'd3)) : (late > early);
endmodule
