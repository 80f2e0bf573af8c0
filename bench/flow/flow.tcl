#!/usr/bin/env tclsh
# Bench flow: giquart_logic (rtl/) through the kit's stock OpenROAD flow (ORFS) with flow/config.mk, then the
# figures of the routed block, each as 'name = number':
#   route_violations; setup_slack_ns and hold_slack_ns (the worst of the slow and fast corners) and each
#   corner's (setup_slack_slow_ns ...), from one timing session a corner on the flow's final layout with that
#   corner's extraction (the kit's maximum RC at slow, its minimum at fast; below); the flow's two-corner final
#   session's figures as session_*;
#   cells (standard cells of the final netlist, fill, tap and decap cells counted apart as cells_fill,
#   cells_tap, cells_decap); core_area_um2, die_area_um2, utilisation_pct (the logic cells' area over the core);
#   power_mw at the typical corner on a locked, tracking lane's switching (a VCD from the RTL's activity case
#   replayed into the routed netlist, below) with its groups and the pins annotated, the activity run's own
#   figures (activity_*), and power_vectorless_mw (d8/e8 at 0.5, OpenSTA's propagation) with the activity that
#   it assumes; flow_minutes (wall time).
# Power alone on an earlier run's layout (make logic-power): tclsh bench/flow/flow.tcl --power-of RUN --out DIR
# reads the final layout of the flow run folder RUN (its results/...), runs the activity and the two power
# sessions below into DIR (RUN is only read) and prints the power figures and the activity's; the flow and
# the timing sessions are not run.
# Run once with no corner (the flow sets its own slow and fast corners), from the project's root. The run
# folder (ORFS WORK_HOME) is $SIGNOFF_DIR/flow when SIGNOFF_DIR is set, else build/flow; it is emptied first,
# so no earlier result is read. The flow's thread count is
# the number of cores this process may use (nproc, which follows its affinity: 2 on a 2-core machine) up to
# three, or NUM_CORES where that is set and no larger (never more threads than cores). In CI the flow is the last bench
# to start and the lanes' decks end during its detailed routing, which takes the threads; the thread count
# has not moved the slacks, the logic cells or the power (6 threads on an idle machine, 2026-12-20,
# build/co/flow6: every figure equal to the last digit to the 3-thread run of the clean-clone CI run of
# 93655ee; 1 thread, build/co/flow_new1, against 2, build/co/flow_base: the same, with one antenna diode
# fewer after the antenna repair's reruns). signoff sim -j 1 gives the bench one core. A failed flow step, a missing
# report or an unparsed line exits non-zero with a message.
set root [pwd]
if {![file exists [file join $root flow config.mk]]} {
    puts stderr "flow: run from the project's root (no flow/config.mk here)"
    exit 1
}
foreach var {FLOW_HOME PDK_ROOT} {
    if {![info exists env($var)] || $env($var) eq ""} {
        puts stderr "flow: $var is not set"
        exit 1
    }
}
set power_of ""
if {[llength $argv] == 4 && [lindex $argv 0] eq "--power-of" && [lindex $argv 2] eq "--out"} {
    set power_of [file normalize [lindex $argv 1]]
    set work [file normalize [lindex $argv 3]]
} elseif {[llength $argv] != 0} {
    puts stderr "flow: usage: tclsh bench/flow/flow.tcl \[--power-of RUN --out DIR\]"
    exit 1
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set work [file normalize [file join $root build flow]]
}
# The cores this process may use: nproc counts those of its affinity (2 on a 2-core machine, or under taskset).
# signoff sets OMP_NUM_THREADS=1 for every bench (for the numeric libraries' threads), which nproc would obey
# too and give 1: the affinity is counted without it.
if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} have] || ![string is integer -strict $have] || $have < 1} {
    puts stderr "flow: nproc gave no core count ($have)"
    exit 1
}
# By default at most three threads: the flow's longest step, detailed routing, keeps about two busy, and
# more only spin up and add CPU time. On an idle machine, three threads took 12.4 minutes and 1,716 CPU s
# for the whole flow against 2,261 CPU s on eight in the clean-clone CI run of e1d6441 (a loaded machine;
# hand run build/co/flow_t3), with every figure the same.
set cores [expr {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne "" ? $env(NUM_CORES) : min($have, 3)}]
if {![string is integer -strict $cores] || $cores < 1} {
    puts stderr "flow: NUM_CORES = '$cores' is not a count"
    exit 1
}
if {$cores > $have} {
    puts "flow: NUM_CORES = $cores is more than the $have cores this process may use; $have threads"
    set cores $have
}
set python [file join $root .venv bin python]
if {![file executable $python]} {
    puts stderr "flow: no $python (make venv first)"
    exit 1
}
set env(TMPDIR) /tmp
# OpenROAD's threads are OpenMP's: by default a thread that waits for work spins, which counts as CPU time and
# takes the core from the benches beside the flow. In the clean-clone CI run of 5df1b7e (8 threads, the machine
# loaded by the other benches) global placement took 650 CPU s in 206 s of wall and detailed routing 1,445 CPU s
# in 340 s, about four threads busy where the work keeps one or two. Waiting threads sleep instead (a run-time
# policy of the OpenMP library: the same computation, so the same layout).
set env(OMP_WAIT_POLICY) PASSIVE
set stage [file join sky130hd giquart_logic base]
if {$power_of eq ""} {
    foreach sub {logs objects reports results} { file delete -force [file join $work $sub] }
    file mkdir $work
    set results [file join $work results $stage]
} else {
    file mkdir $work
    set results [file join $power_of results $stage]
}
set minutes 0.0
if {$power_of eq ""} {

# --- The flow: synthesis to the final report (ORFS's default target), its log in the run folder.
set log [file join $work flow_make.log]
set start [clock milliseconds]
puts "flow: ORFS in $work with $cores cores (log $log)"
set rc [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$cores >& $log
} message]
set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
if {$rc} {
    puts stderr "flow: the flow failed ([lindex [split $message \n] end]); the end of $log:"
    set h [open $log]
    set lines [split [read $h] \n]
    close $h
    puts stderr [join [lrange $lines end-25 end] \n]
    exit 1
}
}
foreach name {6_final.odb 6_final.spef 6_final.sdc 6_final.gds 6_final.v} {
    if {![file exists [file join $results $name]]} {
        puts stderr "flow: the flow wrote no [file join $results $name]"
        exit 1
    }
}

