# flow-clamp-loop-compare: a new clamp or output load puts the logic past the slow corner's setup

- Seen: the OFFSET clamp moved from -24..+13 to -23..+12 (rtl/giquart_logic.sv, rtl/reg_block.sv, the
  logic's rule on the retime bench's boundaries with the matched sampler) and the rotator controls' output
  load raised from 10 to 30 fF (flow/giquart_logic.sdc: their 21.2 fF of wire and the rotator's gate input),
  each through the bench `flow` (`signoff sim signoff/giquart.toml flow --corner tt`, three threads, work
  trees of 2026-12-22 on this machine beside other runs). Slow setup slack, every other row met:

  | run (work tree, folder) | what changed against 1d2c120 | setup slack at slow |
  |---|---|---|
  | clamp, build/co/flow | clamp and load | -0.1109 ns |
  | fv1, build/co/flow | clamp and load, SETUP_SLACK_MARGIN 0.25 (0.10) | -0.1955 ns |
  | fv2, build/co/flow | clamp alone | -0.1907 ns |
  | fv4, build/co/flow | clamp and load, PLACE_DENSITY 0.45 (0.50) | -0.2084 ns |
  | fv5, build/co/flow | load alone | -0.0244 ns |
  | clamp, build/co/flow2 | clamp and load, and loop_track's compares as registers (below) | -0.2162 ns |

  (+0.0631 ns on 1d2c120's RTL and SDC in the clean-clone CI run of 8ef0b1b.)
- Cause: in the four runs with the clamp and the logic as it was, the worst path is the loop's, u_track.phi_t[5]
  to rot_ctrl's controls (u_rot.w_ax, so_ax, se_ax), and in the run with the load alone the register bus read
  (reg_addr[5] to u_regs.rdata[4], -0.02 ns). On the loop's path the frequency step's test of PHI + F against -1024 (phi_t <= -1024, which needs bits 9:0
  all 0: an or2, an or3 and an o21a, 2.2 ns at slow) stands in front of the step's verdict, then the code
  and its decode. Any change elsewhere re-places the logic, and these paths, with some 0.06 ns to spare,
  move by up to 0.3 ns: neither the clamp (its compares are on the bus's write path) nor the load is on the
  loop's path.
- Tried: the two compares as registers of loop_track (ph_up, ph_dn), each made from the three next values of
  PHI + F beside it (no phase step, a step up, a step down), the word's decision choosing last, as PHI + F
  itself is. Two flops more; the module's outputs equal those before, cycle by cycle, over two Icarus runs
  of 2,000,000 clk125 cycles of random decisions, enables, TRACK and resets (569,954 and 5,525 frequency
  steps up, 5,141 and 501,092 down: 0 mismatches; a hand check, its testbench not kept); the logic bench
  the same (0 failed checks, the 5 listed misses). With the clamp and the load (build/co/flow2) the loop's
  path left the top, and the worst became vote_pipe's crossing from clk250 to clk125 (u_votes.new_ep_b[5]
  to u_votes.early[3], -0.22 ns; +0.32 ns on 1d2c120's layout): the next path in line, re-placed.
- Left: none of these is in the logic. The clamp stays -24..+13 and the controls' load 10 fF (signoff/pending:
  offset_clamp, flow_output_load): on the routed logic at slow the loop's and the votes' paths sit within
  about 0.3 ns of the period, and the placement moves them by that much on any change of the RTL or the SDC,
  so a change of the logic needs its timing margin made first (a register on the votes' crossing or on the
  step's verdict, which moves the loop's latency, or another clock-tree or repair setting), each tried by a
  flow run of 25 minutes.
