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
  (+0.21 ns). The falling-edge flops' own path is the RTL's (not fixed here): it needs its inputs from
  registers nearer the flops (the rotators' codes, with the offset, registered on the A edge), or the B-edge
  values decoded a word ahead.
