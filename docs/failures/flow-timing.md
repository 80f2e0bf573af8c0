# Flow timing: attempts through the stock OpenROAD flow

The logic (rtl/, giquart_logic) through ORFS on sky130hd with flow/config.mk: corners slow (ss, -40 C,
1.60 V) and fast (ff, -40 C, 1.95 V), 5 % derate, 0.1 ns setup and 0.05 ns hold uncertainty. Each attempt:
what changed, the figure it gave. Figures are the flow's own (its reports and metrics).

1. **Stock adder map** (ADDER_MAP_FILE as the platform sets it, slow Liberty ss_100C_1v60 at first, then
   ss_n40C_1v60). Seen at the floorplan's report (before placement, wire-load estimate): a loop path from
   vote_pipe's pair sums through a chain of the kit's full adders (fa_1, 1.24 to 1.29 ns each at slow) to
   the code register arrived at 11.94 ns against the 8 ns clk125 period. Cause: Yosys's extract_fa maps the
   count adders to fa/ha cells, which are slow in sky130hd. Fix: ADDER_MAP_FILE empty, so that ABC maps the
   adders to gates for its delay target (4,000 ps, given explicitly: the stock flow read the SDC's
   "-period 4.0" as 4 ps). The floorplan's report then put the worst clk125 path on the register bus read
   (-1.00 ns before placement), the loop path no longer the worst.
2. **Forwarded clock before the tree.** The forwarded clock clk125_out on port clk125 shares clk125's net:
   the clock tree builder stopped with CTS-0114 ("Clock clk125_out overlaps a previous clock"). Fix: the SDC
   creates clk125_out only once the tree is built (::clock_tree_built, set by the post-tree script before it
   reads the SDC again).
