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
    logic [5:0] goal, goal_now, gap_load, gap_goal, code_next;
    logic       up_load, dn_load, up_goal, dn_goal;

    // The ramp's direction toward the load code and toward the goal, each from registers (code, goal, and the
    // load code's registers), in parallel; load (a decode of the sequencer's state, or the CODE write's pulse)
    // only chooses between them, last: with the subtraction and compare behind the load's choice the path from
    // the sequencer's state to the rotator controls missed setup at the slow corner by 1.26 ns on the routed
    // logic (docs/failures/flow-rot-ctrl-half-period.md).
    assign goal_now = load ? load_code : goal;
    assign gap_load = load_code - code;                      // mod 64
    assign gap_goal = goal - code;
    assign up_load  = (gap_load != 6'd0) && (gap_load <= 6'd32);
    assign dn_load  = (gap_load > 6'd32);
    assign up_goal  = (gap_goal != 6'd0) && (gap_goal <= 6'd32);
    assign dn_goal  = (gap_goal > 6'd32);
    assign ramp_up  = load ? up_load : up_goal;
    assign ramp_dn  = load ? dn_load : dn_goal;
    assign busy     = load || (gap_goal != 6'd0);            // a load is busy whatever its gap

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
