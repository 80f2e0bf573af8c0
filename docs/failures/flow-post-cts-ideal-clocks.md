# flow-post-cts-ideal-clocks: the post-tree repair timed an ideal tree once the SDC stopped propagating it

- Seen: with the port budgets counted from the clocks at the ports (failure note flow-port-budgets), the flow's
  post-tree repair (flow/post_cts.tcl, in its two-corner session) found 1,167 endpoints with hold misses, the
  worst -2.09 ns at u_regs.lock_windows[1], and a setup miss of -2.60 ns on the clk250-to-clk125 count path
  into u_votes.late[3]; it added hold buffers up to 27 % of the cell area and stopped at -1.60 ns
  ("Unable to repair all hold checks"). Timed one corner a session on the layout before the repair, the same
  bus input missed by -0.94 ns (slow) and -0.33 ns (fast). Those runs were stopped (their run folders are
  gone; the repair logs were read before).
- Cause: the post-tree script sources the SDC again, which creates the clocks afresh, and an SDC's clocks are
  ideal. The project's earlier SDC called the sign-off helpers' at_mean_arrival, which propagates every clock
  once the tree is built; the new SDC no longer does, and nothing in the script propagated them, so the repair
  saw no tree: no clk125 latency on the crossings' capture (setup) and a clk125 tree of zero against a
  forwarded clock with its latency (hold).
- Also seen, in the same two-corner session with the clocks propagated: hold from reg_wdata[17] against the
  forwarded clock clk125_out was -2.70 ns at slow and -2.09 ns at fast, against -0.94 / -0.33 ns with one
  corner loaded: OpenSTA mixes a generated clock's latency across the corners of one session.
- Fix: flow/post_cts.tcl propagates the clocks (set_propagated_clock [all_clocks]) after reading the SDC.
  The SDC times the bus and the rotators' controls against clk125_out with one corner loaded, and, with
  several, against clk125 with -reference_pin u_div.u_ckbuf/X, the pin that drives port clk125 (the same
  single-corner figures to within 3 ps on the earlier layout). The repair then found 126 hold endpoints
  (worst -1.00 ns at the flow's own parasitics) and closed them with 57 buffers (+1.3 % area), hold +0.063 ns.
