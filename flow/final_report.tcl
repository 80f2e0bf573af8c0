# In the flow's final report session (ORFS POST_FINAL_REPORT_TCL), after its extraction of the routed
# layout: the worst setup and hold slack of each corner (its scene in this two-corner session), and the
# standard cells of the final netlist by kind, into REPORTS_DIR/6_giquart_final.rpt, the report that
# bench/flow/flow.tcl reads. The flow's own report and metrics give only the worst of both corners.
set giquart_rpt $::env(REPORTS_DIR)/6_giquart_final.rpt
set giquart_f [open $giquart_rpt w]
puts $giquart_f "# giquart_logic final figures (flow/final_report.tcl), parasitics: $::env(RESULTS_DIR)/6_final.spef"
close $giquart_f
foreach giquart_corner $::env(CORNERS) {
    set giquart_scene [sta::find_scene $giquart_corner]
    set giquart_f [open $giquart_rpt a]
    puts $giquart_f "corner $giquart_corner"
    foreach giquart_mm {max min} {
        puts $giquart_f [format "worst slack %s %.4f" $giquart_mm \
            [sta::time_sta_ui [sta::worst_slack_scene $giquart_scene $giquart_mm]]]
    }
    close $giquart_f
}
# Cells by kind: fill, tap (well taps and end caps), decap and antenna diodes apart; the rest are the logic
# (the synthesised cells with the flow's buffers, clock tree and repair).
set giquart_counts [dict create logic 0 fill 0 tap 0 decap 0 antenna 0]
set giquart_area 0
foreach giquart_inst [[ord::get_db_block] getInsts] {
    set giquart_mobj [$giquart_inst getMaster]
    set giquart_master [$giquart_mobj getName]
    if {[string match *__fill_* $giquart_master]} {
        dict incr giquart_counts fill
    } elseif {[string match *__tapvpwrvgnd* $giquart_master]} {
        dict incr giquart_counts tap
    } elseif {[string match *__decap_* $giquart_master]} {
        dict incr giquart_counts decap
    } elseif {[string match *__diode_* $giquart_master]} {
        dict incr giquart_counts antenna
    } else {
        dict incr giquart_counts logic
        set giquart_area [expr {$giquart_area + double([$giquart_mobj getWidth]) * [$giquart_mobj getHeight]}]
    }
}
set giquart_block [ord::get_db_block]
set giquart_core [$giquart_block getCoreArea]
set giquart_die [$giquart_block getDieArea]
set giquart_dbu [$giquart_block getDbUnitsPerMicron]
set giquart_f [open $giquart_rpt a]
dict for {giquart_kind giquart_n} $giquart_counts { puts $giquart_f "cells $giquart_kind $giquart_n" }
puts $giquart_f [format "core_um %.3f %.3f" [expr {double([$giquart_core dx]) / $giquart_dbu}] [expr {double([$giquart_core dy]) / $giquart_dbu}]]
puts $giquart_f [format "die_um %.3f %.3f" [expr {double([$giquart_die dx]) / $giquart_dbu}] [expr {double([$giquart_die dy]) / $giquart_dbu}]]
# the logic cells' area (fill, tap and decap cells apart), for the utilisation
puts $giquart_f [format "area_logic_um2 %.3f" [expr {$giquart_area / $giquart_dbu / $giquart_dbu}]]
close $giquart_f
puts "final_report: wrote $giquart_rpt"
# The session's pictures (ORFS's save_images, after this script) only where asked for (GIQUART_FLOW_IMAGES =
# 1, set by make flow): otherwise the session ends here, its report, metrics and results written.
if {![info exists ::env(GIQUART_FLOW_IMAGES)] || $::env(GIQUART_FLOW_IMAGES) ne "1"} {
    puts "final_report: no pictures (GIQUART_FLOW_IMAGES is not 1)"
    exit
}
