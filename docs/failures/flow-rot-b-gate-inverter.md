# flow-rot-b-gate-inverter: a clock gate behind an inverter was left unbuffered by the tree builder

- Seen: rot_ctrl's 40 falling-edge flops (se_b, so_b, w_b) gated to the B edges after an octant crossing:
  the crossing registered on the A edge (cross_q, chosen by the late step), the flops rising-edge flops on
  the inverted clock through a clk_gate (rtl/clk_gate.sv, the kit's dlclkp_1 on ~clk). The logic bench passed
  (0 failed checks, build/co/logic2) and the routed block took 7.33 mW at tt on the tracking lane against
  7.87 (run build/co/pw2, with the 1:2 stage's data word gated while the checker is off beside it), but
  setup at slow was -4.1928 ns (fast +1.5214, hold +0.0319, no route violation), on the rotator controls
  (u_rot.w_b[7] to rot_w[7]) and on the paths from the falling-edge flops into the rising-edge ones
  (u_rot.se_b[14] to u_rot.se_ax[14], -2.27 ns).
- Cause: the tree builder (OpenROAD 26Q2) took the inverter's input as a sink of clk125's tree and built no
  tree behind it: the gate's output net is not among the clock nets of its log, so the one dlclkp_1 drove the
  40 flops and their wires itself, 2.66 ns from its clock to GCLK at slow (the flops' own clock to output
  2.08 ns on that edge). The resizer does not size cells on clock nets.
- Tried next: no inverter. A rising-edge gate on clk itself, enabled from the code registers before the A
  edge (some rotator's code 7 or 0 mod 8, the codes a crossing starts from), the flops falling-edge flops on
  its output: a gate open from the A edge passes clk's fall on the B edge after it, a closed one holds its
  output low. The tree builder built the gate's subtree, and the flops took 0.043 mW against 0.204, but:
  with the insertion delay (the flow's tree then) the balancing of that subtree lengthened the free-running
  registers' tree, setup -0.0042 ns at slow on the rotator controls (u_rot.so_ax[4] to rot_so[4]; 7.46 mW,
  run build/co/pw3); without it (the tree of flow/config.mk since, no insertion delay) the flops sat behind
  their gate's two clkbuf_16 levels, 0.73 ns after the free-running registers, setup -0.55 ns (u_rot.w_b[15]
  to rot_w[15]; 6.38 mW, build/co/pw5).
- Left: the falling-edge flops on the free-running clock (rtl/rot_ctrl.sv); their 0.16 mW stays in the
  figure (docs/failures/logic-power-half.md).
