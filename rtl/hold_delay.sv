// hold_delay: a hold delay of its own on one net that the bus's ports drive into a clock gate's enable, so that
// the flow's hold repair has nothing to add on that path and puts no delay on the nets it shares with the
// register bus read (rtl/reg_block.sv, its clock gates; failure note flow-data-output).
// Why: reg_block's six clock gates take their enables from the write decode (we and the address, from the
// ports), and the gates' CLK pins sit at the clock tree's leaves, about 0.6 ns (fast corner) after the
// forwarded clock at port clk125 that the bus is timed against: each enable needs that much delay from the
// ports for the gate's hold check. The flow's repair, timing both corners in one session, found those
// enables -0.09 ns short at global routing and put a delay cell on the address decode (a nor2b / nor2 that
// the read's select shares), 1.16 and 1.20 ns at slow in front of the read, which then missed setup at slow
// by 0.46 and 0.58 ns (build/co/flow1, build/co/flow2); one corner a session, the gate's hold had +0.64 ns
// with that cell (0.34 ns of it at fast). A delay here, after the decode and before the gate alone, gives
// the gates their hold margin on their own branch; their setup has the rest of the 8 ns period (the enable
// must settle before the gate's CLK rises at the next edge). With it (build/co/flow3, 2026-12-22) the global
// routing step's repair found no hold violation, and at slow the read had +0.25 ns, the gates' enables
// +0.82 ns of setup and +1.36 ns of hold.
// In the OpenROAD flow (GIQUART_KIT_CELLS) it is the kit's sky130_fd_sc_hd__dlygate4sd3_1 (the cell the
// repair itself uses; about 0.35 ns at fast, 1.2 ns at slow), kept as it is (flow/pre_floorplan.tcl);
// RTL simulation and the RTL check read a wire.
module hold_delay (
    input  logic a,
    output logic x
);
`ifdef GIQUART_KIT_CELLS
    sky130_fd_sc_hd__dlygate4sd3_1 u_dly (.A(a), .X(x));
`else
    assign x = a;
`endif
endmodule
