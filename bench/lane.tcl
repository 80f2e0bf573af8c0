#!/usr/bin/env tclsh
# The giquart transistor lane at one corner: writes the deck, runs ngspice (one thread) and measures.
#
# PRBS7 at 2 Gb/s from the bench transmitter (bench/tx.py) through the channel part into giquart_afe, fed
# from the board through the package part (with the neighbouring lanes' current steps), the bench phases and
# the bias current; rotator controls from a code file. The outputs D0..D7 are read at CLK250 and compared
# with the sent PRBS7; the eye is measured at the sampler inputs and the energy from the die supply.
#
# Run by signoff (bench lane) with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set, from the
# project's root. Prints bits_checked, bit_errors, eye_width_ui, energy_pj_per_bit (name = number) and
# exits non-zero when the simulation fails or an output is missing.
# Optional environment: GIQUART_CODES (code file, default tests/cases/lane_codes.txt), GIQUART_BITS.

proc fail {message} {
    puts stderr "lane: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set (the lane runs under signoff, or with these set by hand)"
    }
    return $::env($name)
}

proc run {log args} {
    # Run a command, its output to log; a non-zero exit fails the lane.
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed: see $log ($message)"
    }
}

set root [pwd]
set dir [need_env SIGNOFF_DIR]
set header [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set vdd [need_env SIGNOFF_VDD]
set corner [need_env SIGNOFF_CORNER]
set codes [expr {[info exists ::env(GIQUART_CODES)] ? $::env(GIQUART_CODES) : "tests/cases/lane_codes.txt"}]
set bits [expr {[info exists ::env(GIQUART_BITS)] ? $::env(GIQUART_BITS) : 340}]

set python [file join $root .venv bin python]
if {![file executable $python]} {
    fail "no $python: make venv first"
}
foreach part {rx/rotator.sp rx/giquart_afe.sp bench/parts/channel.sp bench/parts/package.sp
              bench/parts/phases.sp bench/parts/ibias.sp bench/parts/logic_load.sp $codes} {
    if {![file exists [subst $part]]} {
        fail "missing [subst $part]"
    }
}

# Timing: the transmitter's bit n occupies [t0 + n*ui, t0 + (n+1)*ui). The compared window starts once bias,
# divider and pipeline have settled and ends before the last bits leave the pipeline.
set ui 500e-12
set t0 2e-9
set seed 127
set tstop [expr {$t0 + $bits * $ui}]
set w1 20e-9
set w2 [expr {$tstop - 4e-9}]

run [file join $dir tx.log] $python bench/tx.py --bits $bits --seed $seed --ui $ui --t0 $t0 \
    [file join $dir tx.sp]
run [file join $dir codes.log] $python bench/codes.py $codes --corner $corner
file copy -force [file join $dir codes.log] [file join $dir codes.sp]

set ports "rxp rxn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ibias"
foreach r {0 1 2 3} {
    foreach {name count} {se 4 so 4 w 8} {
        for {set i 0} {$i < $count} {incr i} { append ports " $name$r$i" }
    }
}
set outs {}
foreach name {d e} { for {set i 0} {$i < 8} {incr i} { lappend outs $name$i } }
append ports " [join $outs] clk250 vdd_die vss_die"

set deck [open [file join $dir lane.sp] w]
puts $deck "* giquart transistor lane, corner $corner: PRBS7 seed $seed, $bits bits at 2 Gb/s
.include $header
.include $netlist
.include $root/rx/rotator.sp
.include $root/rx/giquart_afe.sp
.include $root/bench/parts/channel.sp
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
set keep "v(xafe.sp) v(xafe.sn) v(xafe.cke0) v(clk250) v(vdd_die) v(vss_die) i(vsense)"
foreach out $outs { append keep " v($out)" }
puts $deck "
.options method=gear maxord=2
.control
set num_threads=1
set filetype=binary
save $keep
tran 2p $tstop 0 10p
write [file join $dir lane.raw] $keep
quit
.endc
.end"
close $deck

# ngspice exits 0 even when a run is aborted, so its log is read as well.
set log [file join $dir ngspice.log]
catch {exec ngspice -b [file join $dir lane.sp] >& $log}
set text [read [set handle [open $log]]]
close $handle
foreach pattern {{[Ee]rror} {aborted} {Timestep too small} {no such vector}} {
    if {[regexp -line "^.*${pattern}.*$" $text line]} {
        fail "ngspice: $line (see $log)"
    }
}
if {![file exists [file join $dir lane.raw]]} {
    fail "ngspice wrote no lane.raw (see $log)"
}

set data {}
foreach out $outs { if {[string index $out 0] eq "d"} { lappend data "v($out)" } }
# The eye's bit boundary at the sampler inputs is taken from their own crossings (no --t0): the channel and
# rx_inbuf delay it from the transmitter's t0 by an amount that moves with the corner.
if {[catch {exec $python bench/measure/lane_report.py [file join $dir lane.raw] --vdd $vdd --seed $seed \
        --ui $ui --window $w1 $w2 --min-bits 254 --clock v(clk250) --data [join $data ,] \
        --eye-pos v(xafe.sp) --eye-neg v(xafe.sn) --vsup v(vdd_die),v(vss_die) \
        --isup i(vsense) 2>@ stderr} report]} {
    fail "lane_report: $report"
}
puts $report
