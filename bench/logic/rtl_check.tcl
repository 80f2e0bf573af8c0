#!/usr/bin/env tclsh
# rtl-check: giquart_logic (rtl/*.sv) through Yosys and Icarus, with no warning allowed.
#   Yosys: read_slang, synth -top giquart_logic, check -assert, then a map to sky130_fd_sc_hd (typical
#          Liberty) for a cell count and area (an estimate before the OpenROAD flow, not the flow's figure);
#   Icarus: iverilog -g2012 -Wall of the top.
# Prints yosys_warnings, iverilog_warnings, generic_cells, flops, cells_sky130hd, area_um2; exits non-zero on a
# warning or a tool failure. Run from the project's root; logs in build/logic/rtl_check.
set out build/logic/rtl_check
file mkdir $out
set env(TMPDIR) /tmp
if {![info exists env(PDK_ROOT)]} {
    puts stderr "rtl_check: PDK_ROOT is not set"
    exit 1
}
set lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set sources [lsort [glob rtl/*.sv]]
set ys [file join $out check.ys]
set f [open $ys w]
puts $f "read_slang [join $sources] --top giquart_logic"
puts $f "synth -top giquart_logic"
puts $f "check -assert"
puts $f "tee -o [file join $out generic_stat.txt] stat"
puts $f "dfflibmap -liberty $lib"
puts $f "abc -liberty $lib"
puts $f "opt_clean"
puts $f "tee -o [file join $out sky130hd_stat.txt] stat -liberty $lib"
close $f
if {[catch {exec yosys -q -l [file join $out yosys.log] -s $ys >@stdout 2>@stderr} message]} {
    puts stderr "rtl_check: yosys failed: $message"
    exit 1
}
if {[catch {exec iverilog -g2012 -Wall -o [file join $out lint.vvp] -s giquart_logic {*}$sources 2>@1} ilog]} {
    puts stderr "rtl_check: iverilog failed: $ilog"
    exit 1
}
proc slurp {path} {
    set h [open $path]
    set text [read $h]
    close $h
    return $text
}
# Yosys's warnings ("Warning: ...") and slang's ("FILE:LINE:COL: warning: ..."); lines from ABC's own scripts
# ("ABC: ...") are ABC's notes on its passes, and slang's summary line counts its warnings itself.
set ywarn 0
foreach line [split [slurp [file join $out yosys.log]] \n] {
    if {[regexp {^Warning:|: warning:} $line] || ([regexp {Build succeeded: \d+ errors, (\d+) warnings} $line -> n] && $n > 0)} {
        puts stderr "yosys: $line"
        incr ywarn
    }
}
set iwarn 0
foreach line [split $ilog \n] {
    if {[string trim $line] ne ""} {
        puts stderr "iverilog: $line"
        incr iwarn
    }
}
set generic [slurp [file join $out generic_stat.txt]]
set mapped [slurp [file join $out sky130hd_stat.txt]]
if {![regexp {(\d+) +cells\n} $generic -> gcells] || ![regexp {Chip area for module '\\giquart_logic': ([0-9.]+)} $mapped -> area]
    || ![regexp {(\d+) +[0-9.E+]+ +cells\n} $mapped -> hdcells]} {
    puts stderr "rtl_check: no cell count in the Yosys statistics"
    exit 1
}
set flops 0
foreach {-> n} [regexp -all -inline {(\d+) +\$_S?DFFE?_[A-Z0-9_]+_\n} $generic] { incr flops $n }
puts "yosys_warnings = $ywarn"
puts "iverilog_warnings = $iwarn"
puts "generic_cells = $gcells"
puts "flops = $flops"
puts "cells_sky130hd = $hdcells"
puts "area_um2 = $area"
exit [expr {$ywarn + $iwarn > 0}]
