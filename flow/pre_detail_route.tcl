# Before detailed routing (ORFS PRE_DETAIL_ROUTE_TCL): the first detailed_route of the step, the routing
# itself, reuses the pin access that the global routing step computed and kept up to date in the database
# through its repair (ORFS runs pin_access there; the router's incremental update follows each cell that the
# repair moves or adds), instead of computing it again: -no_pin_access (4,177 instance groups, 4.5 CPU minutes
# in the 2-thread run build/co/flow_base, as long as the global routing step's own). A later detailed_route of
# the step (after the antenna repair adds diodes, which that pin access has not seen) computes it afresh, as
# the stock flow does. The arguments are otherwise the stock flow's.
rename detailed_route giquart_stock_detailed_route
set ::giquart_detailed_route_runs 0
proc detailed_route {args} {
    if {$::giquart_detailed_route_runs == 0 && [lsearch -exact $args -no_pin_access] < 0} {
        lappend args -no_pin_access
        puts "pre_detail_route: the routing reuses the global routing step's pin access (-no_pin_access)"
    }
    incr ::giquart_detailed_route_runs
    uplevel 1 [list giquart_stock_detailed_route {*}$args]
}
