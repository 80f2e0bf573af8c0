# flow-data-output: the data output's first two layouts miss setup at the slow corner

- Seen: the logic with the data output (rtl/data_gather.sv: data_word, data_valid, data_flag, data_locked,
  28 flops on the free-running clk125, the SDC's budget of the bus outputs) through the bench `flow`
  (`signoff sim signoff/giquart.toml flow --out build/co/flow1 -j 3`, 2026-12-22, three threads, this machine
  beside other work; routed layout, each corner its own session, slow on the kit's maximum RC extraction).
  In that first version data_gather read the 1:2 stage's data word d, whose clock gate (CTRL.CHK_OFF) was
  removed so that the data flow on with the checker off: 21 of d's flops moved from the gated subtree to the
  free-running tree. 0 route violations, hold +0.1171 / +0.0419 ns (slow / fast), setup at fast +2.8427 ns,
  setup at slow **-0.4576 ns** (+0.0631 ns on the RTL before, the clean-clone CI run of 8ef0b1b).
- The worst paths at slow, neither through the new logic:
  - the register bus read, reg_addr[2] to u_regs.rdata[4] (-0.46 ns; rdata[0] -0.21): two hold delay cells
    (dlygate4sd3_1, 1.28 and 1.16 ns at slow) in front of the read's decode, one on the port's net and one
    on the address decode (a nor2b) that the read shares with the write enables of reg_block's clock gates
    (u_regs.u_cg_stuck's GATE among them). Timed alone at fast on the routed layout, that gate's hold had
    +0.64 ns with the second cell (0.34 ns at fast): the flow's repair, which times both corners in one
    session, put in more hold delay than either corner's own session needs. In the run before (8ef0b1b) the
    read had one such cell (on reg_addr[4]) and +0.17 ns;
  - the checker's mismatch count, u_chk.mism[2] to u_chk.n_err[3] (-0.31 ns): a count of 16 bits written as
    a chain of sixteen adds, mapped to 12 gates (7.9 ns at slow), inside the checker's gated subtree.
- Cause: as docs/failures/flow-clamp-loop-compare.md found, these paths sit within a few tenths of a
  nanosecond of the period at slow, and any change re-places the logic and re-runs the hold repair; this one
  changed the clock tree as well (49 more free-running sinks on clk125).
- Attempts (each a run of the bench `flow`, the figures the bench's own single-corner sessions):

  | run (folder) | what changed | setup slow / fast (ns) | hold slow / fast (ns) | route violations | power at tt (mW) |
  |---|---|---|---|---|---|
  | build/co/flow1 | data_gather on d, d's gate removed | -0.4576 / +2.8427 | +0.1171 / +0.0419 | 0 | 7.9685 |
  | build/co/flow2 | data_gather packs the 1:2 stage's word itself (d back behind CHK_OFF's gate, so the tree's gated and free-running sinks are as before but for the 28 new flops); the checker's count as a balanced tree (pairs, fours, eights: the same count, checked on all 65,536 words in Icarus) | -0.5773 / +2.8541 | +0.1389 / +0.0230 | 0 | 7.6919 |
  | build/co/flow3 | and reg_block's six clock gate enables each through a kit delay cell of its own after the decode (rtl/hold_delay.sv, kept by flow/pre_floorplan.tcl) | **+0.0629** / +2.8820 | +0.0906 / +0.0556 | 0 | 7.8066 |

  In build/co/flow2 the checker's count left the worst paths (not among the first three of any group at
  slow), and the bus read missed again the same way: reg_addr[3] to u_regs.rdata[1] -0.58 ns (rdata[2]
  -0.25, rdata[3] -0.02), a delay cell on the port's net (1.44 ns at slow) and one on the decode (a nor2_1,
  1.20 ns) in front of the read's select. In both runs the global routing step's repair (its log,
  5_1_grt.log) began its hold repair on a clock gate's enable in reg_block (u_regs.u_cg_stuck's GATE
  -0.094 ns in flow2, u_regs.u_cg_irq_enable's -0.092 in flow1), where the reference run's began elsewhere.
  The data output's own paths had slack to spare at slow in both: data_word, data_valid, data_flag and
  data_locked +1.00 to +1.21 ns to their ports (flow1; +0.43 ns on data_word[15] in flow2), data_gather's
  flops +2.76 ns and more.
- Fix (build/co/flow3, every flow row met): the hold delays of rtl/hold_delay.sv on reg_block's clock gate
  enables, after the decode and before each gate alone. The global routing step's repair then found no
  hold violation at all ("No hold violations found", 5_1_grt.log; the clock tree step's repair 89 hold
  buffers, as before), and at slow the bus read has +0.25 ns (reg_addr to u_regs.rdata[25]; +0.17 ns in the
  reference run), the gates' enables +0.82 ns of setup and +1.36 ns of hold, the checker's count +0.68 ns,
  the data output +0.50 ns to its ports (data_word[15]) and +2.21 ns into data_gather's flops. The worst
  path at slow is the loop's, u_rot.mode_now[0] to u_rot.se_ax[7], +0.0629 ns (the reference run's worst
  the same kind of path, u_rot.mode_now[0] to u_votes.late[1], +0.0631 ns): the margin at slow is as thin
  as it was, and any later change of the logic meets the same placement noise.

