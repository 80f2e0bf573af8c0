# The register bus read misses setup at slow on a hold cell of the writes' decode; then the loop's path

**Seen.** With the data-rate modes (the flow run build/co/flowmodes3, failure note flow-mode-before-b-edge,
third run) the routed logic missed setup at slow by 0.57 ns on the register bus read, reg_addr[7] to
u_regs.rdata[3] (reports/.../6_giquart_sta_slow_paths.rpt of that run): 0.37 ns of input buffer, 1.11 ns of
hold delay on the address input (hold1355), the index decode (nor2, nand3b, nor2_4: index == STUCK_TIMEOUT),
then a hold cell of 1.26 ns (hold1231) and a buffer on that decode's net, then the 21-way read mux
(a22oi, nand4, a31oi, nand4, nor2, a21oi). That net (6_final.v) drove seven a22oi of the read mux and
sixteen mux2 selects in front of the D inputs of STUCK_TIMEOUT's flops. At fast the hold paths of those
flops ended 0.46 ns over their margin (u_regs.stuck_timeout), the read's 0.08 ns (u_regs.holdoff).

**Cause.** reg_block's writable registers that hold while the bus is idle (CNT_FREEZE, IRQ_ENABLE,
STUCK_TIMEOUT, LOCK_TIMEOUT, LOCK_CFG, MODE) sat behind one clock gate enabled by we, each with its address
decode in a mux before its D input. The gated registers clock later than rdata's (the gate and its subtree:
1.50 against 1.43 ns from clk250 at fast on that layout), so their D paths from the bus inputs need more hold
delay than the read's; the repair put it on the decode net, which the read's select shares, and the read's
setup at slow paid 1.26 ns for it (a dlygate4sd3 is about five times slower at slow than at fast).

**Fix.** rtl/reg_block.sv: one clock gate a register, each enabled by a write to its own address (we and the
decode; MODE's also a value other than 3), the gated registers taking wdata alone. The write decodes now end
at the gates' enables (clocked ahead of the gated subtrees), and the gated flops' D inputs are the wdata bits,
which the read does not use. Beside it (rtl/vote_pipe.sv) a flop of its own for the older transfer's bit
before its first pair (old_prev, always equal to word_d[15]), since word_d[15]'s load (HR's and FR's votes, the
data word, prev15) put an inverter and a buffer on word_d[15] to u_votes.old_lp_b (+0.01 ns at slow).

**First run** (`NUM_CORES=6 signoff sim signoff/giquart.toml flow --corner tt --out build/co/flowrb1 -j 1`):
routed, 0 route violations, hold +0.0448 ns, setup **-0.0591 ns** at slow (fast +2.7433), 6,081 cells,
8.65 mW. The bus read met (reg_addr to u_regs.rdata[13] +0.15 ns, from -0.57), the older transfer's stage
too (to u_votes.old_lp_b +0.45 ns, from +0.01). Missed: the loop's path after the A edge, u_votes.early[0]
to u_rot.se_pend[13] -0.06 ns (+0.45 ns in build/co/flowmodes3): synthesis mapped the same RTL to another
network there (loop_step's compare about 2.5 ns, then o21a_4, maj3_1, or3_1 with seven loads 1.22 ns, a21o,
mux2i), the step's AND with its enables, the code's and the offset's steps and each rotator's step standing
between the verdict and the controls' muxes.

**Second fix** (rtl/rot_ctrl.sv, rtl/giquart_logic.sv): rot_ctrl takes loop_step's verdict (up_v, dn_v,
late) apart from the step's enables (up_en, dn_en: loop enable, not busy, not held, no hold-off block; all
registers). Every value that the step moves (the codes, the offset's next value and direction, the
rising-edge controls, the pending controls, the record's next controls) is made three times from
registers, for no step, a step up and a step down, and the verdict chooses among the three, the last mux
before each flop. Same behaviour: the logic bench (build/co/logic_rb2) gave every figure of build/co/logic_m6
to the last printed digit. Cost: `make rtl-check` 5,099 mapped cells and 46,353 um^2 against 4,726 and
44,531 um^2 with the first fix alone.

**Second run** (`NUM_CORES=6 signoff sim signoff/giquart.toml flow --corner tt --out build/co/flowrb2 -j 1`):
routed, 0 route violations, hold +0.0592 ns, setup **+0.0264 ns** at slow (fast +2.7228), 6,671 cells,
8.81 mW: met. The loop's path to u_rot.se_pend +0.23 ns, the bus from reg_addr +0.22 ns (to IRQ_STATUS;
the read, to u_regs.rdata[1], +0.35 ns), the older transfer's stage +0.10 ns (u_demux.last_d[1] to
u_votes.old_lp_b[2]).
The worst paths left at slow: the rotator controls' port budget (u_rot.w_ax[31] to port rot_w[31]) +0.03 ns
and FR's carried lead from the A edge to the A edge (u_votes.early[3] to u_votes.early[2]) +0.05 ns. The
margins are thin, and the cells 10 % more than flowmodes3's (the three step cases), power 0.46 mW more.

**Third run, left** (`NUM_CORES=6 signoff sim signoff/giquart.toml flow --corner tt --out build/co/flowrb3 -j 1`):
a lighter form of the second fix, only each rotator's step (r_up, r_dn: eight signals) and the offset's next
value, direction and wait made three times and chosen by the verdict, the controls' muxes then chosen by
the rotators' steps as before (`make rtl-check` 4,652 mapped cells, 44,277 um^2; the logic bench,
build/co/logic_rb3, every figure as build/co/logic_m6). Routed, 0 route violations, hold +0.0602 ns, 6,033
cells, 8.56 mW, 6.6 flow minutes, but setup **-0.2017 ns** at slow (fast +2.7316), on the B-edge-to-A-edge
stage (u_votes.old_lp_b[2] to u_votes.late_v[3]): synthesis mapped QR's count adders there to a chain of
or3_1 and maj3 cells (1.17, 1.04, 0.81, 0.94 ns), a stage that met by +0.41 to +0.71 ns in the runs before.
Not a fault of the change's own paths, but the run missed, and the runs the work allowed were spent: the
second fix (build/co/flowrb2) stands. The second run's global placement took 188 s (routability mode, 1,597
iterations) against 9 to 12 s in the other runs, which is most of its 12.5 flow minutes against 6.6 to 9.0.
