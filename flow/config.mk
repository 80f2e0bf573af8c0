# ORFS configuration of giquart_logic (the receiver's logic) on sky130hd. flow/flow.mk runs the kit's stock
# OpenROAD flow with DESIGN_CONFIG = this file; paths are absolute, counted from this file's folder.
GIQUART_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
GIQUART_ROOT := $(patsubst %/,%,$(dir $(GIQUART_FLOW_DIR)))

export DESIGN_NAME     = giquart_logic
export DESIGN_NICKNAME = giquart_logic
export PLATFORM        = sky130hd

# The RTL is SystemVerilog, read by slang as the RTL check reads it. GIQUART_KIT_CELLS selects clk_div2's
# kit cells: the divider flop, the clock buffer after it, on whose output the SDC declares clk125 (the clock
# tree builder stops on a generated clock on a divider's own output), and phase's buffer.
export VERILOG_FILES      := $(sort $(wildcard $(GIQUART_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D GIQUART_KIT_CELLS
# -noabc on Yosys's own synth script: its ABC pass maps adders to slow ripple logic on sky130hd; the flow's
# later ABC mapping to the kit's cells still runs.
export SYNTH_ARGS = -noabc
# No full-adder map: the kit's fa/ha cells are slow at the slow corner (fa_1 about 1.26 ns from an input to
# SUM at ss, -40 C, 1.60 V), and vote_pipe's counts chain them on the loop path (a first run: 11.9 ns against
# the 8 ns period). Without the map, ABC maps the adders to gates for its delay target.
export ADDER_MAP_FILE :=

# Cells left out (besides the platform's list), for the slow corner's 1.60 V: four-high transistor stacks and
# three-input XORs (a2111o_1 0.94 ns and nor4-type stacks with 0.8 ns edges on the loop and register-bus paths
# of a first run), and the wide AND-OR cells that the register bus read mapped to (a222oi_1, which has no
# larger size, 0.79 ns; a221oi_1 0.89 ns). Without the second group the read path's slack at the floorplan
# was -0.54 ns, with it +0.03 ns; leaving out a31/a211/a32/a311/o311/o221/o32 as well made it worse again
# (-0.19 and -0.34 ns). ABC maps to simpler gates that the repair can size.
GIQUART_DONT_USE := nor4 nor4b nor4bb or4 or4b or4bb o41a o41ai a2111o a2111oi o2111a o2111ai xor3 xnor3 \
    a222oi a221oi a221o a41oi a41o
export DONT_USE_CELLS += $(foreach c,$(GIQUART_DONT_USE),$(foreach s,0 1 2 4,sky130_fd_sc_hd__$(c)_$(s)))

export SDC_FILE := $(GIQUART_FLOW_DIR)/giquart_logic.sdc
# ORFS unsets SDC_FILE after synthesis; the post-tree step reads the same SDC under this name.
export GIQUART_SDC := $(GIQUART_FLOW_DIR)/giquart_logic.sdc

# Corners. The receiver runs at 1.71 to 1.89 V and -40 to 125 C; the kit's Liberty has no 125 C view.
# Slow: ss at -40 C and 1.60 V. At this supply the cells are slower cold than hot (temperature inversion:
# inv_2 34 against 27 ps, dfxtp_1 611 against 566 ps at ss 1.60 V, -40 against 100 C), and 0.11 V below
# the lowest supply is slower than any temperature at 1.71 V (ss_100C_1v60 would not bound -40 C at 1.71 V:
# inv_2 about 29 ps there). Fast: ff at -40 C and 1.95 V, beyond the highest supply; at 1.95 V the flops'
# clock-to-q is fastest cold (dfxtp_1 166 against 172 ps at 100 C) while small gates are up to 7 % faster
# hot, a gap that HOLD_SLACK_MARGIN below (50 ps) covers on hold paths of up to 0.7 ns of gates.
# Synthesis maps with the platform's typical Liberty; both corners are timed and repaired from the
# floorplan on.
GIQUART_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES := $(GIQUART_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES := $(GIQUART_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement: 35 % core utilisation and a placement density of 0.50 leave room for the repair's
# buffers and for routing. With the data-rate modes (about 6,700 cells after repair) the 40 % and 0.55 used
# before made the routability-driven global placement run 1,597 iterations (188 s; 12.5 flow minutes on 6
# threads, build/co/flowrb2; setup +0.0264 ns at slow); at 35 % and 0.50 it takes 17 s and the slow corner's
# setup slack is +0.0878 ns (build/co/flowB; 10.6 flow minutes on 4 threads beside another flow). The
# routability mode turned off instead (GPL_ROUTABILITY_DRIVEN=0 at 40 % and 0.55) placed in 11 s but missed
# setup at slow, -0.0882 ns (build/co/flowA) (docs/failures/flow-placement-time.md).
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50

# Repair. The flow repairs setup and hold at both corners; the margins leave room for the difference
# between the flow's parasitics and a sign-off extraction (the bench times slow on the kit's maximum and fast
# on its minimum RC extraction). After the clock tree the SDC is read again (it creates the forwarded clock
# on port clk125, which the register bus is timed against), then the post-tree script repairs timing: hold
# against the budgets from the clocks at the ports (buffers on the AFE's and the bus's inputs).
# Port buffers (the flow's buffer_ports at global placement) on buf_4. By default the step put a
# clkdlybuf4s15_1 (a delay cell, 0.46 to 0.68 ns at slow) on every port, on the rotator controls' path
# among them (from their flops through an XOR to the port, within 4 ns of clk125 at its port, the tree's
# insertion delay included): buf_4 in their place gave the controls 0.28 ns more at slow (the tree builder
# alone on the placement of build/co/pw3, before repair: -0.39 against -0.67 ns). No output has a hold
# requirement that a faster buffer could miss; the inputs' hold delay is the repair's to place (d8/e8 against
# clk250 at its port, the bus against clk125_out). The outputs alone on buf_4 (-outputs), the inputs left
# unbuffered, missed setup at slow by 0.60 ns on the register bus read (reg_addr[7] to u_regs.rdata[27]: the
# port's own driver on the whole address decode; build/co/pw4).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
# SETUP_SLACK_MARGIN 0.10 since the second-order loop: at 0.03 the repair left the register bus read 0.0554 ns
# short at slow on the sign-off extraction (reg_addr[2] to u_regs.rdata[12], build/co/f3; the flow's repair
# times the typical extraction, the bench's slow session the maximum RC); at 0.10 every row is met, setup
# +0.0631 ns at slow, the bus read +0.17 ns (build/co/f4; docs/failures/flow-loop-track-setup.md).
export SETUP_SLACK_MARGIN     = 0.10
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_FLOORPLAN_TCL      := $(GIQUART_FLOW_DIR)/pre_floorplan.tcl
export POST_CTS_TCL           := $(GIQUART_FLOW_DIR)/post_cts.tcl

# Clock tree: clock net repair (stock), no dummy loads, clkbuf_16 for root and trunk, and (since the mission
# mode's gates) sink clusters of up to 30 and no insertion delay. The stock tree built clk125's 752
# sinks from 90 clkbuf_16 (81 of them leaf buffers of about 10 sinks each) and added 79 dummy loads (bufinv_16
# among them) to balance it; on a locked, tracking lane's switching (bench/flow/flow.tcl, power_mw) those were
# 3.68 and 0.77 mW of the block's 11.56 mW at tt, and clk250's nine clkbuf_16 for 67 sinks 0.71 mW (the layout
# of 8d38598, build/co/flow4). clkbuf_8 everywhere (build/co/ctsA) gave 9.87 mW but took 0.58 ns more at slow
# from u_div.u_ckbuf to the leaves, which the rotator controls' port budget (counted from clk125 at its port,
# before the tree) could not spare (docs/failures/flow-cts-small-buffers.md). With the clock gates
# (rtl/clk_gate.sv) the tree builder balances each gate's own subtree against the free-running registers by
# delaying the latter; without sink clustering the gates' subtrees are shallower, and the free-running
# registers' latency after u_div.u_ckbuf came out 0.25 ns shorter at slow (CTS alone on the same placement,
# before repair: 2.30 against 2.55 ns; 2.08 for the stock tree without the gates).
# Sink clusters of up to 30 sinks, each on one clkbuf_16, and no insertion delay (-no_insertion_delay: the
# gates are sinks of clk125's one tree, beside the registers, where the tree builder otherwise built a tree for
# the gates and one for the registers and delayed the latter by the gates' subtrees: two delay buffers, 0.67 ns
# at slow, between u_div.u_ckbuf and the registers' root on build/co/pw4). Without the insertion delay the
# gates' subtrees are not balanced against the free-running registers: a register behind a gate is later by its
# gate's subtree (two clkbuf_16 levels, 0.73 ns at slow on build/co/pw5), so the registers that the port
# budgets or the half-period paths start from stay free-running (rtl/README.md, "Clock gating").
# flow/cts_trial.sh, the tree builder alone on the placement of build/co/pw3 (before repair; tree125_rel:
# clk125's main tree with the divider's output toggling, a relative figure): the tree of build/co/pw3 (no
# clusters, insertion delay) 59 buffers, 33.4, the rotator controls' slack -0.67 ns; clusters of 30 and no
# insertion delay 15 buffers, 16.5 (51 % lower), -0.73 ns; of 20, 20 buffers, 18.9, -0.69 ns; no insertion
# delay alone 49 buffers, 27.9, -0.78 ns; clusters of 20 with the insertion delay 48 buffers, 29.3, -0.82 ns;
# of 30, 36, 24.8, -0.93 ns; clkbuf_8 on clusters of 30, 35, 20.7, -1.08 ns. Routed, on the same RTL: clusters
# of 30, 6.23 mW and setup +0.0151 ns at slow (build/co/pw7; build/co/pw6b, in a copy of the tree, the same);
# clusters of 20, 6.35 mW and -0.3748 ns (build/co/pw6, on the register bus read), so the two differ by the
# placement more than by the tree.
export CTS_ARGS = -repair_clock_nets -dont_use_dummy_load -root_buf sky130_fd_sc_hd__clkbuf_16 \
    -buf_list sky130_fd_sc_hd__clkbuf_16 -sink_clustering_enable -sink_clustering_size 30 \
    -sink_clustering_buffer sky130_fd_sc_hd__clkbuf_16 -no_insertion_delay

# Cores: bench/flow/flow.tcl passes NUM_CORES (the cores the process may use, nproc, up to three, or fewer
# where set); 3 where the flow is run without it.
export NUM_CORES ?= 3

# ABC's delay target in ps, given here because the stock flow would take the SDC's "-period 4.0" (ns) as
# 4 ps. Half the clk250 period: ABC knows neither the port budgets (the register bus leaves 4 ns of the 8 ns
# period to the read decode) nor the slow corner (it maps with the typical Liberty, about 2 times faster
# than ss at -40 C and 1.60 V: inv_2 18 against 34 ps, dfxtp_1 269 against 611 ps), so the target is set
# tighter than any register-to-register period. (ABC's speed script hardly uses it: 1,000 and 2,000 gave the
# same netlist.)
export ABC_CLOCK_PERIOD_IN_PS = 2000

# The final report session also writes the worst slack of each corner (each corner's own figures in that
# two-corner session), the cells by kind and the core and die sizes (REPORTS_DIR/6_giquart_final.rpt, read by
# bench/flow/flow.tcl).
export POST_FINAL_REPORT_TCL := $(GIQUART_FLOW_DIR)/final_report.tcl

# What no figure reads, left out (each a cost in CPU, none a change of the layout):
# - the stock report_metrics of every step before the final one (a two-corner timing report each, with
#   clock skew, unconstrained paths and the design rule checks): SKIP_REPORT_METRICS = 1, and
#   flow/pre_final_report.tcl turns it on again in the final session, whose metrics bench/flow/reports.py reads;
# - the platform's static IR drop analysis of VDD and VSS in the final session (PWR_NETS_VOLTAGES and
#   GND_NETS_VOLTAGES empty: the platform sets them only where they are unset);
# - the final session's pictures (openroad's save_images), unless GIQUART_FLOW_IMAGES = 1 (make flow sets it:
#   docs/plots/logic_layout.png is drawn from final_routing.webp.png): flow/final_report.tcl ends the session
#   once its report is written.
export SKIP_REPORT_METRICS = 1
export PRE_FINAL_REPORT_TCL := $(GIQUART_FLOW_DIR)/pre_final_report.tcl
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export GIQUART_FLOW_IMAGES ?= 0

# Detailed routing reuses the global routing step's pin access (flow/pre_detail_route.tcl gives the step's
# first detailed_route -no_pin_access; a rerun after the antenna repair computes it afresh).
export PRE_DETAIL_ROUTE_TCL := $(GIQUART_FLOW_DIR)/pre_detail_route.tcl
