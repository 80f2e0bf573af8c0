// reset_sync: asynchronous assertion, synchronous release of an active-low reset in one clock domain.
// Two flops: the released reset reaches the domain's flops one clock edge after the second flop sees it,
// so that no flop of the domain leaves reset on a different edge from its neighbours.
module reset_sync (
    input  logic clk,
    input  logic arst_n,   // asynchronous, active low
    output logic rst_n     // asserted with arst_n, released on the second rising edge of clk after it
);
    logic meta;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            meta  <= 1'b0;
            rst_n <= 1'b0;
        end else begin
            meta  <= 1'b1;
            rst_n <= meta;
        end
    end
endmodule
