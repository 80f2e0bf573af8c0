#!/usr/bin/env tclsh
# The giquart transistor lane at one corner: the model bench's script going on to the whole transistor deck.
#
# At the bench's corner, in turn (each in the run folder; any step that fails fails the lane, exit 1):
#   1. the model bench (bench/model.tcl) as a subprocess, with SIGNOFF_DIR set to model/ in the run folder
#      and the corner's other SIGNOFF_* variables: its block simulations and the model's params.json (it stops
#      there: GIQUART_MODEL_PARAMS_ONLY=1);
#   2. the logic on the model (bench/logic/lock_codes.py on model/params.json, in logic/): giquart_logic in
#      Icarus until its sequencer says locked; the code it then holds and the RTL's own rotator controls at
#      it (logic/lock_codes.json);
#   3. the transistor deck: PRBS7 at 2 Gb/s from the bench transmitter (bench/tx.py) through the channel
#      part into giquart_afe, fed from the board through the package part (with the neighbouring lanes'
#      current steps), the bench phases and the bias current; the rotator controls are the logic's
#      (bench/codes.py --lock). D0..D7 are read at CLK250 and compared with the sent PRBS7; the eye is
#      measured at the sampler inputs (at 0 V and at the samplers' +-20 mV) and the energy from the die
#      supply (bench/measure/lane_report.py);
#   4. the sampling margin on the model and on the transistor run, compared (bench/model/margin.py);
#   5. the transistor run's D0..D7 (and E0..E7) at CLK250 in the compared window replayed into the RTL at the
#      lane's code and offset (bench/logic/lane_replay.py: giquart_logic in Icarus, the loop off, the code
#      forced): the logic's data output against PRBS7, bits counted (replay_bits, replay_bit_errors,
#      replay_port_mismatches against the samples themselves, replay_words, replay_flagged). No ngspice:
#      the raw file of step 3 is read again. A replay that fails fails the lane.
#
# Run by signoff (bench lane) with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_CORNER
# (and SIGNOFF_PROCESS, SIGNOFF_TEMP for the model bench) set, from the project's root. Prints (name = number)
# bits_checked, bit_errors, eye_width_ui, eye_width_20mv_ui (and its two sides), energy_pj_per_bit, the code
# used (lane_code, lane_offset, lock_time_words), model_margin_ui, transistor_margin_ui (and their parts)
# and margin_error_pct; the replay's figures (replay_*, step 5); instant_skew_ps (the worst deviation of the eight sampling instants' spacing from
# 250 ps, at the sampler CLK pins; no row) with its extremes.
# Optional environment: GIQUART_SIM (simulator settings: fast, the default, or another of lane_settings),
# GIQUART_BITS (overrides the settings' bit count). GIQUART_CODES (a code file, bench/codes.py's format)
# runs step 3 alone on that file's codes, for hand runs of the deck's cost: no model, no logic, no margin,
# no replay.
# GIQUART_TX_CM (volts, 0.8 to 1.6) sets the far-end transmitter's common mode for the input common-mode runs
# (make lane-cm); the bench's own is 1.2 V.
# GIQUART_TX_VPPD (Vppd into a matched load, 0.01 to 2) sets the far-end transmitter's swing for the input
# sensitivity run (make lane-sens, docs/interfaces.md); the bench's own is 1.45 Vppd. The model bench's front end
# runs at 1.45 Vppd, so another swing needs GIQUART_PARAMS, a params file made at that swing (its tx_vppd_v
# equal to it: bench/interfaces/clk_table.py --vppd), or GIQUART_CODES (the deck alone).
# GIQUART_MODE (qr, the bench's own; hr or fr: make lane-hr, lane-fr) runs the lane at a lower data rate
# (model/modes.py): the transmitter at the mode's UI (1 ns at 1 Gb/s, 2 ns at 500 Mb/s; the same 30 ps edges,
# PRBS7) for the mode's bit count (lane_mode), the logic locking in that mode (lock_codes.py --mode) or a code
# file's codes for it, the bits read from the mode's data samples of D0..D7 (HR D1, D3, D5, D7; FR D3, D7),
# the eye folded on the mode's UI over its data samplers' slots, the energy over the mode's bits
# (lane_report.py --mode). Step 4 is the quarter rate's alone (bench/model/margin.py reads the four data
# samplers at 2 Gb/s): in HR and FR it is not done, and the report says so.
# GIQUART_PARAMS (a model params file, model/params.py, of the lane's corner) takes the place of step 1 for
# hand runs: the model bench does not run and that file's parameters feed the logic and the margin.
#
# The steps are procs so that a script can source this file (nothing runs then) and call them in turn:
#   lane_config -> lane_model -> lane_logic -> lane_sources -> lane_write_deck -> lane_run -> lane_measure
#   -> lane_margin -> lane_replay   (lane_main does them all)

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

