// loop_step: the loop's decision for one word. Step all four rotators one code when either count of the
// word's votes leads by more than three (giquart specification; von Bueren et al., section III.B):
//   early - late > 3: up (code + 1, a later clock); late - early > 3: down (code - 1). At most one step a word.
// Combinational.
module loop_step (
    input  logic [4:0] early,
    input  logic [4:0] late,
    output logic       up,
    output logic       dn
);
    // 6-bit sums: at most 16 + 3 = 19, no overflow.
    assign up = {1'b0, early} > ({1'b0, late} + 6'd3);
    assign dn = {1'b0, late} > ({1'b0, early} + 6'd3);
endmodule
