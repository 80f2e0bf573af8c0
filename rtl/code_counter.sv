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
    input  logic       load,       // set the goal to the load code on this edge
    input  logic       force_sel,  // the load code: force_code (a CODE write) when 1, else start_code
    input  logic [5:0] force_code,
    input  logic [5:0] start_code,
    output logic [5:0] code,       // the code now applied
    output logic       ramp_up,    // a load's ramp steps the code + 1 on this edge
    output logic       ramp_dn,    // a load's ramp steps the code - 1 on this edge
    output logic       busy        // a load or its ramp holds the code on this edge: no loop step
);
    logic [5:0] goal, goal_now, load_code, gap_now, gap_next, code_next;
    logic       up_q, dn_q, nz_q;   // this edge's ramp: up, down, short of the goal (registers)

    // The ramp's direction for an edge is judged on the edge before it, from registers, so that no subtraction
    // stands between the code register and the rotator controls (the gap's subtraction and compare ahead of
    // the ramp's choice missed setup at the slow corner on the routed logic:
    // docs/failures/flow-rot-ctrl-half-period.md). So a load's own edge holds the code (busy, no ramp step)
    // and its ramp starts on the next edge, one word later than a direction judged at once; a ramp under way
    // takes the same steps as before.
    assign load_code = force_sel ? force_code : start_code;
    assign goal_now  = load ? load_code : goal;
    assign ramp_up   = up_q && !load;
    assign ramp_dn   = dn_q && !load;
    assign busy      = load || nz_q;
    assign gap_now   = goal_now - code;                                   // mod 64
    assign gap_next  = gap_now - (ramp_up ? 6'd1 : 6'd0) + (ramp_dn ? 6'd1 : 6'd0);   // after this edge, busy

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
            code <= 6'd0;
            goal <= 6'd0;
            up_q <= 1'b0;
            dn_q <= 1'b0;
            nz_q <= 1'b0;
        end else begin
            code <= code_next;
            goal <= busy ? goal_now : code_next;   // the goal follows the loop's steps between loads
            // the next edge's ramp: toward the goal, the shorter way (a gap of 32: up); none when not busy,
            // where the goal follows the code
            up_q <= busy && (gap_next != 6'd0) && (gap_next <= 6'd32);
            dn_q <= busy && (gap_next > 6'd32);
            nz_q <= busy && (gap_next != 6'd0);
        end
    end
endmodule