# --- Power at the typical corner: openroad sessions on the final layout with the tt_025C_1v80 Liberty, the
# flow's final parasitics (6_final.spef, its own extraction) and the final SDC, clocks propagated.
# 1. On a locked, tracking lane (power_mw, the figure): bench/logic/activity.py runs the RTL's case `activity`
#    (bench/logic/test_activity.py: the lane model at +1000 ppm, locked, the tracking mode engaged, the
#    register bus idle; a window of 1,024 words), replays its inputs into the flow's netlist (6_final.v, the
#    kit's standard-cell Verilog models), checks the netlist's outputs against the RTL's at every clk250
#    falling edge, and writes every net's and cell pin's switching over the window as a VCD, read here by
#    read_vcd; report_activity_annotation before the power report counts the pins it annotated (every pin
#    the netlist has; a pin left takes OpenSTA's default). About 20 s.
# 2. Vectorless (power_vectorless_mw, for comparison with the runs before): d8 and e8 at 0.5 transitions a
#    clk250 cycle, every other input at OpenSTA's default, inner nets by its propagation. On a trial layout,
#    OpenSTA's defaults everywhere gave 2.4 mW and d8/e8 at 0.5 gave 17.6 mW, while any activity set on the
#    register bus ports (0.001 or 0.1 alike) gave 121 mW, and -input 0.001 or -global 0.1 gave NaN, so those
#    ports are left at the default there.
set activity_dir [file join $work activity]
set activity_log [file join $work activity.log]
if {[catch {exec $python [file join $root bench logic activity.py] --netlist [file join $results 6_final.v] \
        --out $activity_dir > $activity_log 2>@1} message]} {
    puts stderr "flow: the activity run failed ($message); the end of $activity_log:"
    set h [open $activity_log]
    set lines [split [read $h] \n]
    close $h
    puts stderr [join [lrange $lines end-15 end] \n]
    exit 1
}
set h [open $activity_log]
set activity_figures [regexp -all -inline -line {^activity_\w+ = \S+$} [read $h]]
close $h
if {[llength $activity_figures] != 4} {
    puts stderr "flow: $activity_log holds [llength $activity_figures] activity figures, not 4"
    exit 1
}
set activity_data 0.5
set lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set power_rpt [file join $work power_tt.rpt]
set power_vl_rpt [file join $work power_tt_vectorless.rpt]
foreach {kind rpt} [list vcd $power_rpt vectorless $power_vl_rpt] {
    set tcl [file join $work power_tt_$kind.tcl]
    set h [open $tcl w]
    puts $h "read_liberty $lib"
    puts $h "read_db [file join $results 6_final.odb]"
    puts $h "read_sdc [file join $results 6_final.sdc]"
    puts $h "set_propagated_clock \[all_clocks\]"
    puts $h "read_spef [file join $results 6_final.spef]"
    if {$kind eq "vcd"} {
        puts $h "read_vcd -scope tb_activity/dut [file join $activity_dir activity.vcd]"
        puts $h "report_activity_annotation > $rpt"
        puts $h "report_power -digits 6 >> $rpt"
        puts $h "report_power -instances \[get_cells *\] -digits 8 > [file join $work power_tt_instances.rpt]"
    } else {
        puts $h "set_power_activity -input_ports \[concat \[get_ports d8*\] \[get_ports e8*\]\] -activity $activity_data"
        puts $h "report_power -digits 6 > $rpt"
    }
    close $h
    file delete $rpt
    if {[catch {exec openroad -exit -no_init -no_splash -threads 1 $tcl >& [file join $work power_tt_$kind.log]} message]} {
        puts stderr "flow: the $kind power session failed ($message); see [file join $work power_tt_$kind.log]"
        exit 1
    }
}

