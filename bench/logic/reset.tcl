#!/usr/bin/env tclsh
# Bench logic_reset: giquart_logic's reset test in Icarus. Compiles rtl/*.sv (or the folder given as the
# first argument, for tests on a patched copy) with bench/logic/tb_reset.sv, runs it, and prints the figures
# of bench/logic/unknowns.py (unknown_outputs: output bits X or Z at any checkpoint after reset).
# Works in $SIGNOFF_DIR (else build/logic/reset, or the folder given as the second argument); run from the
# project's root. Exits non-zero if a tool fails or the log is garbled.
set rtl [expr {$argc > 0 ? [lindex $argv 0] : "rtl"}]
if {$argc > 1} {
    set out [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    set out build/logic/reset
}
file mkdir $out
set here [file dirname [file normalize [info script]]]
if {[catch {
    set sources [lsort [glob -directory $rtl *.sv]]
    exec iverilog -g2012 -o [file join $out tb_reset.vvp] -s tb_reset [file join $here tb_reset.sv] {*}$sources 2>@stderr
    exec vvp -n [file join $out tb_reset.vvp] > [file join $out tb_reset.log] 2>@stderr
    exec python3 [file join $here unknowns.py] [file join $out tb_reset.log] >@stdout 2>@stderr
} message]} {
    puts stderr "logic_reset: $message"
    exit 1
}
