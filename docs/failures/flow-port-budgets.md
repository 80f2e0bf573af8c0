# flow-port-budgets: hold misses at the AFE's and the bus's inputs, timed from their real clocks

- Seen: every port budget of the logic's SDC counted from the logic's own mean clock arrival
  (at_mean_arrival), so the logic's clock tree was credited to the outside. Timed instead from the clocks
  that launch the data (the AFE's outputs from the clk250 port, the register bus from the forwarded clock on
  port clk125), the routed layout of the last run (the flow as it was, rerun as build/h3/run0, the same
  figures to the last digit) missed hold, one corner a session with the kit's maximum (slow) and minimum
  (fast) RC extraction: e8[5] to u_demux.last_e[5] -0.31 ns at slow and -0.09 ns at fast (d8/e8 -min 0.10
  against clk250, inputs driven as by a buf_4), the bus reg_wdata[17] to u_regs.lock_windows[1] -0.94 ns at
  slow and -0.33 ns at fast (-min 0.0 against clk125_out). The clk250 tree puts the logic's first registers
  0.67 ns (slow) after the clk250 port, and the 125 MHz tree its registers 1.8 ns (slow) after port clk125,
  where the bus master's clock leaves: data launched outside on those clocks races the tree.
- Also seen: set_driving_cell buf_4 on clk250 and d8/e8 added the buf_4's own delay in front of each port,
  0.12 ns into the clock root and 0.02 ns into a data input at slow, which placed D0..D7/E0..E7 at the port
  together with CLK250 instead of 0.10 to 0.20 ns after it. The AFE's outputs and clock now get their
  measured edges as input transitions and no driving cell (the AFE hold miss was then -0.15 / -0.05 ns on
  the same layout).
- Cause: budgets counted from the block's own clock arrival; a kit driving cell standing for non-kit drivers.
- Fix (flow/giquart_logic.sdc; "The logic through the stock OpenROAD flow", "Port budgets"): d8/e8 against clk250 at its port, -min 0.10 /
  -max 0.20 ns, the AFE's clock-to-Q from CLK250 to D0..D7/E0..E7 at the logic's ports (bench/flow/
  afe_clk_q.sp: fast 100.5 to 113.7 ps, slow 168.0 to 199.3 ps; runs build/h3/afe_fast, build/h3/afe_slow);
  the register bus, reg_rdata/irq and the rotators' controls against clk125_out on port clk125; the flow's
  post-tree and global-routing repair fixes hold with buffers against these budgets (no budget widened). The
  bench times slow on the kit's maximum and fast on its minimum RC extraction. Result: "The logic through the stock OpenROAD flow", "Last run".
