#!/usr/bin/env tclsh
# The giquart transistor lane at one corner: writes the deck, runs ngspice (one thread) and measures.
#
# PRBS7 at 2 Gb/s from the bench transmitter (bench/tx.py) through the channel part into giquart_afe, fed
# from the board through the package part (with the neighbouring lanes' current steps), the bench phases and
# the bias current; rotator controls from a code file. The outputs D0..D7 are read at CLK250 and compared
# with the sent PRBS7; the eye is measured at the sampler inputs (at 0 V and at the samplers' +-20 mV) and
# the energy from the die supply.
#
# Run by signoff (bench lane) with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
# SIGNOFF_CORNER set, from the project's root. Prints bits_checked, bit_errors, eye_width_ui,
# eye_width_20mv_ui (and its two sides), energy_pj_per_bit (name = number) and exits non-zero when the
# simulation fails or an output is missing.
# Optional environment: GIQUART_CODES (code file, default tests/cases/lane_codes.txt), GIQUART_BITS,
# GIQUART_SIM (simulator settings: fast, the default, or reference; see lane_settings).
#
# The steps are procs so that a script can source this file (nothing runs then) and call them in turn:
#   lane_config -> lane_sources -> lane_write_deck -> lane_run -> lane_measure   (lane_main does all five)

proc lane_fail {message} {
    puts stderr "lane: $message"
    exit 1
}

proc lane_need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        lane_fail "$name is not set (the lane runs under signoff, or with these set by hand)"
    }
    return $::env($name)
}

proc lane_env {name default} {
    expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default}
}

# CPU seconds used so far by the lane's finished child processes (Linux /proc; -1 where it can't be read).
proc lane_child_cpu {} {
    if {[catch {
        set handle [open /proc/self/stat]
        set stat [read $handle]
        close $handle
        set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
        set ticks 100
        catch {set ticks [exec getconf CLK_TCK]}
        set cpu [expr {double([lindex $fields 13] + [lindex $fields 14]) / $ticks}]
    }]} {
        return -1
    }
    return $cpu
}

proc lane_exec {log args} {
    # Run a command, its output to log; a non-zero exit fails the lane.
    if {[catch {exec {*}$args >& $log} message]} {
        lane_fail "[lindex $args 0] failed: see $log ($message)"
    }
}

# Simulator settings (docs/lane-cost.md has the runs that chose them).
# - fast: KLU as the linear solver (a direct solver like SPARSE, about a quarter less CPU time on this
#   deck), gear order 2, 2 ps print step and 10 ps maximum step, default tolerances, on the RLGC ladder.
# - reference: the first-cut lane's settings (SPARSE, gear order 2, 2 ps / 10 ps) with reltol = 1e-4, ten
#   times tighter, on the same ladder: the run that the fast settings' figures are held against (the same
#   bit errors, eye within 0.01 UI, energy within 2 %).
proc lane_settings {name} {
    switch -- $name {
        fast {
            return [dict create options "method=gear maxord=2 klu" step 2p maxstep 10p \
                channel bench/parts/channel.sp]
        }
        reference {
            return [dict create options "method=gear maxord=2 reltol=1e-4" step 2p maxstep 10p \
                channel bench/parts/channel.sp]
        }
        default {
            lane_fail "GIQUART_SIM = $name: not a settings name (fast, reference)"
        }
    }
}