# --- Setup and hold one corner at a time: an openroad session a corner on the flow's final layout with that
# corner's Liberty alone and that corner's own extraction of the routed layout (OpenRCX with the kit's rules:
# the maximum RC, rules.openrcx.sky130A.max.calibre, at the slow corner; the minimum, ...min.calibre, at the
# fast one; written to the run folder as 6_final_rc_max.spef and 6_final_rc_min.spef), the project's SDC read
# with the tree built (its port budgets count from the clocks at the ports: clk250, and the forwarded clock on
# port clk125) and clocks propagated. In the flow's own two-corner session a generated clock's latency mixes
# the corners (clk125's latency up to its divider from one corner against clk250's from the other), which no
# real corner has, and the flow's extraction is the platform's single (typical) one; these sessions give the
# row figures, and the two-corner session's are printed beside them (session_*). Each writes
# reports/.../6_giquart_sta_CORNER.rpt ('corner NAME', 'worst slack max X', 'worst slack min X') and the
# worst paths of each kind into 6_giquart_sta_CORNER_paths.rpt, with the worst clk250-to-clk125 crossings.
if {$power_of eq ""} {
set reports [file join $work reports $stage]
set libdir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rcxdir [file join $env(PDK_ROOT) sky130A libs.tech openlane]
foreach {corner libname rc} {slow sky130_fd_sc_hd__ss_n40C_1v60.lib max fast sky130_fd_sc_hd__ff_n40C_1v95.lib min} {
    set rpt [file join $reports 6_giquart_sta_$corner.rpt]
    set paths [file join $reports 6_giquart_sta_${corner}_paths.rpt]
    set rules [file join $rcxdir rules.openrcx.sky130A.$rc.calibre]
    set spef [file join $work 6_final_rc_$rc.spef]
    set tcl [file join $work sta_$corner.tcl]
    if {![file readable $rules]} {
        puts stderr "flow: no extraction rules $rules"
        exit 1
    }
    file delete $rpt $paths $spef
    set h [open $tcl w]
    puts $h "read_liberty [file join $libdir $libname]"
    puts $h "read_db [file join $results 6_final.odb]"
    puts $h "define_process_corner -ext_model_index 0 X"
    puts $h "extract_parasitics -ext_model_file $rules"
    puts $h "write_spef $spef"
    puts $h "set ::clock_tree_built 1"
    puts $h "source [file join $root flow giquart_logic.sdc]"
    puts $h "set_propagated_clock \[all_clocks\]"
    puts $h "read_spef $spef"
    puts $h "set f \[open $rpt w\]"
    puts $h "puts \$f {# giquart_logic, one corner loaded ($libname), extraction $rc RC ([file tail $rules]), bench/flow/flow.tcl}"
    puts $h "puts \$f {corner $corner}"
    puts $h "puts \$f \[format {worst slack max %.4f} \[sta::time_sta_ui \[sta::worst_slack_cmd max\]\]\]"
    puts $h "puts \$f \[format {worst slack min %.4f} \[sta::time_sta_ui \[sta::worst_slack_cmd min\]\]\]"
    puts $h "close \$f"
    puts $h "report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $paths"
    puts $h "report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $paths"
    puts $h "report_checks -path_delay max -from \[get_clocks clk250\] -to \[get_clocks clk125\] -group_path_count 3 -format full_clock_expanded >> $paths"
    close $h
    if {[catch {exec openroad -exit -no_init -no_splash -threads 1 $tcl >& [file join $work sta_$corner.log]} message]} {
        puts stderr "flow: the $corner corner's timing session failed ($message); see [file join $work sta_$corner.log]"
        exit 1
    }
    if {![file exists $spef]} {
        puts stderr "flow: the $corner corner's session wrote no $spef"
        exit 1
    }
}

}

# --- The figures: bench/flow/reports.py reads the flow's reports and fails on anything missing or garbled
# (the power reports alone with --power-of).
set only [expr {$power_of eq "" ? {} : {--power-only}}]
if {[catch {exec $python [file join $root bench flow reports.py] $work {*}$only --power-vcd $power_rpt --power $power_vl_rpt 2>@stderr} figures]} {
    puts stderr "flow: the reports did not parse: $figures"
    exit 1
}
puts $figures
puts [join $activity_figures \n]
puts "activity_data_in = $activity_data"
if {$power_of eq ""} {
    puts "flow_minutes = [format %.1f $minutes]"
    puts "flow_cores = $cores"
} else {
    puts "power_of = $power_of"
}
