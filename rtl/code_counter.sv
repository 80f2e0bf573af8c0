// code_counter: the edge code c (0..63, mod 64) of ROT0. A larger code is a later clock.
// rot_ctrl makes the same choice for the rotators' controls on the same edge, so that the code and all 64
// control bits change together. Priority: load (a forced code or the sequencer's start code) over a step; a
// step only while enabled.
module code_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,     // loop enable: steps are taken only while 1
    input  logic       up,         // code + 1
    input  logic       dn,         // code - 1 (up and dn are never both 1)
    input  logic       load,       // load load_code on this edge
    input  logic [5:0] load_code,
    output logic [5:0] code        // the code now applied
);
    logic [5:0] code_next;

    always_comb begin
        if (load)              code_next = load_code;
        else if (enable && up) code_next = code + 6'd1;
        else if (enable && dn) code_next = code - 6'd1;
        else                   code_next = code;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= 6'd0;
        else        code <= code_next;
    end
endmodule
