# Modes: the mode's choice and an 8-vote lead before the B edge miss setup by 7.9 ns at slow

**Seen.** The first cut of the data-rate modes in the logic (rtl/ as committed in b7fc942) chose each
transfer's pairs by the mode in effect ahead of the B edge (a mux on the vote flags of the older transfer,
s0, and of the AFE's transfer, d8/e8), summed the older transfer's eight votes into its lead (early - late)
ahead of the B edge too, and registered the word's lead on the A edge for loop_step to compare with +-3. The
flow bench (`NUM_CORES=4 signoff sim signoff/giquart.toml flow --corner tt --out build/co/flowmodes -j 1`,
stopped after the clock tree's repair) reported a worst setup slack of -7.88 ns at slow after that repair
(reports/.../4_cts_final.rpt), 225 endpoints failing, the repair unable to close them: the path from
rot_ctrl's mode register (u_rot.mode_now, clocked by clk125) to vote_pipe's B-edge register of the older
transfer's lead (u_votes.old_lead_b, clocked by clk250).

**Cause.** Two. (1) A clk125 register read by a clk250 flop on the B edge: clk125 reaches its flops 4.8 ns
after CLK250's edge at the port at slow (the divider flop 1.1 ns, its clock buffer 0.9 ns, the tree 2.1 ns),
the clk250 flops 0.64 ns after it, so the mode register's output changes 1.2 ns after the B edge that was to
take it (launch 5.82 ns, required 4.17 ns). (2) The logic itself: the mode's choice, the votes and the sum
of eight votes took 6.2 ns at slow (twelve gates), where the stage from the A edge to the B edge had 0.34 ns
to spare with the votes and a pair's half adder alone (build/co/flow6 of the project's main tree,
u_demux.last_d to u_votes.old_ep_b), and the AFE's transfer to the B edge 0.28 ns (its inputs carry the
hold buffers of the AFE's budget). The half period from the B edge to the A edge has about 7 ns (clk125's
flops clock 4.2 ns after clk250's) and 1.18 ns to spare (u_votes.old_ep_b to u_votes.early).

**Fix.** Nothing of the modes before the B edge: QR's counts are made as before the modes (the transfers'
vote flags and pair sums ahead of the B edge); HR's and FR's votes, which read the data samples alone, come
from the 1:2 stage's word (registered on the B edge) in the half period after it (rtl/mode_votes.sv), and the
mode in effect (a clk125 register) chooses among the three counts on the A edge. FR's carried lead is added
to early (a lead of 1..3) or late (-1..-3) on FR's side of that choice, chosen from the A edge's registers a
whole period ahead, so loop_step's compare of early with late + 3 and the loop's path after the A edge are
the same as before the modes. The flow's second run on that RTL: see docs/flow.md, "Last run".

**Second run** (`NUM_CORES=4 signoff sim signoff/giquart.toml flow --corner tt --out build/co/flowmodes2 -j 1`,
the fix above): routed, 0 route violations, hold +0.0733 ns, setup -0.1820 ns at slow (fast +2.7306), 6,276
cells, 8.47 mW on the tracking lane's switching. The B-edge-to-A-edge stage met (u_votes.old_ep_b to
u_votes.early +0.36 ns, against +1.18 before the modes) and so did the loop's path after the A edge
(u_votes.late to u_rot.se_pend +0.16 ns). Missed: the register bus read (reg_addr[2] to u_regs.rdata[2],
-0.18 ns: 2.5 ns of hold delay on the address, against 1.8 ns in the run before the modes, on a layout 15 %
larger) and four paths from the MODE register into rot_ctrl (u_regs.mode[0] to u_rot.so_pend[5], -0.07 ns):
MODE's compare with the mode in effect, the offset's target, the ramp's direction and the rotators' steps in
one period. Fix: that choice registered in rot_ctrl (zero_q), so the target is 0 from the word after a MODE
write (the mode change takes a word more); the bus read left as it is (no RTL lever short of the protocol:
its depth is the address decode, the hold delay is the bus's budget). The third run: docs/flow.md, "Last run".

**Third run** (`NUM_CORES=4 signoff sim signoff/giquart.toml flow --corner tt --out build/co/flowmodes3 -j 1`,
with rot_ctrl's zero_q): routed, 0 route violations, hold +0.0763 ns, setup **-0.5658 ns** at slow (fast
+2.7243), 6,053 cells, 8.35 mW. MODE's paths into rot_ctrl met; the register bus read missed by more
(reg_addr[7] to u_regs.rdata[3] -0.57 ns): 1.11 ns of hold delay on the address input and a hold cell of
1.26 ns on a decode net that the read shares with the writes of the gated registers, whose own hold path
then ends 0.46 ns over its margin at fast (u_regs.stuck_timeout, an over-repair). Left: the three runs the
work allowed are spent, so this is the standing result. Not tried: write decodes apart from the read's
(the gated registers' D inputs taking wdata alone, each register's write in its clock gate's enable, or
the write strobes registered), which would keep hold cells for the writes off the read's path.

**Later** (failure note flow-reg-read-shared-decode): the write decodes moved into the clock gates' enables, one gate
a register (the gated registers' D inputs taking wdata alone) closed the bus read (+0.15 ns on the next routed
run, build/co/flowrb1), and with the loop's verdict choosing last in rot_ctrl the slow corner's setup met
(+0.0264 ns, build/co/flowrb2).
