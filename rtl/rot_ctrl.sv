// rot_ctrl: the four rotators' codes and their registered controls.
//   ROT0 edge at c, ROT1 data at c + 8 + offset, ROT2 edge at c + 16, ROT3 data at c + 24 + offset, mod 64
// (giquart block list, rotators). All 64 control bits are flops loaded on the same clk125 edge as the code
// register (code_counter), with the same choice: a load, a step up, a step down, or the code held.
// Bit order: rot_se[4r+i] = SE i of rotator r, rot_so[4r+i] = SO i, rot_w[8r+i] = W i.
//
// Timing: the step (up/dn) comes from vote_pipe's counts and loop_step's comparison, the longest path of the
// logic. So the controls of all four candidate codes (held, + 1, - 1, the load code) are decoded from
// registers in parallel with it, and the step only chooses among them, last.
//
// Reset value: the controls of codes 0, 8, 16, 24 (edge code 0, offset 0), a valid selection on every
// rotator, so that the rotators (and CLK250, taken from ROT2) keep running while the logic is in reset.
module rot_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code,        // the edge code now (code_counter's register)
    input  logic        load,        // as code_counter: load load_code on this edge
    input  logic [5:0]  load_code,
    input  logic        up,          // the step taken on this edge: loop enable applied, 0 while load
    input  logic        dn,
    input  logic [5:0]  offset,      // data offset, two's complement (-32..31), already clamped
    output logic [15:0] rot_se,
    output logic [15:0] rot_so,
    output logic [31:0] rot_w
);
    localparam logic [15:0] RESET_SE = 16'h4221;       // codes 0, 8, 16, 24
    localparam logic [15:0] RESET_SO = 16'h2211;
    localparam logic [31:0] RESET_W  = 32'hFF00_FF00;

    // candidate edge codes: 0 held, 1 up, 2 down, 3 load
    logic [5:0]  cand [4];
    logic [23:0] cand_codes [4];
    logic [15:0] cand_se [4], cand_so [4];
    logic [31:0] cand_w [4];
    logic [15:0] se_next, so_next;
    logic [31:0] w_next;

    assign cand[0] = code;
    assign cand[1] = code + 6'd1;
    assign cand[2] = code - 6'd1;
    assign cand[3] = load_code;

    for (genvar k = 0; k < 4; k++) begin : g_cand
        assign cand_codes[k] = {cand[k] + 6'd24 + offset, cand[k] + 6'd16, cand[k] + 6'd8 + offset, cand[k]};
        for (genvar r = 0; r < 4; r++) begin : g_rot
            rot_decode u_dec (
                .code (cand_codes[k][6*r +: 6]),
                .se   (cand_se[k][4*r +: 4]),
                .so   (cand_so[k][4*r +: 4]),
                .w    (cand_w[k][8*r +: 8])
            );
        end
    end

    // the load and the held code are chosen early (registers); the late step (up and dn, gated by the load
    // and the loop enable before they come here, never both 1) chooses last, through two 2:1 levels
    logic [15:0] base_se, base_so;
    logic [31:0] base_w;
    assign base_se    = load ? cand_se[3] : cand_se[0];
    assign base_so    = load ? cand_so[3] : cand_so[0];
    assign base_w     = load ? cand_w[3] : cand_w[0];
    assign se_next    = up ? cand_se[1] : (dn ? cand_se[2] : base_se);
    assign so_next    = up ? cand_so[1] : (dn ? cand_so[2] : base_so);
    assign w_next     = up ? cand_w[1] : (dn ? cand_w[2] : base_w);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rot_se <= RESET_SE;
            rot_so <= RESET_SO;
            rot_w  <= RESET_W;
        end else begin
            rot_se <= se_next;
            rot_so <= so_next;
            rot_w  <= w_next;
        end
    end
endmodule