# The lane's parameters from the environment, as a dict.
# Timing: the transmitter's bit n occupies [t0 + n*ui, t0 + (n+1)*ui). The compared window starts once bias,
# divider, pipeline and the package's start-up ringing have settled (20 ns: before it the sampler inputs'
# crossings spread up to +-23 ps, after it +-11 ps; docs/lane-cost.md) and ends 4 ns before the last
# bit leaves the transmitter, so that its last words are out of the pipeline. With 308 bits the window is
# 20 to 152 ns: 33 CLK250 cycles, 264 bits compared (at least 254 needed), and it holds the package's
# neighbour step (60 ns) and its release (110 ns).
proc lane_config {} {
    set c [dict create root [pwd] dir [lane_need_env SIGNOFF_DIR] header [lane_need_env SIGNOFF_HEADER] \
        netlist [lane_need_env SIGNOFF_NETLIST] vdd [lane_need_env SIGNOFF_VDD] \
        corner [lane_need_env SIGNOFF_CORNER] codes [lane_env GIQUART_CODES tests/cases/lane_codes.txt] \
        bits [lane_env GIQUART_BITS 308] sim [lane_env GIQUART_SIM fast] \
        ui 500e-12 t0 2e-9 seed 127 w1 20e-9 min_bits 254 eye_threshold 0.02]
    set c [dict merge $c [lane_settings [dict get $c sim]]]
    dict with c {
        set tstop [expr {$t0 + $bits * $ui}]
        set w2 [expr {$tstop - 4e-9}]
    }
    dict set c tstop $tstop
    dict set c w2 $w2
    dict set c python [file join [dict get $c root] .venv bin python]
    if {![file executable [dict get $c python]]} {
        lane_fail "no [dict get $c python]: make venv first"
    }
    foreach part [list rx/rotator.sp rx/giquart_afe.sp [dict get $c channel] bench/parts/package.sp \
                      bench/parts/phases.sp bench/parts/ibias.sp bench/parts/logic_load.sp \
                      [dict get $c codes]] {
        if {![file exists $part]} {
            lane_fail "missing $part"
        }
    }
    return $c
}

# The transmitter's PWL and the rotator control sources, written into the run folder.
proc lane_sources {c} {
    dict with c {
        lane_exec [file join $dir tx.log] $python bench/tx.py --bits $bits --seed $seed --ui $ui --t0 $t0 \
            [file join $dir tx.sp]
        lane_exec [file join $dir codes.log] $python bench/codes.py $codes --corner $corner
        file copy -force [file join $dir codes.log] [file join $dir codes.sp]
    }
}

# giquart_afe's port list in its .subckt order, and its 16 data and edge outputs.
proc lane_ports {} {
    set ports "rxp rxn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ibias"
    foreach r {0 1 2 3} {
        foreach {name count} {se 4 so 4 w 8} {
            for {set i 0} {$i < $count} {incr i} { append ports " $name$r$i" }
        }
    }
    set outs {}
    foreach name {d e} { for {set i 0} {$i < 8} {incr i} { lappend outs $name$i } }
    return [list "$ports [join $outs] clk250 vdd_die vss_die" $outs]
}

# The vectors saved: those the measurement reads, E0's clock (bench/choose_codes.py) and the edge outputs.
proc lane_saved {c} {
    set keep "v(xafe.sp) v(xafe.sn) v(xafe.cke0) v(clk250) v(vdd_die) v(vss_die) i(vsense)"
    foreach name {d e} { for {set i 0} {$i < 8} {incr i} { append keep " v($name$i)" } }
    return $keep
}

