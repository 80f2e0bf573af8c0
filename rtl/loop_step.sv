// loop_step: the loop's decision for one word, in every data-rate mode. Step all four rotators one code when
// the lead (early - late votes; in FR plus the lead carried from the words since the last decision,
// vote_pipe) is beyond three (giquart specification; von Bueren et al., section III.B; model.loop):
//   lead > 3: up (code + 1, a later clock); lead < -3: down (code - 1). At most one step a word.
// Combinational: a compare of a registered 6-bit two's complement value with constants.
module loop_step (
    input  logic signed [5:0] lead,   // -19..19 (QR -16..16, HR -8..8, FR -7..7)
    output logic              up,
    output logic              dn
);
    assign up = lead > 6'sd3;
    assign dn = lead < -6'sd3;
endmodule
