// rot_decode: one rotator's controls for a code c (0..63), by the code map of the giquart block list:
// octant k = c div 8, m = c mod 8.
//   k even: even selector index k/2, odd selector index k/2, W0..W(m-1) = 1 (m cells on the odd pair);
//   k odd:  odd selector index (k-1)/2, even selector index ((k+1)/2) mod 4, W0..W(7-m) = 1 (8 - m cells).
// SE/SO are one-hot; W is a thermometer from W0. Combinational: rot_ctrl registers its outputs, and puts the
// order of change at octant boundaries in their timing (the selectors on clk125's rising edge, taking the code
// below's on a step down; the cells on its falling edge): the map itself is settled codes only.
module rot_decode (
    input  logic [5:0] code,
    output logic [3:0] se,   // even selector S0..S3 (phases 0, 2, 4, 6)
    output logic [3:0] so,   // odd selector S0..S3 (phases 1, 3, 5, 7)
    output logic [7:0] w     // interpolator cells W0..W7 (1: the cell is on the odd pair)
);
    logic [1:0] pair;      // k div 2
    logic       odd_oct;   // k odd
    logic [3:0] cells;     // cells on the odd pair, 0..8

    assign pair    = code[5:4];
    assign odd_oct = code[3];
    assign cells   = odd_oct ? (4'd8 - {1'b0, code[2:0]}) : {1'b0, code[2:0]};

    always_comb begin
        so = 4'b0001 << pair;
        se = odd_oct ? (4'b0001 << (pair + 2'd1)) : (4'b0001 << pair);
        for (int i = 0; i < 8; i++) w[i] = (4'(i) < cells);
    end
endmodule
