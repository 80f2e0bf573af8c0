# giquart_logic: timing constraints (ns, pF), read by the OpenROAD flow (flow/config.mk) before and after the
# clock tree, and by a sign-off session on the flat layout. Clocks and ports as in the logic's README
# (Ports; Clocks, pairing and latency).

# --- Clocks
# CLK250 from the receiver, 250 MHz; d8/e8 are captured on its rising edge.
create_clock -name clk250 -period 4.0 [get_ports clk250]

# Exception (a generated clock on an inner pin): clk125 is clk250 divided by 2 in clk_div2's flop. It is
# declared on the output of the kit clock buffer after the flop (u_div.u_ckbuf, a leaf instance of the flat
# netlist), because the clock tree builder stops on a generated clock on a divider's own output.
create_generated_clock -name clk125 -source [get_ports clk250] -divide_by 2 [get_pins u_div.u_ckbuf/X]

# Exception (a generated clock on a port): clk125 leaves the block as a forwarded clock for the register bus
# master; the bus is synchronous to it, and the master's registers run on it. The register bus and the
# rotators' controls are timed against it (below), from the port where it leaves. It is created once the tree is built
# (::clock_tree_built): on the same net as clk125 before the tree, it stops the clock tree builder (CTS-0114).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name clk125_out -source [get_pins u_div.u_ckbuf/X] -divide_by 1 [get_ports clk125]
}

