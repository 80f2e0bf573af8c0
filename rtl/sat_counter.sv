// sat_counter: a W-bit counter that adds inc on each enabled edge and stops at its largest value (2^W - 1)
// instead of wrapping; clear wins over counting.
//
// For short paths in the slow corner it is split: the low LW bits add inc (an LW-bit adder), and their carry
// is registered and added to the high W - LW bits on the next edge (an incrementer). The value shown,
// count = {high + pending carry, low} (all ones once saturated), is exact on every edge.
module sat_counter #(
    parameter int W  = 32,   // counter width
    parameter int IW = 5,    // increment width (IW <= LW)
    parameter int LW = 8     // width of the low part (LW < W)
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          clear,
    input  logic          enable,
    input  logic [IW-1:0] inc,
    output logic [W-1:0]  count
);
    localparam int HW = W - LW;

    logic [LW-1:0] lo;
    logic [HW-1:0] hi;
    logic          carry;   // the low part's carry, not yet in hi
    logic          sat;     // saturated
    logic [LW:0]   lo_sum;
    logic          hi_full;

    assign lo_sum  = {1'b0, lo} + {{(LW + 1 - IW){1'b0}}, (enable ? inc : IW'(0))};
    assign hi_full = &hi;
    assign count   = (sat || (hi_full && carry)) ? '1 : {hi + HW'(carry), lo};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lo    <= '0;
            hi    <= '0;
            carry <= 1'b0;
            sat   <= 1'b0;
        end else if (clear) begin
            lo    <= '0;
            hi    <= '0;
            carry <= 1'b0;
            sat   <= 1'b0;
        end else begin
            lo    <= lo_sum[LW-1:0];
            carry <= lo_sum[LW];
            if (carry) begin
                if (hi_full) sat <= 1'b1;
                else         hi  <= hi + HW'(1);
            end
        end
    end
endmodule
