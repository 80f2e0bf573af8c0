# tspc-clock-load: first-cut tspc_dff loaded its clock with 7.7 fF (target about 5 fF)

- Seen: tb_tspc_dff section 6 (charge the clock source delivers over one edge, divided by VDD) gave
  clk_cin_ff = 7.7 at tt with the first sizes (clocked devices MP2 1.0, MP3 0.7, MN3 1.0, MN4 0.8 um:
  3.5 um of gate). A clk_buf drives eight flops, so that is 62 fF of flop gate instead of about 40 fF.
- Cause: about 2.2 fF per um of clocked gate width once overlap and the Miller charge of the internal nodes
  that switch with the clock (Y, QB, n2, n3) are counted, not the 1.3 fF/um of the bare oxide.
- Fix: narrowed every clocked device (MP2 0.8, MP3 0.5, MN3 0.7, MN4 0.5 um: 2.5 um of gate) and widened the
  unclocked MP1 (1.0 -> 1.2 um) to keep the PMOS stack that sets the setup time. Now clk_cin_ff = 5.6 at all
  three corners; clk-to-Q rose from 81/116 to 93/121 ps (tt) and the setup stayed at 80 ps.
- Left: 5.6 fF is "about 5 fF", not under it. Going lower costs clock-to-Q through MN3/MN4 (the Q-fall
  path is already the slower one).
