# After the clock tree (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC is read again with the
# tree built: it creates the forwarded clock clk125_out on port clk125 and times the register bus and the
# rotators' controls against clk125's edge where it leaves the block (in this two-corner session from
# u_div.u_ckbuf/X, which drives the port: see the SDC), the AFE's inputs against clk250 at its port; the port
# budgets count from the clocks at the ports, never from this block's own tree. Then the clocks are
# propagated, timing is repaired at both corners (hold with buffers against those budgets) and the cells
# legalised.
set ::clock_tree_built 1
if {![info exists ::env(GIQUART_SDC)] || ![file readable $::env(GIQUART_SDC)]} {
    error "post_cts: GIQUART_SDC (the SDC's path) is not set or not readable"
}
source $::env(GIQUART_SDC)
# The SDC creates its clocks afresh, ideal: propagate them, or the repair times the tree as ideal (the clk125
# registers' latency and the forwarded clock's arrival left out: hold misses at every bus input, setup misses
# on the clk250-to-clk125 crossings, both of them the session's and not the layout's).
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
set result [catch { detailed_placement } msg]
if { $result != 0 } {
    error "post_cts: detailed placement after repair failed: $msg"
}
check_placement -verbose
