# logic-power-half: the logic at half its power (4.5 mW) was not reached with every flow row met

- Aim: at most 4.5 mW (2.25 pJ/bit at 2 Gb/s) at tt on a locked, tracking lane's activity (the flow
  bench's power_mw: the RTL's case `activity` replayed into the routed netlist, OpenSTA at tt_025C_1v80),
  from 8.92 mW (clock 3.11, sequential 3.50, combinational 2.31; the clean-clone CI run of e1d6441), with 0
  route violations and setup and hold slack >= 0 at the slow and the fast corner.
- Attempts, each a routed run (bench/flow/flow.tcl, run folder build/co/RUN/spec/flow/tt/flow; docs/flow.md,
  "Half the power", has every run's groups and slacks):
  1. The mission mode (CTRL.STATS_OFF and CHK_OFF: loop_stats and the checker stopped with their clocks;
     the activity case sets them after the counts' clear) and rot_ctrl's pending words as a decode (pw1):
     7.87 mW, every row met.
  2. rot_ctrl's 40 falling-edge flops gated: behind an inverter (pw2, 7.33 mW, setup -4.19 ns at slow: no
     tree behind the gate, failure note flow-rot-b-gate-inverter); on a rising-edge gate enabled next to a
     boundary (pw3, 7.46 mW, setup -0.0042 ns on the controls, the gate's subtree balanced by delaying the
     free-running registers); with the tree below (pw5, the flops 0.73 ns behind the others, -0.55 ns).
  3. The clock tree and the ports: buf_4 port buffers (the default was a delay cell on every port), sink
     clusters, and no insertion delay (the gates as sinks of one tree: clk125's main tree 19 clkbuf_16
     against 57, 1.10 against 2.28 mW): pw4 7.07 mW (outputs alone buffered, setup -0.60 ns on the bus read);
     pw5 6.38 mW (setup -0.55 ns: the gated falling-edge flops, attempt 2).
  4. The 250 MHz registers gated to their edges (the 1:2 stage's s0 on A edges, its word and vote_pipe's
     registers on B edges), phase's buffer buf_2, the unused modes' votes held in QR, on pw5's tree (pw5b,
     a copy of the tree): 5.30 mW (clock 1.76, sequential 2.12, combinational 1.43), the lowest figure, but
     setup -0.76 ns and hold -0.70 ns at slow: without insertion delay the B edges' gated subtree is not
     balanced against the divider, so the half period from vote_pipe's B-edge registers to the clk125
     registers shrank, and the 250 MHz reset's release reached the gated registers late.
  5. rot_ctrl's falling-edge flops free-running again, the unused modes' votes held in QR, on pw5's tree
     with sink clusters of 20 (pw6, 6.35 mW, setup -0.37 ns on the bus read) and of 30 (pw6b, a copy of the
     tree: 6.23 mW, every row met, setup +0.0151 / +2.8468 ns, hold +0.1017 / +0.0576 ns): the committed
     RTL and flow, whose run in this tree (pw7, three threads) gave every figure the same.
- Best figure with every row met: 6.23 mW, 3.12 pJ/bit (clock 1.85, sequential 2.69, combinational 1.69;
  build/co/pw7 and build/co/pw6b), 30 % below 8.92 mW and 1.73 mW above the aim. Lowest figure: 5.30 mW
  (pw5b, rows missed).
- Why the rest is hard: the rotator controls' port budget counts from clk125 at its port, before the tree,
  so every gate whose subtree the tree builder balances lengthens the free-running registers' tree and comes
  out of that budget (pw3, pw4); without the balancing (no insertion delay) the tree is far smaller, but then
  a gate may stand only before registers that no port budget or half-period path needs early (pw5, pw5b).
  Left to try: the 250 MHz gates with the insertion delay kept for clk250 alone (a second CTS pass, or the
  gates' subtrees balanced by hand with delay cells before the divider), rot_ctrl's falling-edge flops on a
  gate whose subtree the tree builder balances while clk125's main tree keeps none, and what is left in the
  combinational cells (vote_pipe's QR votes at 250 MHz, about 1 mW).
- Since the second-order loop (rtl/loop_track.sv in place of the hold-off and its rate gate; docs/flow.md,
  "The second-order loop"): 7.22 mW at tt on the same activity (clock 1.89, sequential 2.86, combinational
  2.46; build/co/f4, every flow row met), 0.99 mW above build/co/pw7's 6.23. loop_track's 61 flops (40 of the
  loop and 21 that its timing at the slow corner needs) take 0.36 mW, the hold-off's took 0.17; the repair's
  buffers are 0.81 mW of the layout. No power change was tried on this loop yet: a gate on F, f_plus and
  f_minus (they change only on a phase step, about 30 flops, of the order of 0.1 mW of clock pins) would need
  an enable from registers (a phase step possible on this word) and would clock those registers later by its
  subtree, on paths that had +0.33 ns at slow.
