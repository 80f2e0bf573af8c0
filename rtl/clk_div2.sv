// clk_div2: the 125 MHz logic clock, divided by two from clk250 in one flop.
// clk125 is the flop's output: it rises on the clk250 edges where the flop goes from 0 to 1 (the "A" edges)
// and falls on the others (the "B" edges). While reset is held, clk125 stays low, so the 125 MHz domain sees
// no edge until the 250 MHz domain has left reset. The flow declares clk125 a generated clock (divide by 2)
// of clk250 at this flop's output.
module clk_div2 (
    input  logic clk250,
    input  logic rst_n,    // synchronous-release reset of the clk250 domain
    output logic clk125
);
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) clk125 <= 1'b0;
        else        clk125 <= ~clk125;
    end
endmodule