3. **clk125 as data, and the crossings' hold** (run with phase wired to clk125, as in RTL simulation). After
   the tree, at slow: the 125 MHz tree reached its registers 5.3 ns after the clk250 edge (the divider
   flop's clock-to-q 1.3 ns, the clock buffer 1.2 ns, the tree 2 ns) against 0.8 ns for clk250's. Two
   misses followed. (a) phase, the enable of the B-edge registers, was taken from the clock buffer's
   output, so it rode on the clock net behind the buffer: setup -1.17 ns into u_demux.word_d. Fix: clk_div2
   gives phase from the flop itself (rtl/clk_div2.sv, rtl/giquart_logic.sv; the same value as clk125 at every
   time). (b) Hold -3.86 ns from u_demux.word_d to u_demux.d: the timer launched the B-edge registers on
   an A edge too, where they never change. Fix: a multicycle hold (-start 1) from those registers to clk125,
   which checks the real race, the B edge after the capturing A edge (flow/giquart_logic.sdc, with its
   reason). Hold then closed after the post-tree repair (+0.095 ns at the repair's end).
4. **Setup at slow after the post-tree repair** (same run, ss -40 C 1.60 V): -1.37 ns on the register bus
   read (reg_addr, 4 ns budget, to u_regs.rdata: 4.8 ns of decode and mux against 3.4 ns left) and -1.0 to
   -1.2 ns on the loop (vote_pipe's registered pair sums through the count adders, loop_step and rot_ctrl to
   rot_w/rot_so: 7.6 ns against 7.5 ns). Global routing's repair left -1.58 ns; that run was stopped there.
   Changes: (a) RTL, vote_pipe: the word's counts (older count + newer pair sums) are summed in the half
   period after the B edge and registered on the A edge, where the 125 MHz domain took the older counts and
   the newer pair sums before, so the loop's 125 MHz path starts at the counts; the same values on the same
   edge, latency_words = 1 unchanged, 12 flops fewer. (b) Settings: ABC's target 2,000 ps instead of
   4,000; four-high stacks and three-input XORs left out of the mapping (DONT_USE_CELLS).
5. **After the vote_pipe change and the first cells left out** (run to the end; routed, extracted): setup
   -1.167 ns at slow (+2.54 ns at fast), hold +0.095 ns (fast; +0.29 ns at slow), 0 routing violations,
   4,444 logic cells. The loop path closed (+0.26 ns at slow after the tree); the misses were the register
   bus read, reg_addr (4 ns budget) to u_regs.rdata, 82 endpoints: 4.4 ns of input buffer, decode and
   AND-OR against about 3.4 ns left, through weak wide cells (a222oi_1, which has no larger size, 0.79 ns;
   a221oi_1 0.89 ns). Tried at the floorplan (same 2,000 ps target, the read path's slack there): ABC
   target 1,000 ps, the same netlist (-0.54 ns); mapping with the slow Liberty, -0.54 ns; the read written as
   a table indexed by the address (a mux tree), -1.71 ns (reverted); a222oi/a221oi/a221o/a41oi/a41o left out,
   +0.03 ns (kept); a31/a211/a32/a311/o311/o221/o32 left out as well, -0.19 and -0.34 ns (not kept).
6. **RSZ-3006 in global placement** (the netlist mapped without the wide AND-OR cells): "Failed to insert
   buffer before loads for net phase", because the divider flop's net fed both the kept clock buffer
   (dont_touch) and phase's 40 enables, and the repair could not split it past the kept buffer. Fix: phase
   gets a kit buffer of its own (u_phbuf in rtl/clk_div2.sv, kept as well), so the flop's net has three loads.
7. **Stopped at global routing** (u_phbuf a buf_4): after the post-tree repair, setup -1.37 ns (slow) on
   u_votes.late, the clk250-to-clk125 path that now carries the count adders, and -0.56 ns in clk250 on
   phase: u_phbuf (kept, drive 4) drove 58 enables unbuffered (1.31 ns slew, 1.50 ns) behind the divider
   flop (dfrtp_1, 1.32 ns). The late path's capture took 2.34 ns of clk125 latency where the launch side's
   tree alone is 0.89 ns and clk125's registers sit about 4.4 ns late at slow: the several-corner session
   mixes a generated clock's latency across corners (slow data against an early strobe), so part of this
   miss is the session's, not the layout's. Global routing's repair then reported -1.80 ns. Fix for phase:
   the divider flop and both buffers are kit cells in the flow's variant (u_divff dfrtp_4, u_phbuf buf_16).
   Keeping the flop as well stopped the clock tree builder (ODB-0370, it reconnects the flop's clock pin):
   only the two buffers are kept.
8. **Last run** (bench/flow/flow.tcl, build/flow, 11.3 minutes on 3 cores): 0 routing violations; setup
   -1.2165 ns at slow (+2.4878 ns at fast), hold +0.0640 ns. The phase path passes (+0.39 ns, clk250). Misses
   at slow: the clk250-to-clk125 count paths (-1.22 ns in the flow's two-corner session, passing with the
   slow corner alone loaded) and the register bus read (-1.09 ns, the same with one corner): not closed. See
   docs/flow.md for what is left.
9. **Both misses answered** (make flow NUM_CORES=4, build/flow, 2026-12-19). (a) The register bus's input
   budget was the project's own first choice, half the period (4.0 ns) for the master's clock-to-q and
   wire; a master that registers beside the block needs about 0.6 ns of clock-to-q at slow plus its buffer,
   wire and the forwarded clock's skew, so the SDC now states -max 2.0 ns (its reason in the SDC; the
   datasheet gives it as the bus master's budget). (b) The count paths' miss belongs to the two-corner
   session (clk125's latency mixed across the corners); the bench now times the flow's final layout and
   extraction one corner a session, as a corner-by-corner sign-off does (docs/flow.md), and prints the
   two-corner figures beside them. Result: 0 routing violations; setup +0.2858 ns at slow, +2.8228 ns at
   fast; hold +0.0894 / +0.0662 ns (the two-corner session: setup -1.3382 ns, hold +0.0623 ns); 4,513 logic
   cells. Met.
10. **Port budgets from the real clocks** (build/h3/run0, then build/h3/head/build/flow). Timed from the clocks
   that launch them (the AFE's outputs from the clk250 port with the AFE's own clock-to-Q, the register bus
   from the forwarded clock on port clk125), with slow on the kit's maximum and fast on its minimum RC
   extraction, the layout of attempt 9 missed hold: the AFE's inputs -0.15 / -0.05 ns (slow / fast), the bus
   -0.94 / -0.33 ns (failure note flow-port-budgets). The first flow run with those budgets repaired an ideal
   tree after the tree (the SDC no longer propagated the clocks) and, against the forwarded clock in its
   two-corner session, mixed corners: 1,167 hold endpoints, -2.09 ns, 27 % of the area in hold buffers; stopped
   (failure note flow-post-cts-ideal-clocks). With the clocks propagated after the SDC and the bus counted
   from u_div.u_ckbuf/X in two-corner sessions: 0 routing violations, setup +0.1530 / +2.8629 ns, hold +0.0806
   / +0.0549 ns (slow / fast), 4,564 logic cells. Met.
11. **The RTL as it is now** (rtl/ of 2026-12-20 00:55: rot_ctrl with falling-edge flops, code-load ramps,
   loop hold-off; build/h3/live/build/flow): 0 routing violations, setup -2.2238 ns at slow (+2.2444 ns at
   fast), hold +0.1191 / +0.0429 ns, 5,057 logic cells: rot_ctrl's half-period path to its falling-edge flops
   misses (failure note flow-rot-ctrl-half-period). Not met.

