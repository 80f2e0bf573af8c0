# flow-rot-ctrl-half-period: rot_ctrl's falling-edge flops miss setup at the slow corner

- Seen: the logic with rot_ctrl's falling-edge flops (the rotator controls that an octant boundary moves are
  the XOR of a rising-edge and a falling-edge flop; rtl/rot_ctrl.sv of 2026-12-20) through the flow
  (build/h3/live/build/flow): setup -2.2238 ns at slow (ss, -40 C, 1.60 V, the kit's maximum RC), from
  u_code.code[1] (rising edge) to u_rot.se_b[4] (falling edge), and the other se_b/so_b/w_b flops; fast
  +2.2444 ns, hold +0.0429 ns, 0 routing violations. With the repair spent on those paths, the clk250-to-clk125
  step into vote_pipe's counts missed too (u_demux.word_d[9] to u_votes.late[4], -0.36 ns; +0.38 ns on the
  RTL before, build/h3/head/build/flow).
- Also seen (first run with that RTL, stopped in routing): with the SDC's rotator budget counted from
  clk125's rising edge alone, the ports that the falling-edge flops drive missed setup by -3.3 ns in the
  flow's repair: that budget gave what the B edge launches no time.
- Cause: the half period from the A edge to the B edge holds the code register's clock-to-q, the data
  offset's adder (code + 8 + offset), a rot_decode and the XOR: about 5.4 ns of logic at slow against about
  3.1 ns left of the 4 ns (setup and uncertainty). The SDC's budget: the rotator controls' settling budget
  was stated for A-edge changes only.
- Fix: the SDC now gives what the B edge launches half the period after the B edge (clk125_out's falling
  edge; a false path each way keeps each launch edge to its own edge's budget), and the ports then pass
  (+0.21 ns). The falling-edge flops' own path is the RTL's, fixed in three steps, each a routed run at
  slow (same behaviour each time; the logic bench's 156 checks pass after each):
  1. rtl/rot_ctrl.sv: the B edge's values (the controls of the codes after the A edge) are chosen by the same
     late step as the A edge's and registered on the A edge (se_pend, so_pend, w_pend), so that a
     falling-edge flop's D input is the XOR of two registers. Then (build/co/flow1) setup -1.2568 ns at slow,
     now from the sequencer's state (the load) through code_counter's gap (a subtraction and a compare behind
     the load's choice) into the rotator controls.
  2. rtl/code_counter.sv: the ramp's direction toward the load code and toward the goal computed in parallel
     from registers, the load choosing last. Then (build/co/flow2) -0.9254 ns at slow: code + 8 + off_now (an
     adder) ahead of the decode and the XOR into the rising-edge flops, and loop_holdoff's four-term window
     sum behind the registered step into rate_ok (-0.88 ns).
  3. rtl/rot_ctrl.sv: the four rotator codes are registers of their own, each moved by its own step (the
     same values, no adder ahead of the decode); rtl/loop_holdoff.sv: the window's sum kept as a running
     register, the verdict chosen among three compares of it by the step. In the clean-clone CI run of
     45ec432 (2026-12-20) the routed logic then missed setup at slow by 0.9079 ns (fast +2.8243, hold
     +0.0645, 0 routing violations): 114 of the 126 failing endpoints start at off_now (the offset's ramp
     direction, offset - off_now, a subtraction and a compare ahead of the step's choice), 9 at the OFFSET
     register, 2 at the CODE write's pulse (its select ahead of code_counter's subtraction); an OpenSTA
     session on that run's routed layout and maximum-RC extraction listed them.
  4. rtl/rot_ctrl.sv: the offset's ramp direction registered (judged on the last edge for each of the
     offset's three possible steps, chosen by the step taken; the word after an OFFSET write holds the offset,
     so its ramp starts one word later); rtl/code_counter.sv: the force and the start code each with their own
     gap, the CODE write's select after them. A placement-and-tree run (ORFS to the clock tree and its
     repair, build/co/quick; OpenSTA at slow on placement parasitics, which read about 0.18 ns better than
     the routed extraction on the same RTL: -0.73 against -0.91 ns for 45ec432): -0.17 ns, from the code
     register through code_counter's gap into the rotator codes.
  5. rtl/code_counter.sv: the ramp's direction judged on the edge before, from registers (up_q, dn_q, nz_q),
     so that a load's own edge holds the code and its ramp starts on the next (one word later; the logic
     bench's load checks expect that hold: bench/logic/order.py LOAD_HOLD_WORDS). The logic bench passes
     (build/co/logic7: 0 failed checks). Placement-and-tree run build/co/quick2: -0.55 ns at slow on
     placement parasitics, now on the loop's late step into off_now (the offset's next value) and the
     controls' candidates: the late path carries the load's gating, the offset ramp's wait and the hold-off
     gate, and the placement moved by some 0.3 ns between runs of nearly the same logic.
  6. The landing CI run of the RTL of step 5 (2026-12-20) missed setup at slow by 0.3596 ns on the routed
     logic; a flow run of the same RTL here gave the same figure (build/co/flow1). Its failing endpoints:
     from vote_pipe's registered late count through loop_step's comparison of the two counts (about 2.8 ns
     at slow, a maj3 of 1.1 ns among them), the step's fan-out buffers and the controls' muxes into
     rot_ctrl's w_pend/se_pend/so_pend (-0.36, -0.33, -0.30 ns). The placement-stage report of that run had
     vote_pipe's own half period worst (-1.76 ns before the final repair): the newer transfer's votes, pair
     sums and the counts' adders, about 6 ns from the B edge to the A edge.
  7. rtl/vote_pipe.sv: the newer transfer's vote flags and pair sums computed from the AFE's transfer ahead
     of the B edge and registered on it (as the older transfer's are), so that the B-to-A half period holds
     the counts' adders alone; the word's edge bits no longer need flops (demux_1to2's word_e is gone). Then
     (build/co/flow2, otherwise the RTL of step 5) setup +0.1688 ns at slow, +2.7807 ns at fast, hold
     +0.0456 ns, 0 routing violations: met.
     Its worst paths at slow: the OFFSET register into the offset's ramp (+0.17 ns) and the loop's
     comparison into the controls (+0.28 ns).
  8. Tried and left: each pair's difference early - late registered on the B edge beside its sums, their
     sum (the word's early - late) registered on the A edge beside the counts, and loop_step comparing that
     registered difference with a constant (two gates) instead of the two counts. The logic bench passed
     (build/co/logic2), but the routed logic missed setup at slow by 0.3841 ns (build/co/flow3): the signed
     sum of eight 3-bit differences in the B-to-A half period (-0.22 ns) and a register bus path that the
     larger placement moved (reg_addr to u_regs.rdata, -0.38 ns). The RTL of step 7 is kept.
- Fixed by step 7: setup met at slow by 0.17 ns on the routed logic, the logic bench's 156 checks pass
  (build/co/logic1). Little is left to spare there: a logic change that lengthens the offset's ramp or the
  loop's comparison needs a routed run before it is committed.