# The last non-empty line of a log (what a failed step said last), or "no output".
proc lane_last_line {log} {
    set last "no output"
    catch {
        set handle [open $log]
        foreach line [split [read $handle] "\n"] {
            if {[string trim $line] ne ""} { set last [string trim $line] }
        }
        close $handle
    }
    return $last
}

# One line of the run's cost, on stderr and appended to cost.txt (not a figure).
proc lane_cost {c note} {
    puts stderr "lane: $note"
    set handle [open [file join [dict get $c dir] cost.txt] a]
    puts $handle $note
    close $handle
}

# Simulator settings, by name (docs/lane-cost.md has the runs that chose them and their figures).
#   options  the deck's .options line;  step, maxstep  tran's print step and maximum step;
#   channel  the channel part;  phases  the bench phases' part and its subcircuit;
#   w1  start of the compared window;  bits  bits sent.
# - first_cut: the first-cut lane's settings (SPARSE, the direct solver ngspice uses unless told; gear
#   order 2; 2 ps / 10 ps; default tolerances; the 40-section RLGC ladder; 20 ns of settling, 308 bits).
# - reference: first_cut with reltol = 1e-4, ten times tighter: the run that the fast settings' figures
#   are held against (the same bit errors, eye within 0.01 UI, energy within 2 %). It stays on SPARSE: on
#   KLU its start fails (docs/failures/lanecost-ref-klu-start.md).
# - klu: first_cut on KLU.
# - fast10 (the bench's default until 2026-12-21): KLU, gear order 2, 2 ps / 10 ps, default tolerances, on
#   the vector-fitted channel (bench/parts/channel_fit.sp, 10 fF states), the PULSE phases
#   (bench/parts/phases.sp), 16 ns of settling and 300 bits (264 compared, the window 16 to 148 ns). The
#   settling: the sampler inputs' crossings differ from those of the same bits two PRBS7 periods later by up
#   to 7 ps at 10-14 ns, 5 ps at 14-18 ns and 2.7 ps at 18-22 ns; the eye over 16-148 ns is 0.002 UI below
#   the one over 20-152 ns, over 12-144 ns 0.009 UI below.
# - trap, step20: fast10 with the trapezoidal rule, or with a 20 ps maximum step (tried, not taken: with the
#   PULSE phases' breakpoints neither saved more than the machine's run-to-run spread).
# - bsrc, bsrc_trap: fast10 with the phases as behavioural sources (bench/parts/phases_fn.sp, the same
#   trapezoids without breakpoints), on gear order 2 or on the trapezoidal rule: the steps toward fast.
# - fast (the bench's default): KLU, the trapezoidal rule, 2 ps / 15 ps, default tolerances, the vector-
#   fitted channel, the phases as behavioural sources, 16 ns of settling and 300 bits (the window 16 to
#   148 ns). The PULSE phases' sixteen corners every 2 ns were breakpoints, after each of which ngspice
#   restarts at order one and a tenth of the last step: on fast10 at tt 3,677 of the 4,397 steps under 5 ps
#   followed a phase corner. Without them (bsrc) the time points fell by 16 %; with the trapezoidal rule
#   (bsrc_trap) 90 % of the steps were the 10 ps maximum, the rest after the transmitter's corners, so the
#   maximum step set the cost. At 15 ps the Newton iterations are 31 % fewer than fast10's at tt and slow,
#   and the figures hold: eye -0.0015 / -0.0013 UI, eye at +-20 mV -0.0023 / -0.0021 UI, energy +0.03 /
#   -0.04 %, transistor margin -0.0012 / +0.0002 UI, margin error -0.27 / -0.05 points at tt / slow (runs
#   build/co/base_tt, bsrc_tt, bsrc_trap_tt, bsrc_trap15_tt, base_slow and bsrc_trap15_slow; extracted
#   rotators, the other blocks their schematics; the lane-cost document, the section on the bench phases
#   without breakpoints). The transmitter keeps its PWL corners: its 30 ps edges are hit exactly.
# - converged, converged_gear: fast at a 5 ps maximum step (the trapezoidal rule, or gear order 2): the
#   runs that the default is judged against (a step of a sixth of the transmitter's 30 ps edges; fast10 and
#   first_cut, at 10 ps, are no converged reference). GIQUART_SIM=converged. Against converged at tt (the
#   clean-clone CI run of d3cb5f4's lane model parameters, code 1, offset 0; run build/co/lane_conv,
#   2026-12-22, extracted rotators, the other blocks their schematics) the default gives the same 0 errors
#   in 264 bits, the eye 0.0003 UI and the eye at +-20 mV 0.0004 UI narrower, the energy +0.05 %, the
#   transistor margin -0.00004 UI, the margin error -0.01 points, at 0.43 of its CPU (698 against 1,614 s,
#   build/co/lane_fast beside it, every figure equal to the CI run's); converged_gear (build/co/lane_convgear)
#   agrees with converged within 0.0004 UI on the eyes and 0.0005 UI on the transistor margin;
#   the lane-cost document, the section on the front-end deck and the lane against converged runs.
proc lane_settings {name} {
    set ladder bench/parts/channel.sp
    set fit bench/parts/channel_fit.sp
    set pulse {bench/parts/phases.sp phases}
    set behav {bench/parts/phases_fn.sp phases_fn}
    set table [dict create \
        first_cut [dict create options "method=gear maxord=2" step 2p maxstep 10p channel $ladder \
                       phases $pulse w1 20e-9 bits 308] \
        reference [dict create options "method=gear maxord=2 reltol=1e-4" step 2p maxstep 10p \
                       channel $ladder phases $pulse w1 20e-9 bits 308] \
        klu       [dict create options "method=gear maxord=2 klu" step 2p maxstep 10p channel $ladder \
                       phases $pulse w1 20e-9 bits 308] \
        fast10    [dict create options "method=gear maxord=2 klu" step 2p maxstep 10p channel $fit \
                       phases $pulse w1 16e-9 bits 300] \
        trap      [dict create options "method=trap klu" step 2p maxstep 10p channel $fit \
                       phases $pulse w1 16e-9 bits 300] \
        step20    [dict create options "method=gear maxord=2 klu" step 2p maxstep 20p channel $fit \
                       phases $pulse w1 16e-9 bits 300] \
        bsrc      [dict create options "method=gear maxord=2 klu" step 2p maxstep 10p channel $fit \
                       phases $behav w1 16e-9 bits 300] \
        bsrc_trap [dict create options "method=trap klu" step 2p maxstep 10p channel $fit \
                       phases $behav w1 16e-9 bits 300] \
        fast      [dict create options "method=trap klu" step 2p maxstep 15p channel $fit \
                       phases $behav w1 16e-9 bits 300] \
        converged [dict create options "method=trap klu" step 2p maxstep 5p channel $fit \
                       phases $behav w1 16e-9 bits 300] \
        converged_gear [dict create options "method=gear maxord=2 klu" step 2p maxstep 5p channel $fit \
                       phases $behav w1 16e-9 bits 300] \
    ]
    if {![dict exists $table $name]} {
        lane_fail "GIQUART_SIM = $name: not a settings name ([join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# A data-rate mode's transmitter (model/modes.py): ui, the rate's name for the deck's title, and the bits sent in
# a lower mode (QR sends the settings' bits). A lower mode sends bits enough that the compared window (16 ns to
# 4 ns before the end, as in QR: the settling and the pipeline are times, not bits) holds 264 of the mode's
# bits, as QR's does: 66 CLK250 cycles of four in HR (284 bits, 286 ns: 264 compared), 133 of two in FR
# (274 bits, 550 ns: 266 compared).
proc lane_mode {name} {
    set table [dict create \
        qr [dict create ui 500e-12 rate "2 Gb/s" bits ""] \
        hr [dict create ui 1e-9 rate "1 Gb/s" bits 284] \
        fr [dict create ui 2e-9 rate "500 Mb/s" bits 274] \
    ]
    if {![dict exists $table $name]} {
        lane_fail "GIQUART_MODE = $name: not a mode ([join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# The lane's parameters from the environment, as a dict.
# Timing: the transmitter's bit n occupies [t0 + n*ui, t0 + (n+1)*ui). The compared window starts at w1,
# once bias, divider, pipeline and the package's start-up ringing have settled (docs/lane-cost.md), and
# ends 4 ns before the last bit leaves the transmitter, so that its last words are out of the pipeline. It
# must hold at least 254 bits and the package's neighbour step (60 ns) and its release (110 ns).
proc lane_config {} {
    # A knob set in the environment changes this bench: say so, with its value, in the report (CI unsets
    # every GIQUART_ variable before signoff runs the benches).
    foreach name {GIQUART_SIM GIQUART_BITS GIQUART_CODES GIQUART_TX_CM GIQUART_TX_VPPD GIQUART_MODE GIQUART_PARAMS} {
        if {[info exists ::env($name)]} {
            puts "# knob $name = '$::env($name)' is set: not the bench's own settings, so not a sign-off figure"
            puts stderr "lane: $name = '$::env($name)' is set (not the bench's own settings)"
        }
    }
    set c [dict create root [pwd] dir [lane_need_env SIGNOFF_DIR] header [lane_need_env SIGNOFF_HEADER] \
        netlist [lane_need_env SIGNOFF_NETLIST] vdd [lane_need_env SIGNOFF_VDD] \
        corner [lane_need_env SIGNOFF_CORNER] codes [lane_env GIQUART_CODES ""] \
        sim [lane_env GIQUART_SIM fast] t0 2e-9 seed 127 min_bits 254 eye_threshold 0.02 \
        mode [lane_env GIQUART_MODE qr] params_file [lane_env GIQUART_PARAMS ""]]
    set c [dict merge $c [lane_settings [dict get $c sim]]]
    set m [lane_mode [dict get $c mode]]
    dict set c ui [dict get $m ui]
    dict set c rate [dict get $m rate]
    if {[dict get $c mode] ne "qr"} {
        dict set c bits [dict get $m bits]
    }
    dict set c bits [lane_env GIQUART_BITS [dict get $c bits]]
    set cm [lane_env GIQUART_TX_CM 1.2]
    if {![string is double -strict $cm] || $cm < 0.8 || $cm > 1.6} {
        lane_fail "GIQUART_TX_CM = '$cm': not a common mode from 0.8 to 1.6 V"
    }
    if {$cm != 1.2 && [dict get $c codes] eq ""} {
        lane_fail "GIQUART_TX_CM = $cm needs GIQUART_CODES (the deck alone): the model's front end runs at 1.2 V"
    }
    dict set c tx_cm $cm
    set vppd [lane_env GIQUART_TX_VPPD 1.45]
    if {![string is double -strict $vppd] || $vppd < 0.01 || $vppd > 2.0} {
        lane_fail "GIQUART_TX_VPPD = '$vppd': not a swing from 0.01 to 2 Vppd"
    }
    if {$vppd != 1.45} {
        if {[dict get $c codes] eq "" && [dict get $c params_file] eq ""} {
            lane_fail "GIQUART_TX_VPPD = $vppd needs GIQUART_PARAMS (a params file made at that swing) or GIQUART_CODES: the model bench's front end runs at 1.45 Vppd"
        }
        if {[dict get $c codes] eq ""} {
            set pf [dict get $c params_file]
            if {[catch {open $pf} handle]} {
                lane_fail "GIQUART_PARAMS = $pf: $handle"
            }
            set text [read $handle]
            close $handle
            if {![regexp {"tx_vppd_v":\s*([-+0-9.eE]+)} $text -> made] || abs($made - $vppd) > 1e-9} {
                lane_fail "GIQUART_TX_VPPD = $vppd: the params file $pf was not made at that swing (its tx_vppd_v: [expr {[info exists made] ? $made : {none}}])"
            }
        }
    }
    dict set c tx_vppd $vppd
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
    set parts [list rx/giquart_afe.sp [dict get $c channel] bench/parts/package.sp \
                   [lindex [dict get $c phases] 0] bench/parts/ibias.sp bench/parts/logic_load.sp bench/codes.py \
                   bench/tx.py bench/measure/lane_report.py]
    if {[dict get $c codes] eq "" && [dict get $c params_file] ne ""} {
        # the logic (and in QR the comparison) on a given params file: no model bench
        lappend parts bench/logic/lock_codes.py bench/model/margin.py bench/logic/lane_replay.py \
            [dict get $c params_file]
    } elseif {[dict get $c codes] eq ""} {
        # the whole bench: the model, the logic, the comparison and the replay must all be there
        lappend parts bench/model.tcl bench/logic/lock_codes.py bench/model/margin.py bench/logic/lane_replay.py
        lane_need_env SIGNOFF_PROCESS
        lane_need_env SIGNOFF_TEMP
    } else {
        lappend parts [dict get $c codes]
    }
    foreach part $parts {
        if {![file exists $part]} {
            lane_fail "missing $part"
        }
    }
    file delete -force [file join [dict get $c dir] cost.txt]
    return $c
}

# Step 1: the model bench at the lane's corner, in model/ of the run folder, as far as its params.json (the
# lane uses neither its estimates nor its bring-up: GIQUART_MODEL_PARAMS_ONLY=1); returns the params' path.
proc lane_model {c} {
    if {[dict get $c params_file] ne ""} {
        lane_cost $c "model bench: not run; the parameters of [dict get $c params_file] (GIQUART_PARAMS)"
        return [dict get $c params_file]
    }
    dict with c {
        set mdir [file join $dir model]
        file mkdir $mdir
        set log [file join $dir model.log]
        set cpu0 [lane_child_cpu]
        set wall0 [clock milliseconds]
        if {[catch {exec env SIGNOFF_DIR=$mdir GIQUART_MODEL_PARAMS_ONLY=1 tclsh bench/model.tcl >& $log}]} {
            lane_fail "the model bench (bench/model.tcl) failed: [lane_last_line $log] (see $log)"
        }
        set params [file join $mdir params.json]
        if {![file exists $params]} {
            lane_fail "the model bench wrote no $params (see $log)"
        }
        lane_cost $c [format "model bench: %.0f s wall, %.0f s CPU" \
            [expr {([clock milliseconds] - $wall0) / 1000.0}] [expr {[lane_child_cpu] - $cpu0}]]
    }
    return $params
}

# Step 2: the logic on the model until locked, in logic/ of the run folder; returns a dict of the lock file,
# the code and offset it held and its lock time (from the script's `name = number` lines).
proc lane_logic {c params} {
    dict with c {
        set ldir [file join $dir logic]
        set log [file join $dir logic.log]
        set cpu0 [lane_child_cpu]
        set wall0 [clock milliseconds]
        set how {}
        if {$mode ne "qr"} {
            set how [list --mode $mode]
        }
        if {[catch {exec $python bench/logic/lock_codes.py $params --out $ldir {*}$how >& $log}]} {
            lane_fail "the logic gave no code (bench/logic/lock_codes.py): [lane_last_line $log] (see $log)"
        }
        set lock [file join $ldir lock_codes.json]
        if {![file exists $lock]} {
            lane_fail "the logic wrote no $lock (see $log)"
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        set held [dict create lock $lock]
        foreach name {code offset lock_time_words} {
            if {![regexp -line "^$name = (-?\\d+)\\s*\$" $text -> value]} {
                lane_fail "bench/logic/lock_codes.py printed no '$name = N' (see $log)"
            }
            dict set held $name $value
        }
        lane_cost $c [format "logic on the model: %.0f s wall, %.0f s CPU; code %d, offset %d" \
            [expr {([clock milliseconds] - $wall0) / 1000.0}] [expr {[lane_child_cpu] - $cpu0}] \
            [dict get $held code] [dict get $held offset]]
    }
    return $held
}

# The transmitter's PWL and the rotator control sources, written into the run folder: the logic's own
# controls from its lock file (held, from lane_logic), or a code file's codes (GIQUART_CODES, hand runs).
proc lane_sources {c {held ""}} {
    dict with c {
        lane_exec [file join $dir tx.log] $python bench/tx.py --bits $bits --seed $seed --ui $ui --t0 $t0 \
            --cm $tx_cm --vppd $tx_vppd [file join $dir tx.sp]
        set how {}
        if {$mode ne "qr"} {
            set how [list --mode $mode]
        }
        if {$held ne ""} {
            lane_exec [file join $dir codes.log] $python bench/codes.py --lock [dict get $held lock] \
                --corner $corner {*}$how
        } elseif {$codes ne ""} {
            lane_exec [file join $dir codes.log] $python bench/codes.py $codes --corner $corner {*}$how
        } else {
            lane_fail "no rotator controls: neither the logic's lock file nor a code file"
        }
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

# The vectors saved: those the measurement reads, the eight sampler clocks (the spacing of the sampling
# instants, lane_report's --instants; E0's for bench/choose_codes.py, the data samplers' for the transistor
# margin, bench/model/margin.py) and the edge outputs.
proc lane_sampler_clocks {} {
    return {v(xafe.cke0) v(xafe.ckd0) v(xafe.cke1) v(xafe.ckd1) v(xafe.cke2) v(xafe.ckd2) v(xafe.cke3)
        v(xafe.ckd3)}
}
proc lane_saved {c} {
    set keep "v(xafe.sp) v(xafe.sn) [join [lane_sampler_clocks]]"
    append keep " v(clk250) v(vdd_die) v(vss_die) i(vsense)"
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
        puts $deck "* giquart transistor lane, corner $corner: PRBS7 seed $seed, $bits bits at $rate ($sim settings)
.include $header
.include $netlist
.include $root/rx/giquart_afe.sp
.include $root/$channel
.include $root/bench/parts/package.sp
.include $root/[lindex $phases 0]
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
Xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 [lindex $phases 1]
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
        # an aborted transient can end early with exit 0 and no message: the raw file must reach tstop
        if {[catch {exec $python -c {import sys; sys.path.insert(0, "bench")
from measure import rawfile
print(float(rawfile.read_raw(sys.argv[1], [])[0][-1]))} [file join $dir lane.raw]} last]} {
            lane_fail "lane.raw does not read: $last"
        }
        if {$last < $tstop * (1 - 1e-6)} {
            lane_fail "ngspice stopped at $last s, before tstop = $tstop s (see $log)"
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
        lane_cost $c $note
    }
}

# Measure the raw file (bench/measure/lane_report.py); returns its `name = number` lines.
# The eye's bit boundary at the sampler inputs is taken from their own crossings (no --t0): the channel and
# rx_inbuf delay it from the transmitter's t0 by an amount that moves with the corner.
proc lane_measure {c} {
    set data {}
    for {set i 0} {$i < 8} {incr i} { lappend data "v(d$i)" }
    dict with c {
        set how {}
        if {$mode ne "qr"} {
            set how [list --mode $mode]
        }
        if {[catch {exec $python bench/measure/lane_report.py [file join $dir lane.raw] --vdd $vdd \
                --seed $seed --ui $ui --window $w1 $w2 --min-bits $min_bits --clock v(clk250) \
                --data [join $data ,] --eye-pos v(xafe.sp) --eye-neg v(xafe.sn) \
                --eye-threshold $eye_threshold --vsup v(vdd_die),v(vss_die) --isup i(vsense) \
                --instants [join [lane_sampler_clocks] ,] {*}$how 2>@ stderr} report]} {
            lane_fail "lane_report: $report"
        }
    }
    return $report
}

# Step 4: the sampling margin on the model and on the transistor run (bench/model/margin.py); returns its
# `name = number` lines (model_margin_ui, transistor_margin_ui, their parts, margin_error_pct).
proc lane_margin {c params held} {
    dict with c {
        if {[catch {exec $python bench/model/margin.py $params --code [dict get $held code] \
                --offset [dict get $held offset] --raw [file join $dir lane.raw] --vdd $vdd \
                --window $w1 $w2 2>@ stderr} report]} {
            lane_fail "margin: $report"
        }
    }
    if {![regexp -line {^margin_error_pct = \S+$} $report]} {
        lane_fail "bench/model/margin.py printed no margin_error_pct"
    }
    return $report
}

# Step 5: the transistor run's samples replayed into the RTL's data output (bench/logic/lane_replay.py, in
# replay/ of the run folder); returns its `name = number` lines.
proc lane_replay {c held} {
    dict with c {
        set rdir [file join $dir replay]
        set log [file join $dir replay.log]
        set cpu0 [lane_child_cpu]
        set wall0 [clock milliseconds]
        if {[catch {exec $python bench/logic/lane_replay.py [file join $dir lane.raw] --vdd $vdd \
                --window $w1 $w2 --code [dict get $held code] --offset [dict get $held offset] --mode $mode \
                --out $rdir 2>@ stderr} report]} {
            lane_fail "lane_replay: $report"
        }
        foreach name {replay_bits replay_bit_errors replay_port_mismatches} {
            if {![regexp -line "^$name = \\d+\$" $report]} {
                lane_fail "bench/logic/lane_replay.py printed no '$name = N'"
            }
        }
        lane_cost $c [format "replay into the RTL: %.0f s wall, %.0f s CPU" \
            [expr {([clock milliseconds] - $wall0) / 1000.0}] [expr {[lane_child_cpu] - $cpu0}]]
    }
    return $report
}

proc lane_main {} {
    set c [lane_config]
    set wall0 [clock milliseconds]
    if {[dict get $c codes] ne ""} {
        puts stderr "lane: the deck alone on the codes of [dict get $c codes] (GIQUART_CODES): no model, no logic, no margin"
        lane_sources $c
        lane_write_deck $c
        lane_run $c
        puts [lane_measure $c]
    } else {
        set params [lane_model $c]
        set held [lane_logic $c $params]
        lane_sources $c $held
        lane_write_deck $c
        lane_run $c
        set report [lane_measure $c]
        if {[dict get $c mode] eq "qr"} {
            set margin [lane_margin $c $params $held]
        } else {
            set margin "# model_margin_ui, transistor_margin_ui: not done in mode [dict get $c mode] (bench/model/margin.py reads the quarter rate's four data samplers)"
            puts stderr "lane: step 4 (the margin on the model and the transistors) is not done in mode [dict get $c mode]"
        }
        set replay [lane_replay $c $held]
        puts $report
        foreach name {code offset} {
            puts "lane_$name = [dict get $held $name]"
        }
        puts "lock_time_words = [dict get $held lock_time_words]"
        puts $margin
        puts $replay
    }
    lane_cost $c [format "whole lane bench: %.0f s wall" [expr {([clock milliseconds] - $wall0) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lane_main
}
