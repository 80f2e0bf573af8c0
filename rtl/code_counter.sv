// code_counter: the edge code c (0..63, mod 64) of ROT0. A larger code is a later clock.
// rot_ctrl makes the same choice for the rotators' controls on the same edge, so that the code and the
// selectors change together (and the cells half a period later, rot_ctrl).
//
// Loads ramp: a load (a forced code or the sequencer's start code) sets the goal, and the code moves one code a
// word towards it, the shorter way round (a goal 32 codes away: up), starting on the load's own edge,
// because ROT2 makes CLK250 and a jump of its code would shorten or stretch a CLK250 cycle by the jump (up to
// 1 ns), where one code moves it by 31.25 ps. busy (the load, or the code short of the goal) blocks the
// loop's steps: the ramp holds the code, and the loop's next step waits until the code has arrived. A load of
// the code held (or one code away) takes one edge, as a load always did. busy, ramp_up and ramp_dn come from
// registers (the load's and the goal's), so that the loop's late step still chooses last.
module code_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,     // loop enable: steps are taken only while 1
    input  logic       up,         // the loop's step: code + 1 (giquart_logic gates it with busy and the
                                   // offset ramp's hold, rot_ctrl)
    input  logic       dn,         // code - 1 (up and dn are never both 1)
    input  logic       load,       // set the goal to load_code on this edge
    input  logic [5:0] load_code,
    output logic [5:0] code,       // the code now applied
    output logic       ramp_up,    // a load's ramp steps the code + 1 on this edge
    output logic       ramp_dn,    // a load's ramp steps the code - 1 on this edge
    output logic       busy        // a load or its ramp holds the code on this edge: no loop step
);
    logic [5:0] goal, goal_now, gap, code_next;

    assign goal_now = load ? load_code : goal;
    assign gap      = goal_now - code;                       // mod 64
    assign ramp_up  = (gap != 6'd0) && (gap <= 6'd32);
    assign ramp_dn  = (gap > 6'd32);
    assign busy     = load || (gap != 6'd0);

    always_comb begin
        if (ramp_up)                    code_next = code + 6'd1;
        else if (ramp_dn)               code_next = code - 6'd1;
        else if (busy)                  code_next = code;
        else if (enable && up)          code_next = code + 6'd1;
        else if (enable && dn)          code_next = code - 6'd1;
        else                            code_next = code;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code   <= 6'd0;
            goal <= 6'd0;
        end else begin
            code   <= code_next;
            goal <= busy ? goal_now : code_next;   // the goal follows the loop's steps between loads
        end
    end
endmodule