# Jitter and margin: 0.1 ns for setup, 0.05 ns for hold, on every clock.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation: 5 % early and late, on cells and nets.
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Exception (multicycle hold, clk250 to clk125): the clk250 registers that the 125 MHz domain reads (the 1:2
# stage's word_d and vote_pipe's pair sums, old_ep_b/old_lp_b and new_ep_b/new_lp_b) load only on B edges
# (their enable is phase, 1 before a B edge; logic README, "Clocks, pairing and latency"), and clk125 takes
# them on the A edge after, half a period later. The default hold check launches them on an A edge as well,
# where they never change; -start 1 moves the launch to the B edge after the capturing A edge, the real race
# (4 ns less the skew of clk125 behind clk250). Setup keeps its default, B edge to the next A edge.
set giquart_b_edge_regs [get_cells {u_demux.word_d* u_votes.old_ep_b* u_votes.old_lp_b* u_votes.new_ep_b*
    u_votes.new_lp_b*}]
set_multicycle_path -hold -start 1 -from $giquart_b_edge_regs -to [get_clocks clk125]

# --- Drivers and loads. clk250 and d8/e8 come from the AFE (its clock buffer and its output TSPC flops): each
# port's input transition is the AFE's own edge at the logic's port, 20-80 % as the kit's Liberty counts a
# transition (bench/flow/afe_clk_q.sp; runs build/h3/afe_fast and build/h3/afe_slow): CLK250 rises in 22.5 ps
# at the fast corner and 35.6 ps at the slow one; D0..D7/E0..E7 in 38.9 to 67.6 ps (fast) and 72.5 to 91.1 ps
# (slow). They get no driving cell: a kit cell's own delay in front of the port (about 0.12 ns for a buf_4 into
# the clock root at the slow corner, 0.02 ns into a data input) would move CLK250 and the data apart from what
# the AFE gives at the port. The register bus inputs and rst_n are driven as by a kit buf_4 (drive 4: the bus
# master's output buffers); every output loads 10 fF (a short wire to the next block, or to the bus master).
set giquart_afe [concat [get_ports d8*] [get_ports e8*]]
set_input_transition -min 0.022 [get_ports clk250]
set_input_transition -max 0.036 [get_ports clk250]
set_input_transition -min 0.039 $giquart_afe
set_input_transition -max 0.091 $giquart_afe
set giquart_bus_in [concat [get_ports reg_addr*] [get_ports reg_wdata*] [get_ports reg_we] [get_ports reg_re]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $giquart_bus_in [get_ports rst_n]]
set_load 0.010 [all_outputs]

# --- Port budgets, each counted from the clock that launches or captures the data outside the block, where
# that clock meets the block: clk250 at its port for the AFE's outputs, the forwarded clock clk125_out at port
# clk125 for the register bus and the rotators' controls. No budget counts from the registers' own clock
# arrival: that would credit the logic's clock tree to the outside, and hide hold misses. The flow repairs hold
# (buffers) against these budgets; no budget is widened to meet timing.

# d8/e8 from the AFE: its sixteen output TSPC flops load D0..D7/E0..E7 on CLK250's rising edge. Their
# clock-to-Q as the logic sees it, from CLK250 at the clk250 port to D0..D7/E0..E7 at the logic's inputs (the
# AFE's last stage as its schematic draws it: divider, clock buffers, the sixteen flops, wire loads, and the
# logic's inputs on each output and on CLK250; bench/flow/afe_clk_q.sp, run by bench/flow/afe_clk_q.py):
# 100.5 to 113.7 ps at the fast corner (ff, 1.89 V, -40 C; run build/h3/afe_fast), 168.0 to 199.3 ps at the
# slow corner (ss, 1.71 V, 125 C; run build/h3/afe_slow). -min 0.10 ns is the fast corner's least, -max 0.20 ns
# the slow corner's most, each rounded outwards; no credit beyond them. The skew between CLK250 at the AFE's
# flops and at this port lies inside those figures (both ends are read at the ports). Against clk250 with no
# reference pin: the budget counts from the clock at its port (the clock tree inside is this block's own).
set_input_delay -clock clk250 -min 0.10 $giquart_afe
set_input_delay -clock clk250 -max 0.20 $giquart_afe

# The register bus and the rotators' controls are timed against clk125 where it leaves the block: port
# clk125, on the net that u_div.u_ckbuf/X drives. With one corner loaded (the bench's sessions, which give the
# rows, and a sign-off session) that is the forwarded clock clk125_out. With several corners in one session
# (the flow's repair and its own final report), OpenSTA mixes a generated clock's latency across the corners:
# on the last layout, hold from reg_wdata[17] against clk125_out was -2.70 ns at slow and -2.09 ns at fast
# there, against -0.94 / -0.33 ns with one corner loaded, and the repair then buffered 1,070 endpoints. So
# there the same edge is counted from clk125's arrival at u_div.u_ckbuf/X (-reference_pin), which gave the
# single-corner figures to within 3 ps (earlier by the wire to the port: hold a little pessimistic). Before the
# tree (synthesis, placement) clocks are ideal and these ports are timed against clk125 alone.
if {![info exists ::clock_tree_built] || !$::clock_tree_built} {
    set giquart_fwd [list -clock clk125]
} elseif {[llength [info commands sta::multi_scene]] && [sta::multi_scene]} {
    set giquart_fwd [list -clock clk125 -reference_pin [get_pins u_div.u_ckbuf/X]]
} else {
    set giquart_fwd [list -clock clk125_out]
}

# Register bus inputs: the bus master drives them from its own registers, clocked by the forwarded clock at
# port clk125, placed beside this block. -max 2.0: the master's clock-to-q at the slow corner (about 0.6 ns
# for a kit flop at ss, -40 C, 1.60 V), its output buffer and up to 0.6 ns of wire; the read's address decode
# and 19-way data select (about 4.4 ns at that corner) get the rest of the period. A master that needs more
# than 2.0 ns after clk125's edge at the port must register closer to the block (the datasheet states this
# budget). -min 0.0: no credit for the master's clock-to-q; the flow repairs hold against it.
set_input_delay {*}$giquart_fwd -min 0.0 $giquart_bus_in
set_input_delay {*}$giquart_fwd -max 2.0 $giquart_bus_in

# reg_rdata and irq to the bus master, captured on the forwarded clock's next edge: half a period for the wire
# and its setup (-max 4.0); -min 0.0, the master's hold time taken as 0.
set giquart_bus_out [concat [get_ports reg_rdata*] [get_ports irq]]
set_output_delay {*}$giquart_fwd -min 0.0 $giquart_bus_out
set_output_delay {*}$giquart_fwd -max 4.0 $giquart_bus_out

# The data output (data_word, data_valid, data_flag, data_locked) to the user's logic, which takes it on the
# forwarded clock as the bus master does: flops on clk125's rising edge (rtl/data_gather.sv, no gate between
# a flop and its port), captured on the forwarded clock's next edge: half a period for the wire and its setup
# (-max 4.0), the same budget as the bus outputs'; -min 0.0, the reader's hold time taken as 0.
set giquart_data_out [concat [get_ports data_word*] [get_ports data_valid] [get_ports data_flag] \
    [get_ports data_locked]]
set_output_delay {*}$giquart_fwd -min 0.0 $giquart_data_out
set_output_delay {*}$giquart_fwd -max 4.0 $giquart_data_out

# rot_se/rot_so/rot_w: the analog rotators' controls, from flops. Most change on the A edge of clk125 (its
# rising edge); the bits that an octant boundary moves (SE, SO, W0 and W7 of each rotator, rtl/rot_ctrl.sv)
# are the XOR of a rising-edge and a falling-edge flop, and change on the A edge or on the B edge (clk125's
# falling edge, 4 ns later). The rotators' switches and weights must settle within half a word of the edge
# that moves them: the budget leaves them half the period after that edge of clk125 at the port (-max 4.0:
# against the rising edge for what the A edge launches, against the falling edge for what the B edge
# launches) for the wire and their own settling, and -min 0.0 (no hold requirement at a static control).
set giquart_rot [concat [get_ports rot_se*] [get_ports rot_so*] [get_ports rot_w*]]
set_output_delay {*}$giquart_fwd -min 0.0 $giquart_rot
set_output_delay {*}$giquart_fwd -max 4.0 $giquart_rot
if {[lindex $giquart_fwd 1] eq "clk125_out"} {
    set_output_delay -clock clk125_out -clock_fall -min 0.0 -add_delay $giquart_rot
    set_output_delay -clock clk125_out -clock_fall -max 4.0 -add_delay $giquart_rot
    # Exception (false paths, the forwarded clock's other edge): each launch edge is held to the budget
    # counted from its own edge, so a path the A edge launches has no check against the falling edge's
    # budget, nor one the B edge launches against the rising edge's (only the rotators' controls are timed
    # against clk125_out's falling edge).
    set_false_path -rise_from [get_clocks clk125] -fall_to [get_clocks clk125_out]
    set_false_path -fall_from [get_clocks clk125] -rise_to [get_clocks clk125_out]
} elseif {[info exists ::clock_tree_built] && $::clock_tree_built} {
    # Exception (false path, several corners in one session): here the ports are timed against clk125 itself
    # (-reference_pin, above), whose falling edge also captures paths inside the block, so the falling edge's
    # budget is left to the single-corner sessions (the bench's, which give the rows): the flow's repair does
    # not time what the B edge launches to these ports.
    set_false_path -setup -fall_from [get_clocks clk125] -to $giquart_rot
}

# --- Reset
# Exception (asynchronous input): rst_n asserts asynchronously at every register and each clock domain
# releases it through its own two-flop reset_sync, so its arrival at the reset pins has no clock edge to
# meet. It keeps a bound: the assertion reaches every reset pin within one clk250 period from the port
# (set_max_delay, clock latency ignored), and has no hold (removal) check, since the release is
# synchronised inside the block.
set_input_delay -clock clk250 0.0 [get_ports rst_n]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