# Write the deck lane.sp into the run folder; returns its path.
proc lane_write_deck {c} {
    lassign [lane_ports] ports outs
    set keep [lane_saved $c]
    dict with c {
        set path [file join $dir lane.sp]
        set deck [open $path w]
        puts $deck "* giquart transistor lane, corner $corner: PRBS7 seed $seed, $bits bits at 2 Gb/s ($sim settings)
.include $header
.include $netlist
.include $root/rx/rotator.sp
.include $root/rx/giquart_afe.sp
.include $root/$channel
.include $root/bench/parts/package.sp
.include $root/bench/parts/phases.sp
.include $root/bench/parts/ibias.sp
.include $root/bench/parts/logic_load.sp
.include [file join $dir tx.sp]
.include [file join $dir codes.sp]

* supply: board source, package network (with the neighbours' steps), and a 0 V sense source into the die
Vboard vddb 0 {vdd}
Xpkg vddb vdd_pkg vss_die package
Vsense vdd_pkg vdd_die 0

* far-end transmitter and the 4 cm route with pads
Xtx txp txn tx
Xch txp txn rxp rxn channel
* bench phases and bias current
Xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases
Xib ibias ibias_src

Xafe $ports giquart_afe
"
        foreach out [concat $outs clk250] {
            puts $deck "Xld$out $out vdd_die vss_die logic_load"
        }
        puts $deck "
.options $options
.control
set num_threads=1
set filetype=binary
save $keep
tran $step $tstop 0 $maxstep
rusage all
write [file join $dir lane.raw] $keep
quit
.endc
.end"
        close $deck
    }
    return $path
}

# Run ngspice on the deck in the run folder. ngspice exits 0 even when a run is aborted, so its log is read
# as well; a run that asked for KLU and did not get it fails too (it would be silently slower).
proc lane_run {c} {
    dict with c {
        set log [file join $dir ngspice.log]
        file delete -force [file join $dir lane.raw]
        set cpu0 [lane_child_cpu]
        set wall0 [clock milliseconds]
        catch {exec ngspice -b [file join $dir lane.sp] >& $log}
        set cpu1 [lane_child_cpu]
        set wall [expr {([clock milliseconds] - $wall0) / 1000.0}]
        set handle [open $log]
        set text [read $handle]
        close $handle
        foreach pattern {{[Ee]rror} {aborted} {Timestep too small} {no such vector}} {
            if {[regexp -line "^.*${pattern}.*$" $text line]} {
                lane_fail "ngspice: $line (see $log)"
            }
        }
        if {[regexp {\mklu\M} $options] && ![regexp {Using KLU as Direct Linear Solver} $text]} {
            lane_fail "ngspice did not use KLU (see $log)"
        }
        if {![file exists [file join $dir lane.raw]]} {
            lane_fail "ngspice wrote no lane.raw (see $log)"
        }
        # the run's cost, for docs/lane-cost.md: on stderr and in cost.txt, not a figure
        set note [format "ngspice: %s settings, %d bits, %.0f s wall" $sim $bits $wall]
        if {$cpu0 >= 0 && $cpu1 >= 0} {
            set cpu [expr {$cpu1 - $cpu0}]
            append note [format ", %.0f s CPU, %.2f CPU s a bit" $cpu [expr {$cpu / $bits}]]
        }
        if {[regexp -line {^Transient timepoints = (\d+)} $text -> points]} {
            append note ", $points time points"
        }
        puts stderr "lane: $note"
        set handle [open [file join $dir cost.txt] w]
        puts $handle $note
        close $handle
    }
}

# Measure the raw file (bench/measure/lane_report.py); returns its `name = number` lines.
# The eye's bit boundary at the sampler inputs is taken from their own crossings (no --t0): the channel and
# rx_inbuf delay it from the transmitter's t0 by an amount that moves with the corner.
proc lane_measure {c} {
    set data {}
    for {set i 0} {$i < 8} {incr i} { lappend data "v(d$i)" }
    dict with c {
        if {[catch {exec $python bench/measure/lane_report.py [file join $dir lane.raw] --vdd $vdd \
                --seed $seed --ui $ui --window $w1 $w2 --min-bits $min_bits --clock v(clk250) \
                --data [join $data ,] --eye-pos v(xafe.sp) --eye-neg v(xafe.sn) \
                --eye-threshold $eye_threshold --vsup v(vdd_die),v(vss_die) --isup i(vsense) \
                2>@ stderr} report]} {
            lane_fail "lane_report: $report"
        }
    }
    return $report
}

proc lane_main {} {
    set c [lane_config]
    lane_sources $c
    lane_write_deck $c
    lane_run $c
    puts [lane_measure $c]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lane_main
}
