# The logic through the stock OpenROAD flow

giquart_logic (rtl/, SystemVerilog) through the kit's stock OpenROAD flow (ORFS, `$FLOW_HOME`) on sky130hd:
Yosys synthesis (read_slang), floorplan, placement, clock tree, global and detailed routing, fill and the
flow's final report with its own extraction (OpenRCX). `make flow` runs it in build/flow and prints the
figures; the bench `flow` (bench/flow/flow.tcl) runs the same under `$SIGNOFF_DIR/flow`.

## Files

| file | what |
|---|---|
| flow/config.mk | the ORFS configuration (corners, synthesis, cells left out, floorplan, repair), each choice with its reason |
| flow/giquart_logic.sdc | clocks, derates, port budgets and exceptions, each with its reason |
| flow/pre_floorplan.tcl | keeps clk_div2's clock buffer (the generated clock's pin) through the flow's buffer removal |
| flow/post_cts.tcl | after the tree: reads the SDC again with the tree built (the forwarded clock on port clk125, which the bus is timed against), repairs timing at both corners (hold with buffers), legalises |
| flow/final_report.tcl | in the final session: worst setup and hold slack of each corner (in that two-corner session), cells by kind, sizes |
| flow/pre_final_report.tcl | the final session's report_metrics on again (SKIP_REPORT_METRICS = 1 everywhere else) |
| flow/pre_detail_route.tcl | the routing step's first detailed_route with -no_pin_access: it reuses the global routing step's pin access |
| bench/flow/plot_layout.py | the routed block's picture from the flow's own final routing view |
| flow/cts_trial.sh | the clock tree builder alone, with trial CTS_ARGS, on a finished run's placement: the rotator controls' slack at slow before repair and clk125's main tree's buffers and relative power (the figures of flow/config.mk's tree) |
| flow/flow.mk | `make flow`, `make docs/plots/logic_layout.png` |
| bench/flow/flow.tcl | the bench: runs the flow, one timing session a corner, the typical-corner power sessions (on a locked, tracking lane's switching, and vectorless), prints the figures |
| bench/logic/activity.py, test_activity.py, tb_activity.sv | the switching of a locked, tracking lane: the RTL's case `activity` (cocotb, the lane model), its inputs replayed into the flow's netlist in Icarus with the kit's cell models, the outputs compared at every clk250 falling edge, the VCD that the power session reads (tests: tests/test_logic_activity.py) |
| bench/flow/reports.py | reads the flow's reports (tests: tests/test_flow_reports.py on tests/cases/flow/) |
| bench/flow/afe_clk_q.sp, afe_clk_q.py | the AFE's clock-to-Q and edges at the logic's ports (its last stage, from CLK250 to D0..D7/E0..E7), one corner a run: the d8/e8 budgets and the clk250 and d8/e8 transitions of the SDC (tests: tests/test_flow_reports.py) |

## Settings and why

- Corners `slow fast`: ss at -40 C and 1.60 V, ff at -40 C and 1.95 V (sky130_fd_sc_hd's Liberty). The
  receiver runs at 1.71 to 1.89 V and -40 to 125 C and the kit has no 125 C view. At ss and 1.60 V the cells
  are slower cold than hot (inv_2 34 against 27 ps, dfxtp_1 611 against 566 ps, -40 against 100 C), and
  ss_100C_1v60 would not bound -40 C at 1.71 V for small gates (inv_2 about 29 ps there), so the slow corner
  is the cold one. At 1.95 V the flops are fastest cold and small gates up to 7 % faster hot; HOLD_SLACK_MARGIN
  (50 ps) covers that gap on short hold paths.
- SDC: clk250 4 ns on its port; clk125 a generated clock (divide by 2) on the output of a kit clock buffer
  after the divider flop (rtl/clk_div2.sv, under GIQUART_KIT_CELLS, which only the flow defines; the tree
  builder stops on a generated clock on the divider's own output); a forwarded clock clk125_out on port
  clk125, created once the tree is built; 0.1 ns setup and 0.05 ns hold uncertainty; 5 % derate early and
  late on cells and nets; outputs loaded with 10 fF. Exceptions: rst_n (set_max_delay 4.0
  -ignore_clock_latency, no hold: asynchronous assertion, release synchronised inside); a multicycle hold
  (-start 1) from the B-edge registers that clk125 reads (they never change on A edges).
- Port budgets: each counts from the clock that launches or captures the data outside the block, where that
  clock meets the block, never from the logic's own clock arrival (which would credit the logic's clock tree
  to the outside and hide hold misses); the flow repairs hold against them with buffers. See "Port budgets"
  below.
- Synthesis: slang front end, SYNTH_ARGS = -noabc, no full-adder map (the kit's fa cells are slow at the slow
  corner), ABC's target given in ps, four-high stacks and the slow wide AND-OR cells left out.
- RTL for the flow (rtl/clk_div2.sv, rtl/vote_pipe.sv, rtl/giquart_logic.sv): under GIQUART_KIT_CELLS the
  divider is a kit flop (dfrtp_4) with a clock buffer (clkbuf_4, clk125) and a buffer of its own for phase
  (buf_16, the clk250 domain's enables), both kept (dont_touch); RTL simulation reads the plain flop. phase
  comes from the flop, not from clk125. vote_pipe sums the word's counts in the half period after the B edge
  and registers them on the A edge (same values, same edge, latency_words = 1). After these changes
  `make rtl-check` gave 0 warnings (4,077 generic cells, 584 flops) and `signoff sim signoff/giquart.toml
  logic logic_reset --out build/logic/flowcheck -j 1` 0 failed checks of the logic bench and 0 unknown
  outputs (the buffers of the flow's variant came after that run and change nothing RTL simulation reads).
- Floorplan and placement: CORE_UTILIZATION 35, PLACE_DENSITY 0.50 (flow/config.mk). Repair: SETUP_SLACK_MARGIN 0.10 ns (0.03 before the second-order loop: below),
  HOLD_SLACK_MARGIN 0.05 ns, TNS_END_PERCENT 100, the post-tree repair in flow/post_cts.tcl
  (SKIP_CTS_REPAIR_TIMING = 1). The flow's threads: one for each core the process may use (`nproc`, which follows the
  affinity: 2 on a 2-core machine), or NUM_CORES where it is set and no larger (bench/flow/flow.tcl; 6 fixed
  and 3 before: the same figures to the last digit on 6, build/co/flow6).
- Left out, as no figure reads them: the stock report_metrics of every step before the final one
  (SKIP_REPORT_METRICS, turned on again in the final session by flow/pre_final_report.tcl), the final
  session's static IR drop analysis (PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty) and its pictures (unless
  GIQUART_FLOW_IMAGES = 1, which `make flow` sets for docs/plots/logic_layout.png); the routing step's first
  detailed_route reuses the pin access of the global routing step (-no_pin_access, flow/pre_detail_route.tcl).
- Power (bench only): openroad on 6_final.odb with tt_025C_1v80, 6_final.spef and 6_final.sdc, the
  switching of every pin read from the VCD of a locked, tracking lane (below, "Power"); beside it the
  vectorless figure of the runs before (d8/e8 0.5 transitions a clk250 cycle, the register bus and rst_n
  idle, inner nets by OpenSTA's propagation).
- Clock tree (CTS_ARGS): clock net repair, no dummy loads, clkbuf_16 for root and trunk, no sink clustering
  (below, "Power"; failure note flow-cts-small-buffers).

## Port budgets

| ports | against | -min / -max (ns) | driver, load | source |
|---|---|---|---|---|
| d8, e8 | clk250 at its port | 0.10 / 0.20 | input transition 0.039 / 0.091 ns | the AFE's clock-to-Q from CLK250 at the logic's port to D0..D7/E0..E7 at its inputs: 100.5 to 113.7 ps at fast (ff, 1.89 V, -40 C), 168.0 to 199.3 ps at slow (ss, 1.71 V, 125 C), rounded outwards; edges 38.9 to 67.6 ps (fast) and 72.5 to 91.1 ps (slow), 20-80 %. Schematic of the AFE's last stage (divider, clock buffers, the sixteen output TSPC flops, their wire loads, the logic's input on each output and on CLK250), bench/flow/afe_clk_q.sp, runs build/h3/afe_fast and build/h3/afe_slow |
| clk250 | (the clock) | | input transition 0.022 / 0.036 ns | CLK250's rise at the logic's port, same runs: 22.5 ps (fast), 35.6 ps (slow); no driving cell, whose own delay in front of the port (0.12 ns for a buf_4 into the clock root at slow, 0.02 ns into a data input) would move CLK250 and D apart from what the AFE gives |
| reg_addr, reg_wdata, reg_we, reg_re | clk125_out (port clk125) | 0.0 / 2.0 | buf_4 | the bus master registers on the forwarded clock beside the block: its clock-to-q at slow (about 0.6 ns for a kit flop), output buffer and up to 0.6 ns of wire; no hold credit for its clock-to-q (the project's budget, stated in the datasheet) |
| reg_rdata, irq | clk125_out | 0.0 / 4.0 | 10 fF | half the period for the wire and the master's setup; its hold time taken as 0 (the project's budget) |
| data_word, data_valid, data_flag, data_locked | clk125_out | 0.0 / 4.0 | 10 fF | the data output to the user's logic, which takes it on the forwarded clock as the bus master does: flops on clk125's rising edge (rtl/data_gather.sv), half the period for the wire and the reader's setup, its hold time taken as 0 (the bus outputs' budget) |
| rot_se, rot_so, rot_w | clk125_out, rising edge for what the A edge launches, falling edge for what the B edge launches | 0.0 / 4.0 | 10 fF | half the period after the clk125 edge (at the port) that moves them, for the wire and the rotators' settling; no hold requirement at a static control (the project's budget). The bits that an octant boundary moves (SE, SO, W0, W7) are the XOR of a rising-edge and a falling-edge flop in rtl/rot_ctrl.sv, so they change on the A or the B edge; a false path each way keeps each launch edge to its own edge's budget |
| rst_n | clk250 | 0.0, set_max_delay 4.0 -ignore_clock_latency, no hold | buf_4 | asynchronous assertion; release synchronised inside |

Before the tree (synthesis, placement) clocks are ideal and the bus and rotator ports are timed against
clk125: clk125_out exists only once the tree is built. In a session with both corners loaded (the flow's
post-tree and global-routing repair, its final report) OpenSTA mixes a generated clock's latency across the
corners, and timed against clk125_out the bus's hold missed by -2.70 ns (slow) and -2.09 ns (fast) where one
corner a session gave -0.94 / -0.33 ns (build/h3/run0's layout, before this SDC's repair); so there the SDC
counts the same edge from clk125's arrival at u_div.u_ckbuf/X (-reference_pin), the pin that drives port
clk125, which gave the single-corner figures to within 3 ps, and leaves the rotator controls' falling-edge
budget to the single-corner sessions (clk125's own falling edge captures paths inside the block there). The
rows come from the single-corner sessions, where the ports are timed against clk125_out itself
(failure note flow-post-cts-ideal-clocks).

## Timing one corner at a time

In the flow's final session both corners are loaded at once, and OpenSTA then mixes a generated clock's
latency across them: clk125's latency up to its divider from one corner against clk250's from the other
(a known trap between a stock flow and a corner-by-corner sign-off). The clk250-to-clk125 count paths into
vote_pipe miss by more than a nanosecond there, and by none at either corner alone. So bench/flow/flow.tcl
times the flow's final result once a corner, as a sign-off reads it: an openroad session with that
corner's Liberty alone, the flow's 6_final.odb extracted afresh with OpenRCX and the kit's rules for that
corner (the maximum RC, rules.openrcx.sky130A.max.calibre in $PDK_ROOT/sky130A/libs.tech/openlane, at slow;
the minimum, ...min.calibre, at fast; the platform has only its one typical rcx_patterns.rules, which the
flow's own final session uses), the project's SDC read with the tree built, clocks propagated. Those
sessions give the rows' figures (setup_slack_ns, hold_slack_ns and per corner); the flow's two-corner
session's figures are printed beside them as session_*, and must agree with the flow's
own metrics (6_report.json), or the bench fails. The worst paths of each corner are in
reports/.../6_giquart_sta_CORNER_paths.rpt of the run.

## Power

The figure (power_mw) is the routed block's power at tt_025C_1v80 on the switching of a locked, tracking
lane, every pin's switching read from a simulation, as bench/flow/flow.tcl makes it in every flow run (about
20 s beside the flow's minutes):

1. The activity (bench/logic/activity.py, case `activity` in bench/logic/test_activity.py): the RTL in Icarus
   under cocotb around the lane model (model.lane.LaneModel with tests/cases/model_params_tt.json, PRBS7,
   noise on, seed 41) at +1000 ppm, as the bring-up firmware leaves the lane: LOOP_CFG.HOLDOFF written after
   reset, lock awaited by STATUS polls every 8 words (128 words), IRQ_STATUS cleared, counts cleared, 512
   words more (the tracking mode engaged), then the window: 1,024 words (8.192 us) with the register bus
   idle. Since 2026-12-21 the counts' clear is followed by the mission mode, CTRL = LOOP_EN | STATS_OFF |
   CHK_OFF (the loop counts and the PRBS7 checker stopped, their clocks gated; rtl/README.md), before the 512
   words. The case checks that the lane stays locked, the mode engaged in every word of the window, the
   window's data clean (since 2026-12-22 the data output's words, which flow on in the mission mode: every
   word of the window valid, unflagged and locked, its 16,384 bits one run of PRBS7 generated in Python,
   bench/logic/dataport.py, and every bit after the first 7 against b[n] = b[n-7] xor b[n-6]; before, the
   1:2 stage's word: 0 of 16,377 broken in every run of 2026-12-21), the counts held while off, and records
   every input and output (the data output's among them) at every clk250 falling edge from reset on.
2. The routed netlist (6_final.v: flattened and renamed, with the clock tree, the clock gates, the repair's
   buffers and the hold cells) in Icarus with the kit's standard-cell Verilog models
   ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog, functional, a 0.1 ns clock-to-output delay on the
   flops and latches so that each clock tree settles before the flops it clocks change;
   bench/logic/tb_activity.sv), driven with the same inputs at the same times. Its outputs must equal the
   RTL's at every clk250 falling edge from reset to the window's end (activity_mismatches = 0 of
   activity_samples = 3,355), so the gates' switching is the RTL's, cycle for cycle. Every net of the netlist
   and every cell pin is dumped over the window (the VCD's scope tb_activity/dut: the netlist's own names,
   so nothing is mapped by hand): on build/co/cg4 all 5,491 net bits of 6_final.v (its wires and ports).
3. The power session: the final layout, the flow's parasitics (6_final.spef), the final SDC, clocks
   propagated, `read_vcd -scope tb_activity/dut`; report_activity_annotation counts the pins annotated from
   the VCD (vcd_pins) and those left (unannotated_pins), which take OpenSTA's defaults: on every run so far
   every pin of every cell of the netlist came from the VCD, and the pins left were the antenna diodes'
   (ANTENNA_*/DIODE: layout cells that the Verilog netlist does not hold). report_power's groups are printed
   (power_clock_mw, power_sequential_mw, power_combinational_mw) and the instances' power goes to
   power_tt_instances.rpt in the run folder.

The vectorless figure of the runs before (d8/e8 at 0.5 transitions a clk250 cycle, every other input at
OpenSTA's default, inner nets by its propagation) is printed beside it as power_vectorless_mw: it assumes a
toggle rate that the logic's nets do not have (26.98 mW against 11.56 mW on the same layout) and is kept only
for comparison with those runs.

| layout | power_mw (clock / sequential / combinational) | pJ/bit at 2 Gb/s | power_vectorless_mw | pins from the VCD |
|---|---|---|---|---|
| RTL of 8d38598, the stock clock tree (build/co/flow4 of the project's main tree, read again by this bench's power step) | 11.56 (5.19 / 5.00 / 1.38) | 5.78 | 26.98 | 18,571 of 18,572 |
| the same RTL, clkbuf_8 tree without dummy loads (build/co/ctsA; setup missed, failure note flow-cts-small-buffers) | 9.87 (3.49 / 5.00 / 1.38) | 4.93 | 26.57 | 18,605 of 18,608 |
| clock gates, rot_ctrl's output flops reset to 0, the tree without dummy loads or sink clustering (build/co/cg2) | 7.88 (3.20 / 3.29 / 1.39) | 3.94 | 27.54 | 19,030 of 19,031 |
| the same with the vote and word counters' low parts on the free-running clock (build/co/cg4: the last run) | 7.59 (2.91 / 3.31 / 1.37) | 3.79 | 26.77 | 18,743 of 18,744 |

Where the 11.56 mW went (power_tt_instances.rpt of `tclsh bench/flow/flow.tcl --power-of` on the first row's layout, the command of make logic-power, into build/logic/power_flow4; grouped by name): clk125's tree 3.68 mW
(90 clkbuf_16) and its 79 dummy loads 0.77 mW, clk250's tree 0.71 mW (nine clkbuf_16 for 67 sinks), the
flops 4.9 mW, most of it their clock pins (about 5 uW a flop at 125 MHz whether its
value changes or not: 415 of the 819 flops did not change once in the window), the rest 1.5 mW. What was
done, each kept only with every row held:
- the clock tree (flow/config.mk, CTS_ARGS): no dummy loads, clkbuf_16 for root and trunk, no sink
  clustering (clkbuf_8 throughout saved more but took 0.58 ns more of the tree at slow, which the rotator
  controls' port budget could not spare: failure note flow-cts-small-buffers);
- clock gates (rtl/clk_gate.sv, the kit's dlclkp_1; rtl/README.md, "Clock gating") on the registers that
  hold while the lane tracks and the bus is idle: 17 gates over 335 flops (the registers written over the
  bus, the counters' high parts and the low parts of those that do not add on nearly every word, the
  sequencer's counters, the checker's mismatch word, the tracking mode's block record). A gate on a low part
  that adds on nearly every word (the votes', the words' and the bits' counters) toggled as often as its
  flops and added a subtree of its own (about 95 uW each at tt on build/co/cg2): those four are free-running
  (7.88 to 7.59 mW). The tree builder balances each gate's subtree against the free-running registers by
  delaying the latter; the registers whose launch or capture the port budgets or the slowest paths could not
  let move stay on the free-running clock (rdata, OFFSET, LOOP_EN, HOLDOFF, CODE's and START_CODE's codes,
  rot_ctrl, the loop's registers), and the 250 MHz domain keeps no gate (a gate there delays the divider and
  with it all of clk125, and the AFE's inputs, timed from the clk250 port, then need more hold delay);
- rot_ctrl's rising-edge flops hold each control XORed with its reset value, so that all of them reset to 0:
  the kit's flop with an asynchronous set (dfstp) took 1.46 ns from clock to output at slow, where the rotator
  controls' port budget had no room once the gates' balancing lengthened the tree.

What is left at 7.59 mW (build/co/cg4): clk125's tree with the gated subtrees' buffers 2.10 mW (clkbuf_16
throughout), clk250's tree 0.64 mW (nine clkbuf_16 for 67 sinks) and phase's buffer 0.15 mW, the flops
3.3 mW (rot_ctrl's 183 0.94 mW, whose changes follow the loop's late step, which no gate's enable can wait
for; the 1:2 stage's 48 and vote_pipe's 44, 250 MHz and the word, 1.07 mW), the gates and the rest 1.5 mW.
Not tried: a gate on rot_ctrl's falling-edge flops (a gate on the inverted clock), the 250 MHz domain's
registers gated to their edges with the AFE's hold budget re-examined, smaller clock buffers where the
port budgets leave room.

### Half the power: the mission mode and the tree (2026-12-21)

The aim was at most 4.5 mW (2.25 pJ/bit) on the same activity with every flow row met. Each change was
measured on the routed logic by `signoff sim signoff/giquart.toml flow --corner tt` (bench/flow/flow.tcl; one
run folder build/co/RUN/spec/flow/tt/flow each, 2026-12-21, this machine; runs pw5 to pw6b on two threads
each, two at a time, the others on three). From pw1 on, the activity case (bench/logic/test_activity.py)
sets the mission mode after the counts' clear, CTRL = LOOP_EN | STATS_OFF | CHK_OFF (rtl/README.md, the
register map: the loop counts and the PRBS7 checker stopped, their clocks gated; both bits reset to 0), and
checks the window's data against PRBS7 in Python in place of the checker (0 relations broken of 16,377 in
every run below; activity_mismatches 0 in every run). Setup and hold per corner, slow / fast (one corner a
session, as the rows):

| run | change | power_mw (clock / sequential / combinational) | pJ/bit | setup_slack_ns | hold_slack_ns | rows |
|---|---|---|---|---|---|---|
| clean-clone CI run of e1d6441 | the RTL and flow of that commit | 8.92 (3.11 / 3.50 / 2.31) | 4.46 | +0.0878 / +2.7285 | +0.0746 / +0.0661 | met |
| build/co/pw1 | the mission mode (loop_stats' and the checker's clocks gated: their low parts had been free-running); rot_ctrl's pending words as the decode of its code registers (40 flops fewer) | 7.87 (2.94 / 2.88 / 2.06) | 3.94 | +0.0957 / +2.7134 | +0.0784 / +0.0148 | met |
| build/co/pw2 | and the 1:2 stage's data word (d, d_count: the checker's alone) gated with the checker; rot_ctrl's 40 falling-edge flops on a gate behind an inverter | 7.33 (2.78 / 2.52 / 2.02) | 3.66 | -4.1928 / +1.5214 | +0.1037 / +0.0319 | setup missed (failure note flow-rot-b-gate-inverter) |
| build/co/pw3 | the falling-edge flops' gate on clk, enabled next to a boundary | 7.46 (3.03 / 2.54 / 1.90) | 3.73 | -0.0042 / +2.7027 | +0.0722 / +0.0557 | setup missed by 4 ps (rot_so[4]) |
| build/co/pw4 | port buffers: outputs on buf_4, inputs unbuffered; sink clusters of 20 | 7.07 (2.73 / 2.54 / 1.81) | 3.54 | -0.6002 / +2.6001 | +0.1428 / +0.0541 | setup missed (the bus read, -0.60; the controls, -0.30: two delay buffers before the registers' tree) |
| build/co/pw5 | every port on buf_4; the tree without insertion delay (clk125's main tree 19 clkbuf_16 where it had 57) | 6.38 (1.93 / 2.53 / 1.91) | 3.19 | -0.5509 / +2.5660 | +0.1840 / +0.0489 | setup missed: the falling-edge flops behind their gate's subtree, 0.73 ns later than the free-running ones (u_rot.w_b[15] to rot_w[15]) |
| build/co/pw5b (a copy of the tree) | as pw5, and the 250 MHz registers gated to their edges (the 1:2 stage's s0 on A edges, its word and vote_pipe's registers on B edges, phase's buffer buf_2), the unused modes' votes held in QR | 5.30 (1.76 / 2.12 / 1.43) | 2.65 | -0.7643 / +2.5741 | -0.6998 / -0.2041 | setup and hold missed: without insertion delay the B edges' gated subtree is not balanced against the divider (vote_pipe's old_lp_b to late_v, -0.76; the 250 MHz reset's release into it) |
| build/co/pw6 | rot_ctrl's falling-edge flops free-running again (the rest as pw5), the unused modes' votes held in QR, sink clusters of 20 | 6.35 (1.97 / 2.69 / 1.69) | 3.18 | -0.3748 / +2.8361 | +0.1075 / +0.0540 | setup missed (the bus read, reg_addr[4] to u_regs.rdata[3]) |
| build/co/pw6b (a copy of the tree) | as pw6 with sink clusters of 30 (flow/config.mk now) | 6.23 (1.85 / 2.69 / 1.69) | 3.12 | +0.0151 / +2.8468 | +0.1017 / +0.0576 | met (0 route violations) |
| build/co/pw7 | the committed tree (as pw6b), on three threads | **6.23 (1.85 / 2.69 / 1.69)**, power_mw 6.2337 | **3.12** | +0.0151 / +2.8468 | +0.1017 / +0.0576 | **met** (0 route violations; every figure equal to pw6b's to the last digit) |

Where the power went, by group of the instance report (power_tt_instances.rpt; flops by module, the rest by
kind), in mW: the clean-clone CI run of e1d6441 against build/co/pw7, the committed RTL and flow:
clk125's main tree 2.28 (57 clkbuf_16) against 1.07 (16); the combinational cells 2.51 against 1.89;
rot_ctrl's flops 0.76 against 0.56; the 1:2 stage's 0.66 against 0.50; the checker's 0.25 and loop_stats'
0.19 against 0.00; clk250's tree 0.67 against 0.65; vote_pipe's flops 0.51 both; reg_block's 0.30 both;
loop_holdoff's 0.17 both, lock_detect's 0.15 both; the gates 0.08 against 0.09 and their subtrees 0.09
against 0.04. Of the 6.23 mW, the 250 MHz side (its tree, the 1:2 stage's and vote_pipe's flops, most of
the combinational cells: vote_pipe's QR votes on every clk250 cycle) is about 2.6 mW, clk125's main tree
1.1 mW.

What held: the mission mode's gates (pw1: -0.44 mW in loop_stats and the checker, their combinational cells
with them); rot_ctrl's pending words as a decode (pw1: -0.20 mW; the half period after the A edge met, +0.22
ns at slow on u_rot.rot_codes[13] to u_rot.w_b[16], +0.02 ns on build/co/pw7's u_rot.rot_codes[12] to
u_rot.w_b[23], its worst path); the data word's gate (pw2: -0.17 mW); buf_4 port buffers on every port; the
tree without insertion delay and with sink clusters (clk125's main tree -1.2 mW); the unused modes' votes held
in QR (rtl/giquart_logic.sv: word_d's bits 14..0 reach mode_votes as 0 in QR). What did not: rot_ctrl's
falling-edge flops gated (0.16 mW less, but the controls late: pw2, pw3, pw5), and without insertion delay no
gate may stand before a register that a port budget or the 250 MHz half period needs early (pw5b). The aim of
4.5 mW was not reached: failure note logic-power-half.

## The data output (2026-12-22)

giquart_logic's data output (rtl/data_gather.sv: data_word[15:0], data_valid, data_flag, data_locked, flops on
clk125 timed like the bus outputs, -max 4.0 / -min 0.0 against clk125_out; "Port budgets"), each run
`signoff sim signoff/giquart.toml flow --out build/co/RUN -j 3` (2026-12-22, this machine beside other work,
three threads; run folder build/co/RUN/spec/flow/tt/flow). The power is now taken with the data flowing: the
activity case's mission mode (CTRL.CHK_OFF) stops the checker, not the data output, and the case checks the
port's 1,024 words of the window (every one valid, unflagged, locked, and 16,384 bits one run of PRBS7 in
Python, bench/logic/dataport.py). Failure note flow-data-output has the two runs that missed setup:

| run | change | setup slow / fast (ns) | hold slow / fast (ns) | route violations | power_mw at tt (clock / sequential / combinational) | cells |
|---|---|---|---|---|---|---|
| clean-clone CI run of 8ef0b1b | the RTL before (no data output; the data word d behind CHK_OFF's gate) | +0.0631 / +2.8680 | +0.1912 / +0.0569 | 0 | 7.2222 (1.8925 / 2.8647 / 2.4649) | 6,855 |
| build/co/flow1 | data_gather on d, d's gate removed | -0.4576 / +2.8427 | +0.1171 / +0.0419 | 0 | 7.9685 (2.0286 / 3.1901 / 2.7499) | 6,938 |
| build/co/flow2 | data_gather packs the 1:2 stage's word (d gated again); the checker's count as a balanced tree | -0.5773 / +2.8541 | +0.1389 / +0.0230 | 0 | 7.6919 (2.0256 / 3.0382 / 2.6281) | 7,006 |
| build/co/flow3 | and reg_block's clock gate enables through hold delays of their own (rtl/hold_delay.sv) | **+0.0629 / +2.8820** | **+0.0906 / +0.0556** | **0** | **7.8066** (1.9875 / 3.0472 / 2.7719); 3.90 pJ/bit at 2 Gb/s | 7,078 |

build/co/flow3 (25.8 flow minutes; activity_mismatches 0 of 3,367 samples): the worst path at slow is the
loop's, u_rot.mode_now[0] to u_rot.se_ax[7] (+0.0629 ns); the bus read +0.25 ns, the data output's ports
+0.50 ns (data_word[15]) to +1.09 ns, data_gather's own flops +2.21 ns. Against the run before the data
output, by group of the instance report (power_tt_instances.rpt), build/co/flow2 (the same RTL but the hold
delays) gave: data_gather's 28 flops 0.181 mW, the clock trees' buffers +0.135 mW (1.906 against 1.771),
the other cells (the port buffers, data_gather's shift muxes, the rest) +0.171 mW; every other module within
0.013 mW of before. So the data flowing costs about 0.5 to 0.6 mW of the 7.8: the port's own flops, their
clock and the 19 outputs.

## The second-order loop (2026-12-21)

The tracking mode as the second-order loop (rtl/loop_track.sv; loop_step takes the mode; vote_pipe without
FR's carried lead), each run `signoff sim signoff/giquart.toml flow --corner tt --out build/co/RUN -j 1`
(2026-12-21, this machine; three threads, f4 two; run folder build/co/RUN/spec/flow/tt/flow). **The bench
fails on this RTL before its timing sessions**: its activity case (bench/logic/test_activity.py) reads
`u_hold.engaged`, the instance of the hold-off that the loop replaced, and cocotb stops the case at its first
sample ("giquart_logic contains no child object named u_hold"), so the flow's three rows are "not measured"
in every run below. The figures come from the bench's own steps on each run's routed layout
(bench/flow/flow.tcl with the flow's make step left out, the flow's results copied to build/co/RUNm/flow)
in a copy of the tree whose activity case reads `u_track.engaged` (the loop's ENGAGED, the same check), the
only difference: the same timing sessions (one corner a session, slow on the kit's maximum RC extraction and
fast on its minimum, 5 % derate), the same activity (activity_mismatches 0 of 3,367 samples in every run,
the tracking mode engaged in every word of the window) and the same power sessions. Routed layout:

| run | RTL or flow | route_violations | setup_slack_ns slow / fast | hold_slack_ns slow / fast | cells | power_mw (clock / sequential / combinational) |
|---|---|---|---|---|---|---|
| build/co/pw7 (before the loop) | the hold-off and its rate gate | 0 | +0.0151 / +2.8468 | +0.1017 / +0.0576 | | 6.23 (1.85 / 2.69 / 1.69) |
| build/co/f0 | the second-order loop as first written (commit 225b714) | 0 | **-1.9873** / +2.8583 | +0.2312 / +0.0171 | 6,685 | 7.05 (1.82 / 2.74 / 2.49) |
| build/co/f1 | loop_track: rel_on and PHI + F as registers | 0 | **-0.6988** / +2.8817 | +0.1200 / +0.0260 | 6,980 | 7.25 (1.85 / 2.74 / 2.67) |
| build/co/f2 | loop_track: the +-1024 on bits 11:10, F +- KI as registers, the verdict one gate after the decision | 0 | **-0.4035** / +2.8821 | +0.0816 / +0.0321 | 6,841 | 7.26 (1.89 / 2.88 / 2.50) |
| build/co/f3 | lock_detect: the window's end as wcount + 1 == window | 0 | **-0.0554** / +2.8612 | +0.1140 / +0.0569 | 6,862 | 7.26 (1.92 / 2.87 / 2.48) |
| build/co/f4 | flow/config.mk: SETUP_SLACK_MARGIN 0.10 (0.03 before); two threads | 0 | **+0.0631** / +2.8680 | +0.1912 / +0.0569 | 6,855 | **7.22 (1.89 / 2.86 / 2.46)** |

Worst paths at slow (reports/.../6_giquart_sta_slow_paths.rpt of each run, and a session of the bench's own
setup on the run's 6_final.odb and 6_final_rc_max.spef for the paths from given registers):
- f0: setup, u_track.rel_left[2] to u_rot.rot_codes[21] -1.99 ns (rel_left != 0 as five or3_1, then the
  phase path's enables and the verdict into rot_ctrl's late step), 115 endpoints missed; the loop's path
  from the votes through loop_step and loop_track (u_votes.early[4] to u_rot.so_ax[14]) -0.62 ns, from
  u_votes.late -0.67 ns; from the sequencer's state -0.42 ns, from LOOP_CFG.HOLDOFF -0.19 ns; rot_ctrl's half
  period (u_rot.rot_codes[12] to u_rot.w_b[16]) +0.26 ns. Hold, the 125 MHz reset's release into rot_ctrl
  +0.23 ns at slow; at fast +0.0171 ns.
- f1: u_track.phi_t[1] to u_track.phi_t[11] -0.70 ns (PHI + F's update, a maj3 carry chain behind the
  +-1024's choice); vote_pipe's B-edge-to-A-edge counts (u_votes.old_lp_b[2] to u_votes.late[2]) -0.28 ns;
  the loop's path from the votes (u_votes.early[0] to u_rot.rot_codes[4]) -0.16 ns.
- f2: the lock detector (u_regs.lock_window[1], behind LOCK_CFG's clock gate and 1.4 ns later than the
  free-running registers, to u_lock.locked through window - 1's borrow chain) -0.40 ns; the register bus read
  (reg_addr[7] to u_regs.rdata[4]) -0.05 ns; the loop's path from the votes (u_votes.early[3] to
  u_rot.se_ax[5]) -0.04 ns; loop_track's own registers +0.20 ns.
- f3: one endpoint missed, the register bus read, reg_addr[2] to u_regs.rdata[12], -0.0554 ns (1.25 ns of
  hold delay on the address input, against the bus's hold budget, then the decode and the read mux);
  loop_track's paths from its registers +0.43 ns (u_track.phi_t[7] to u_rot.so_ax[13]); the loop's path
  through loop_step from the votes +0.36 ns (u_votes.early[2] to u_code.goal[4]) and +0.40 ns (u_votes.late[2]
  to u_rot.rot_codes[22]); from the sequencer's state +0.06 ns (u_seq.state[1] to u_code.up_q), from
  LOOP_CFG.HOLDOFF +1.55 ns; vote_pipe's B-edge-to-A-edge counts +0.42 ns; rot_ctrl's half period
  (u_rot.rot_codes[12] to u_rot.w_b[23]) +0.11 ns. Hold at slow, the 250 MHz reset's release into the 1:2
  stage +0.11 ns; at fast the 125 MHz reset's release into the checker +0.06 ns.
- f4 (every row met): setup at slow, the mode in effect into vote_pipe's counts (u_rot.mode_now[0] to
  u_votes.late[1]) +0.06 ns, OFFSET into rot_ctrl (u_regs.offset[4] to u_rot.w_ax[28]) +0.16 ns, the register
  bus read (reg_addr[4] to u_regs.rdata[16]) +0.17 ns, the 1:2 stage's stage to the B edge +0.22 ns;
  loop_track's paths from its registers +0.33 ns (u_track.phi_t[0] to u_rot.w_ax[28]); the loop's path
  through loop_step from the votes +0.32 ns (u_votes.early[3] to u_rot.w_ax[28]) and +0.39 ns (from
  u_votes.late[3]); from the sequencer's state +0.23 ns, from LOOP_CFG.HOLDOFF +1.38 ns; rot_ctrl's half
  period (u_rot.rot_codes[16] to u_rot.se_b[8]) +0.21 ns. Hold at slow, the 125 MHz reset's release into
  loop_track (u_rst125.rst_n to u_track.rel_on, its bit named rel_base in the netlist) +0.19 ns; at fast
  the bus into OFFSET (reg_addr[7] to u_regs.offset[3]) +0.0569 ns. 6,855 cells (14,133 fill, 1,930 tap,
  1 antenna diode), core 148,016 um^2, die 151,107 um^2, 41.6 % utilisation; session_setup_slack_ns -1.3917
  (the two-corner session, corners mixed), session_hold_slack_ns +0.0579; power_vectorless_mw 54.20;
  23,931 pins from the VCD, 1 left (an antenna diode).

Power by group of the instance report (power_tt_instances.rpt; flops by module, the rest by kind), in mW,
f0 (the loop as first written) against f4 (the committed RTL and flow): the synthesised gates 1.17 against
1.28; the repair's buffers (place, rebuffer, clone) 0.96 (822) against 0.81 (673); clk125's tree 1.06
against 1.13; clk250's 0.64 both; rot_ctrl's flops 0.77 both; the 1:2 stage's 0.49 both; vote_pipe's 0.47
against 0.48; loop_track's 0.24 (40 flops) against 0.36 (61: rel_on, f_plus and f_minus added); reg_block's
0.32 both; the divider and phase's buffer 0.23 against 0.24; the lock detector's 0.16 both. Against build/co/pw7 (6.23 mW) the new loop with its timing registers costs 0.99 mW (7.22 mW on f4)
at tt on the same activity, nearly all of it combinational (1.69 to 2.48 mW; the repair's buffers alone
are 0.81 mW of f4's, a group not broken out for pw7, so how much of the rise they are was not measured);
loop_track's 61 flops take 0.36 mW where the hold-off's took 0.17. The aim of 4.5 mW (failure note logic-power-half) is further away;
no power change was tried on the new loop (below, and the failure note).

## In the clean-clone CI runs

`flow/` runs the logic through the kit's stock OpenROAD flow on sky130hd (`flow/config.mk`, the SDC
`flow/giquart_logic.sdc` with the 250 MHz input clock, the divided 125 MHz clock, a 5 % derate and the
ports' budgets, and two short Tcl hooks): corners slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V).
Each port's budget counts from the clock that launches or captures it outside the block, where that clock
meets the block: the AFE's d8/e8 from CLK250 at the clk250 port (0.10 to 0.20 ns, the AFE's own
clock-to-Q from bench/flow/afe_clk_q.sp, schematic, runs build/h3/afe_fast and afe_slow, with its edges as
input transitions), the register bus and the rotator controls from the forwarded clock at port clk125 (the
controls from its rising edge, and from its falling edge for what an octant boundary's second edge moves).
Bench `flow` (bench/flow/flow.tcl) runs the flow, times the routed result one corner a session on its own
extraction with the kit's rules (maximum RC at slow, minimum at fast), and reads the route violations,
slacks, cells, area and a typical-corner power estimate from the reports (the sections above; each attempt
in [failure note flow-timing](failures/flow-timing.md)). In the clean-clone CI run of bf05f69 (3 threads, 14.6 flow minutes), and with every figure the same in that
of d3cb5f4 (2026-12-22, 3 threads, 22.6 flow minutes beside the other benches; die 151,107 um2): 0
route violations, setup +0.0631 / +2.8680 ns and hold +0.1912 / +0.0569 ns (slow / fast), 6,855 cells, core
148,016 um2 (41.6 % used after the flow), 7.22 mW at tt (clock 1.89, sequential 2.86, combinational 2.46) on a
locked, tracking lane's activity in the mission mode (CTRL.STATS_OFF and CHK_OFF set: the loop counts and the
PRBS7 checker stopped; the RTL case bench/logic/test_activity.py replayed into the routed netlist in Icarus;
54.20 mW on OpenSTA's own vectorless activity): 6.23 mW with the earlier tracking mode, 8.92 before that
("Half the power" and "The second-order loop", above). The slow corner's setup slack is thin. Earlier flow
runs and their timing repairs: the sections above and [the CI history](ci-history.md). The routed block's
picture, `docs/plots/logic_layout.png`, is of a `make flow` run of 2026-12-19 on the former design (the logic
before the data-rate modes), not of the logic that these figures are of.

## Last run

`NUM_CORES=4 signoff sim signoff/giquart.toml flow --corner tt --out build/co/flowB -j 1` (2026-12-20, this
machine, beside a second flow run; run folder build/co/flowB/spec/flow/tt/flow of a copy of the tree) on the
RTL with the data-rate modes, reg_block's clock gates one a register, vote_pipe's old_prev and rot_ctrl's
late step chosen last (failure note flow-reg-read-shared-decode), and the floorplan at 35 % utilisation and
a placement density of 0.50 (failure note flow-placement-time): bench/flow/flow.tcl on 4 threads, 10.6 flow
minutes (global placement 17 s, global routing 88 s, detailed routing 447 s). Routed layout, slow timed on
the kit's maximum RC extraction and fast on its minimum, one corner a session, 5 % derate:

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_ns (slow / fast, one corner a session) | +0.0878 (+0.0878 / +2.7285) |
| hold_slack_ns (slow / fast, one corner a session) | +0.0661 (+0.0746 / +0.0661) |
| session_setup_slack_ns (the flow's two-corner session) | -1.0179 (slow; fast +2.7412): the corners' latencies mixed (above) |
| session_hold_slack_ns | +0.0631 |
| cells (logic; fill, tap, decap, antenna apart) | 6,676 (14,068 fill, 1,930 tap, 0 decap, 3 antenna diodes) |
| core_area_um2 / die_area_um2 | 147,490 / 150,020 |
| utilisation_pct (logic cells over the core) | 41.7 |
| power_mw (tt_025C_1v80, a locked, tracking lane in QR: "Power") | 8.92 (clock 3.11, sequential 3.50, combinational 2.31); 4.46 pJ/bit at 2 Gb/s |
| power_vectorless_mw (d8/e8 at 0.5, OpenSTA's propagation) | 32.98 |
| activity_mismatches (the routed netlist against the RTL, 3,355 samples) | 0 |

The run before it, build/co/flowrb2 (the floorplan at 40 % and 0.55; 6 threads, 12.5 flow minutes, 188 s of
them in global placement): setup +0.0264 ns at slow (+2.7228 fast), hold +0.0592 ns, 6,671 cells, 128,175 /
131,359 um^2, 8.81 mW. Its worst paths at slow (reports/.../6_giquart_sta_slow_paths.rpt, and a session of
the bench's own setup on the run's 6_final.odb and 6_final_rc_max.spef for the groups below the report's
first three): setup, the rotator controls' port budget (u_rot.w_ax[31] to port rot_w[31]) +0.03 ns; FR's
carried lead from the A edge to the A edge (u_votes.early[3] to u_votes.early[2]) +0.05 ns; the older
transfer's stage to the B edge (u_demux.last_d[1] to u_votes.old_lp_b[2]) +0.10 ns; the bus from reg_addr
+0.22 ns (to u_regs.irq_status; the read, to u_regs.rdata[1], +0.35 ns); the loop's path after the A edge (to
u_rot.se_pend) +0.23 ns.

The runs on the modes: build/co/flowmodes (the mode's choice before the B edge; stopped after the clock tree
at -7.88 ns), build/co/flowmodes2 (-0.1820 ns at slow; 6,276 cells, 8.47 mW), build/co/flowmodes3 (-0.5658
ns, the bus read; below) (failure note flow-mode-before-b-edge), then build/co/flowrb1 (the gates one a
register and old_prev: -0.0591 ns at slow on the loop's path after the A edge, the bus read +0.15 ns; hold
+0.0448 ns; 6,081 cells, 8.65 mW), this one, and build/co/flowrb3 after it (a lighter form of rot_ctrl's
late step, left: -0.2017 ns at slow on the B-edge-to-A-edge counts, which synthesis mapped to slower cells
there; 6,033 cells, 8.56 mW, 6.6 flow minutes) (failure note flow-reg-read-shared-decode). This run's global
placement took 188 s (routability mode, 1,597 iterations) against 9 to 12 s in the others: most of its
12.5 flow minutes.

The run before: `NUM_CORES=4 signoff sim signoff/giquart.toml flow --corner tt --out build/co/flowmodes3 -j 1`
(2026-12-20, this machine; run folder build/co/flowmodes3/spec/flow/tt/flow) on the RTL with the data-rate
modes (rtl/README.md, "Data-rate modes") and one clock gate on we for reg_block's registers: bench/flow/flow.tcl
on 4 threads, 8.4 flow minutes, 8.9 wall minutes. **Setup missed at slow** (row flow_setup_slack), on the
register bus read alone:

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_ns (slow / fast, one corner a session) | **-0.5658** (-0.5658 / +2.7243) |
| hold_slack_ns (slow / fast, one corner a session) | +0.0763 (+0.1077 / +0.0763) |
| session_setup_slack_ns (the flow's two-corner session) | -1.0742 (slow; fast +2.7563) |
| session_hold_slack_ns | +0.0838 |
| cells (logic; fill, tap, decap, antenna apart) | 6,053 (10,838 fill, 1,612 tap, 0 decap, 1 antenna diode) |
| core_area_um2 / die_area_um2 | 120,289 / 122,931 |
| utilisation_pct (logic cells over the core) | 47.7 |
| power_mw (tt_025C_1v80, a locked, tracking lane in QR: "Power") | 8.35 (clock 2.94, sequential 3.48, combinational 1.94); 4.18 pJ/bit at 2 Gb/s |
| power_vectorless_mw (d8/e8 at 0.5, OpenSTA's propagation) | 31.64 |
| activity_mismatches (the routed netlist against the RTL, 3,355 samples) | 0 |

Worst paths at slow there: setup, the register bus read (reg_addr[7] to u_regs.rdata[3]) -0.57 ns, with
1.11 ns of hold delay on the address input and 1.26 ns more on a decode net that the read shared with the
writes of the gated registers; the 1:2 stage's word_d[15] to u_votes.old_lp_b +0.01 ns; the rotator
controls' port budget +0.18 ns; the B-edge-to-A-edge counts +0.60 ns.

The run before the modes: `signoff sim signoff/giquart.toml flow --out build/co/cg4 -j 1` (2026-12-20, this machine, beside other
benches; run folder build/co/cg4/spec/flow/tt/flow) on the RTL with the clock gates and the tree of
flow/config.mk: bench/flow/flow.tcl on 3 threads, 12.2 wall minutes. Routed layout, slow timed on the kit's
maximum RC extraction and fast on its minimum, one corner a session, 5 % derate:

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_ns (slow / fast, one corner a session) | +0.1680 (+0.1680 / +2.7426) |
| hold_slack_ns (slow / fast, one corner a session) | +0.0665 (+0.1188 / +0.0665) |
| session_setup_slack_ns (the flow's two-corner session) | -0.5033 (slow; fast +2.7601): the corners' latencies mixed (above) |
| session_hold_slack_ns | +0.0722 |
| cells (logic; fill, tap, decap, antenna apart) | 5,431 (10,092 fill, 1,500 tap, 0 decap, 1 antenna diode) |
| core_area_um2 / die_area_um2 | 112,499 / 114,701 |
| utilisation_pct (logic cells over the core) | 47.5 |
| power_mw (tt_025C_1v80, a locked, tracking lane: above, "Power") | 7.59 (clock 2.91, sequential 3.31, combinational 1.37); 3.79 pJ/bit at 2 Gb/s |
| power_vectorless_mw (d8/e8 at 0.5, OpenSTA's propagation) | 26.77 |

Worst paths at slow (reports/.../6_giquart_sta_slow_paths.rpt): setup, the rotator controls (u_rot.se_ax[0]
to port rot_se[0]) +0.17 ns, the register bus read (reg_addr[6] to u_regs.rdata[5]) +0.18 ns, the AFE's
inputs (d8[4] to u_demux.last_d[4]) +0.19 ns; the recovery of rst125's release at u_demux.d +0.12 ns (not a
row). The run before it, build/co/cg2 (the low parts of all counters gated): setup +0.1461 / +2.7489 ns, hold
+0.0671 ns, 5,516 cells, 7.88 mW; the bench on that committed tree (build/co/final) gave the same figures to
the last printed digit.

The run before, the clean-clone CI run of commit 8d38598 (2026-12-20, `bash .ci/run`, this machine, 8 cores, nothing else
running; run folder build/signoff/giquart/spec/flow/tt of that clone): bench/flow/flow.tcl on 3 threads,
7.5 wall minutes (started 15.6 minutes into the run, beside the model benches and the lanes). Routed layout,
slow timed on the kit's maximum RC extraction and fast on its minimum, one corner a session, 5 % derate:

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_ns (slow / fast, one corner a session) | +0.1688 (+0.1688 / +2.7807) |
| hold_slack_ns (slow / fast, one corner a session) | +0.0456 (+0.0634 / +0.0456) |
| session_setup_slack_ns (the flow's two-corner session) | -1.3062 (slow; fast +2.7756): the corners' latencies mixed (above) |
| session_hold_slack_ns | +0.0515 |
| cells (logic; fill, tap, decap, antenna apart) | 5,387 (9,895 fill, 1,476 tap, 0 decap, 1 antenna diode) |
| core_area_um2 / die_area_um2 | 109,459 / 112,480 |
| utilisation_pct (logic cells over the core) | 48.1 |
| power_mw (tt_025C_1v80, d8/e8 at 0.5; now power_vectorless_mw) | 26.98 (on a locked, tracking lane's switching the same layout takes 11.56: "Power") |

The same figures, to the last printed digit, came from `signoff sim signoff/giquart.toml flow` on the same RTL
and SDC before that run (build/co/flow2 and build/co/flow4 on this machine): the flow is repeatable here.
Worst paths at slow (reports/.../6_giquart_sta_slow_paths.rpt): setup, the OFFSET register into rot_ctrl's
offset ramp (u_regs.offset[4] to u_rot.off_now[5]) +0.17 ns, the loop's comparison into the controls
(u_votes.late[2] to u_rot.so_pend[15]) +0.28 ns, the B-edge-to-A-edge step (u_votes.old_lp_b[2] to
u_votes.late[4]) +0.28 ns.

How the RTL came to meet setup at slow (failure note flow-rot-ctrl-half-period, each step a routed run): the
falling-edge values of rot_ctrl registered on the A edge, then the rotator codes as registers of their own,
the offset ramp's direction registered, the load's ramp judged a word ahead (the landing CI run of those:
-0.3596 ns at slow, on the loop's comparison into the controls), and last vote_pipe's newer transfer counted
ahead of the B edge (+0.1688 ns). A registered early - late difference in place of the counts' comparison
was tried and left (-0.3841 ns).

Earlier runs, kept for the history: on the RTL before the changes of 2026-12-20 to rot_ctrl, code_counter,
rot_decode, reg_block and giquart_logic, with this SDC (build/h3/head/build/flow, a loaded machine): setup
+0.1530 / +2.8629 ns, hold +0.0806 / +0.0549 ns, 4,564 cells, 26.97 mW (18.27 in the run before, cause not
analysed); before this SDC's repair, on the layout of the SDC before (build/h3/run0), the AFE's inputs missed
hold by -0.15 / -0.05 ns (slow / fast) and the bus by -0.94 / -0.33 ns (failure note flow-port-budgets); the
flow's post-tree repair closed them with 57 hold buffers (+1.3 % area). With rot_ctrl's falling-edge flops
first added (build/h3/live/build/flow): setup -2.2238 ns at slow, the code, the offset's adder, a rot_decode
and the XOR in the 4 ns from the A edge to the B edge.

The run before (`make flow NUM_CORES=4`, build/flow, 2026-12-19, the SDC with budgets from the registers' mean
clock arrival and the flow's single typical extraction in the timing sessions) gave setup +0.2858 / +2.8228 ns
and hold +0.0894 / +0.0662 ns, 4,513 cells.

The vectorless power figure (power_vectorless_mw, the power_mw of the runs before) comes from OpenSTA's
probabilistic propagation and depends on the assumed activity: on a trial layout OpenSTA's defaults
everywhere gave 2.4 mW and d8/e8 at 0.5 gave 17.6 mW, while setting any activity on the register bus ports
changed it to 121 mW whatever the value (bench/flow/flow.tcl leaves them at the default). Both figures are of
the logic alone; the lane's energy per bit (row energy_per_bit) is the analog receiver's.

docs/plots/logic_layout.png is the routed block of the run of 2026-12-19 (build/flow), not redrawn from the
runs above: openroad's own final routing view, which the flow's final report step writes, scaled and labelled
by bench/flow/plot_layout.py (`make docs/plots/logic_layout.png`).

The failure note flow-timing records each attempt and its figure.
