# flow-loop-track-setup: the second-order loop misses setup at the slow corner

- Seen: the logic with the tracking mode as the second-order loop (rtl/loop_track.sv as first written,
  commit 225b714) through the flow (build/co/f0, the bench `flow` on three threads; routed layout, slow
  timed on the kit's maximum RC extraction, one corner a session, 5 % derate): 0 route violations, hold
  +0.2312 / +0.0171 ns (slow / fast), setup **-1.9873 ns** at slow (fast +2.8583), 115 endpoints missed,
  109 of them registers that the loop's step moves (rot_ctrl's controls, codes and offset ramp, the code
  and its goal), the rest the sequencer's lock_left, LOOP_EN, one bit of the bus read and the registered
  step. The worst, u_track.rel_left[2] to u_rot.rot_codes[21]: rel_left's test for 0 mapped to a
  chain of five or3_1 (about 1 ns each at slow), then the phase path's enables and the verdict's choice into
  rot_ctrl's late step. The loop's own path from the votes (u_votes.early[4] to u_rot.so_ax[14]) -0.62 ns,
  where it had been +0.23 ns with the hold-off (build/co/flowrb2, docs/flow.md); from the sequencer's
  state -0.42 ns, from LOOP_CFG.HOLDOFF -0.19 ns.
- Cause: loop_track's outputs that choose among the decision's consequences (up_en / dn_en and the
  selects of up_v / dn_v) were made from registers by deep logic: rel_left != 0, and the frequency step's
  test on PHI + F, an adder on every word. They reached rot_ctrl after the decision did, so the decision's
  late path took their depth.
- Attempts (each a routed run of the bench `flow`, run folder build/co/RUN/spec/flow/tt/flow; the figures
  from the bench's own timing and power sessions, see docs/flow.md, "The second-order loop"):
  1. rel_on, a register equal to rel_left != 0, and PHI + F held in place of PHI (so that the frequency
     step's test is a compare on a register), each next value made for every way the word may go and chosen
     by the decision last (build/co/f1): setup **-0.6988 ns** at slow, on PHI + F's own update
     (u_track.phi_t[1] to u_track.phi_t[11]: the frequency step's +-1024 chosen before the adder, whose carry
     chain mapped to four maj3_1 of 1 ns each); the loop's path from the votes -0.16 ns; vote_pipe's
     B-edge-to-A-edge counts -0.28 ns (u_votes.old_lp_b[2] to u_votes.late[2], the RTL unchanged there).
  2. The +-1024 on bits 11:10 alone (the adders take the low bits straight from the register), F + KI and
     F - KI as registers kept beside F (no adder in front of the sum's), the verdict written as one gate
     after the decision (build/co/f2): setup **-0.4035 ns** at slow, on the lock detector
     (u_regs.lock_window[1], a register behind a clock gate, 1.4 ns later than the free-running ones, to
     u_lock.locked through window - 1's borrow chain); the register bus read -0.05 ns (reg_addr[7] to
     u_regs.rdata[4], 2.3 ns of hold delay cells on the address and its decode); the loop's path from the
     votes -0.04 ns (u_votes.early[3] to u_rot.se_ax[5]); loop_track's own paths +0.20 ns.
  3. lock_detect's window end as wcount + 1 == window (the same test mod 256, without the decrement of
     the late register) (build/co/f3): setup **-0.0554 ns** at slow (fast +2.8612), one endpoint missed: the
     register bus read, reg_addr[2] to u_regs.rdata[12] (1.25 ns of hold delay on the address input, then
     the decode and the read mux; reg_block unchanged); the lock detector met, loop_track's paths +0.43 ns,
     the loop's path from the votes +0.36 ns; hold +0.1140 / +0.0569 ns.
  4. The repair's setup margin 0.10 ns in place of 0.03 (flow/config.mk: the flow's repair times the
     typical extraction, the bench's slow session the maximum RC) on the RTL of attempt 3 (build/co/f4, two
     threads): **every row met**, 0 route violations, setup +0.0631 / +2.8680 ns (slow / fast), hold
     +0.1912 / +0.0569 ns; the worst at slow the mode in effect into vote_pipe's counts +0.06 ns, the bus read
     +0.17 ns, loop_track's paths +0.33 ns, the loop's path from the votes +0.32 ns; 6,855 cells, 7.22 mW at
     tt (clock 1.89, sequential 2.86, combinational 2.46).
- Each change keeps the logic's function: loop_track's outputs were compared with those of the module
  as first written in Icarus, cycle by cycle, over 2,000,000 clk125 cycles of random decisions, enables,
  TRACK and resets (frequency steps up and down, releases and both clamps of F among them): 0 mismatches;
  the logic bench after the changes: every CHECK line and every printed figure the same as on the RTL of
  225b714 (build/co/lg3 against build/co/lg0, a copy of d0ceebe, whose RTL is that commit's; both 172
  checks, failures = 58, 26 of 34 cocotb tests passed: the 5 listed misses, the hold-off's cases of
  test_holdoff.py, which read u_hold, and FR's carried-lead comparison, all failing on both).
- How the figures were taken: the bench `flow` itself fails on this RTL in every run above, after the
  flow and before its timing sessions, because its activity case (bench/logic/test_activity.py) reads
  u_hold.engaged, the hold-off's instance, which is gone; the rows are "not measured" until that case reads
  u_track.engaged. Each figure here is from the bench's own steps on the run's routed layout in a copy of
  the tree that differs in that name alone (docs/flow.md, "The second-order loop").
