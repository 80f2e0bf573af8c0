#!/usr/bin/env tclsh
# The giquart model bench at one corner: block simulations, the model's parameters, the loop and the
# statistical eye.
#
# Run by signoff (bench model) from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP set. Every deck runs at the bench's corner
# (the corner's header, then the netlist of the listed cells, then the deck's body after its title line), in
# its own folder under $SIGNOFF_DIR, on one ngspice thread, one at a time and more (at most four) while the machine has an idle core (below):
#   rotator        bench/model/rot_table.sp (the model's rotator table: one sweep up through the 64 codes on
#                  the rotator row deck's circuit), measured by bench/measure/rot_table.py: CK and CKB phase
#                  at each code from the bench phase PH0 at the rotator's pins, INL, DNL, the glitch count
#                  and the edge excursions at the octant boundaries (boundary_excursion_ps);
#   clk_paths      bench/model/clk_paths.sp (three rotators at one code for 12.5 ns, one loaded as the table
#                  deck's, one as ROT2 of giquart_afe, one as the three others): what the table's CK and CKB
#                  phases move by under giquart_afe's loads, and each rotator's pins to its sampler clocks
#                  (the figures in its ngspice.log);
#   supply_m, supply_p  bench/model/supply_gain.sp, two slices side by side (slice.sp in each folder: the die
#                  supply at vdd - 20 mV and vdd + 20 mV), measured together by bench/measure/supply.py --slices
#                  (measure.log in the folder supply): rotator plus clock buffer delay from PH0 at one code an
#                  octant, its gain against VDD, and the currents;
#   sampler_sN     bench/model/sampler_trip.sp (the sampler row deck's circuit, its searches without the
#                  resolve part), one run a mismatch sample N = 1..SAMPLES, each with the corner's header
#                  switched to the kit's mismatch models and seed N: each sample's own trip point and aperture
#                  (sample N stands for the sampler E0 D0 E1 D1 E2 D2 E3 D3, N-1);
#   sampler_noise  bench/model/sampler_noise.sp: the sampler's input-referred noise (.noise, SPARSE);
#   frontend       bench/model/frontend.sp: pulse response at the pads, rx_inbuf's transfer curve and output,
#                  clock buffer delay, front-end noise, with the transmitter of bench/model/frontend_tx.py;
#   rx_load        bench/model/rx_load.sp: the receiver's differential input impedance at the pads (rx_term,
#                  rx_inbuf and its loads, an .ac of under a second), the load of the channel's Network
#                  (model/channel.py; bench/model/channel_eye.py reads it from a run folder);
#   droop          bench/model/droop.sp: the die supply under the neighbours' step, through
#                  bench/parts/package.sp, with the die's decoupling and its mean current (from the frontend
#                  and supply runs).
# Then bench/model/build_params.py turns the runs into the model's parameters (params.json in $SIGNOFF_DIR,
# each value with its run), and bench/model/estimate.py runs the loop on the time-domain lane model at
# +-1000 ppm and the statistical eye, and prints log10_ber and margin_ui (estimates) with every parameter.
# Last, bench/bringup/bringup.py builds the bring-up firmware (fw/) and the logic (rtl/*.sv, Icarus) and runs
# the firmware's gq_bringup through cocotb on the logic closed around the time-domain lane model of these
# parameters at +1000 and -1000 ppm (noise on, seed 1), into $SIGNOFF_DIR/bringup: it prints lock_time_us
# (reset to centred tracking, the worse ppm) and the firmware's own margin from its offset sweep
# (fw_margin_ui, with its codes each side: offsets with no error in the sweep's 1,024 bits each, which
# bounds the error rate there below 2.93e-3 at 95 % confidence, -ln(0.05) / 1024, not 1e-12; bringup.py
# prints that label as a comment under each
# fw_margin_ui line), printed again beside the model's margin_ui with the same label (margin_basis) and
# the name kept (docs read fw_margin_ui); a firmware error status at either ppm
# is printed and leaves lock_time_us without a figure (below: a result, not a failed run). The lower data-rate modes' estimates (estimate.py --modes hr,fr:
# log10_ber_hr, log10_ber_fr for rows tracking_ber_hr and tracking_ber_fr, margin_ui_hr, margin_ui_fr, and
# the check of the channel's Network at 2 Gb/s, channel_check_*) run as their own process from params.json
# on, beside the bring-up and QR's estimate, and are printed after them (modes_estimate_s their wall time).
# Two more side processes from params.json on: at tt the bring-up in HR and FR (bench/bringup/bringup.py
# --modes hr,fr: lock_time_us_hr, lock_time_us_fr, rows reset_to_centred_hr and _fr), at slow the jitter
# tolerance at 10 MHz of the tracking mode that ships (bench/model/jtol.py --short --loops ship:
# jtol_uipp_10mhz, no row).
# With GIQUART_MODEL_PARAMS_ONLY=1 (the transistor lane's first step) it stops after params.json.
# A missing deck, a failed run, an unparsed figure or a missing result fails the bench (exit 1).
# The loop's latency is the logic's, read from its statement in rtl/giquart_logic.sv.

proc fail {message} {
    puts stderr "model: $message"
    # the processes started after params.json end on their own (counts, not seconds): wait for them, so that
    # nothing of this bench still writes into its folder after it has failed
    if {[info exists ::tasks_running]} {
        foreach name $::tasks_running {
            while {![file exists [file join $::dir $name.rc]]} { after 200 }
        }
    }
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set (the model bench runs under signoff, or with these set by hand)"
    }
    return $::env($name)
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A knob set in the environment changes this bench: say so, with its value, in the report. The lane sets
# GIQUART_MODEL_PARAMS_ONLY=1 for its own first step; CI unsets every GIQUART_ variable before signoff runs.
foreach name {GIQUART_MODEL_PARAMS_ONLY} {
    if {[info exists ::env($name)]} {
        puts "# knob $name = '$::env($name)' is set: the bench stops after params.json"
        puts stderr "model: $name = '$::env($name)' is set"
    }
}

set root [pwd]
set dir [need_env SIGNOFF_DIR]
set header [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set corner [need_env SIGNOFF_CORNER]
set process [need_env SIGNOFF_PROCESS]
set vdd [need_env SIGNOFF_VDD]
set temp [need_env SIGNOFF_TEMP]
set samples 8
# The cores this bench may use (nproc follows the process's affinity): no more processes of its own run at once,
# ngspice block runs (at most four: more only crowd a machine on which the lanes run this script beside the model
# bench, docs/lane-cost.md) and the Python and Icarus processes after params.json alike. signoff sets
# OMP_NUM_THREADS=1 for every bench (for the numeric libraries' threads), which nproc would obey too and give 1:
# the affinity is counted without it.
if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores] || ![string is entier -strict [string trim $cores]] || $cores < 1} {
    fail "nproc gave no core count ($cores)"
}
set cores [string trim $cores]
# The bench's share of them: signoff runs as many benches at once as there are cores, and a corner's lane (whose
# first step is this script) and model bench run side by side with the other corners', so the block runs start
# onto idle cores alone: one run always, a second, third or fourth (at most four, at most the cores) only while
# one of the CPUs this process may run on is idle (/proc/stat over the last half second, one start at most each
# second). (Counted first from /proc/loadavg's runnable tasks, the clean-clone CI run of f2a9349: on 2 cores
# under taskset that count holds the other cores' work too.) On a saturated machine the block runs then take
# one slot,
# on an idle one (the faults check, where signoff runs two corners of the converter fault at once) up to four;
# the figures do not depend on the order or the count. Where /proc/stat can't be read, a quarter of the
# cores (two slots on 8, one on 2). In the clean-clone CI run of 5df1b7e (8 cores) the block runs on four
# fixed slots cost 413 / 417 / 555 CPU s in the lanes' first steps (tt / slow / fast) against 324 / 336 / 436 on
# one slot in the run of 33782ca before it: on this machine a process's CPU time grows with the number running
# at once. The processes after params.json take half of the cores (four on 8, one on 2).
set jobs_max [expr {max(1, min(4, $cores))}]
# On four cores or more the model bench's own processes run at a lower priority (nice 10) than the other
# benches: on a machine that signoff keeps busy, the transistor lanes' decks and the flow, which end last, take
# the cores first, and the model bench, shorter, fills what they leave; alone (the faults check) it runs as fast
# as before. The lane's first step (GIQUART_MODEL_PARAMS_ONLY=1), on the lane's critical path, keeps the normal
# priority. On fewer cores every bench waits for the others anyway, and at nice 10 beside the flow's two threads
# the model bench at fast took 21.9 minutes of wall on 2 cores (the clean-clone CI run of f2a9349 under taskset
# -c 0,1; 11.5 in that of e1d6441 at the normal priority), more than half its 40 minutes: there it keeps the
# normal priority.
set params_only [expr {[info exists ::env(GIQUART_MODEL_PARAMS_ONLY)] && $::env(GIQUART_MODEL_PARAMS_ONLY) eq "1"}]
set niced [expr {!$params_only && $cores >= 4}]
set nice [expr {$niced ? {nice -n 10} : {}}]
set jobs [expr {max(1, min(4, $cores / 4))}]
set tail_cores [expr {max(1, min(4, $cores / 2))}]
set python [file join $root .venv bin python]
if {![file executable $python]} {
    fail "no $python: make venv first"
}

# --- every deck the model needs; a missing one fails the bench with what it would have given
set needs {
    bench/model/rot_table.sp    "the rotator table deck: CK/CKB phase at each code (rotator INL, the code's phase)"
    bench/measure/rot_table.py  "the rotator table deck's measurement (per-code phases)"
    bench/measure/rotator.py    "the rotator measurements that the table's uses"
    bench/model/clk_paths.sp    "the clock paths deck: the rotator pins under giquart_afe's loads, each rotator's sampler clock paths"
    bench/measure/supply.py     "the supply deck's measurement (delay and sensitivity per code)"
    bench/model/supply_gain.sp  "the supply gain deck: rotator plus clock buffer delay against VDD (supply-to-phase gain)"
    bench/model/sampler_trip.sp "the sampler trip deck: trip point and aperture per mismatch sample"
    bench/model/sampler_noise.sp "the sampler noise deck: input-referred noise by .noise"
    bench/model/frontend.sp     "the front-end deck: pulse response, rx_inbuf transfer, clock buffer, noise"
    bench/model/frontend_tx.py  "the front-end deck's transmitter"
    bench/model/droop.sp        "the droop deck: the die supply under the neighbours' step"
    bench/model/rx_load.sp      "the receiver load deck: the pads' differential input impedance (the channel's Network)"
    bench/model/build_params.py "the parameters from the runs"
    bench/model/estimate.py     "the loop and the statistical eye"
    model/channel.py            "the channel as a scikit-rf Network (the lower modes' pulse)"
    bench/channel_ac.py         "the bench ladder's .ac (the channel's Network)"
    bench/parts/package.sp      "the package supply network"
    bench/parts/channel.sp      "the channel"
    rtl/giquart_logic.sv        "the logic, whose loop latency the model uses"
    bench/bringup/bringup.py    "the bring-up firmware on the logic and the lane model (lock time, firmware margin)"
    bench/bringup/bringup_run.py "the bring-up bench's cocotb test"
    fw/fw.mk                    "the bring-up firmware's build"
}
foreach {path what} $needs {
    if {![file exists $path]} {
        fail "$path does not exist: the model needs $what"
    }
}

# --- the loop latency, as the logic states it
set rtl [slurp rtl/giquart_logic.sv]
set found [regexp -all -inline {latency_words = ([0-9]+)} $rtl]
if {[llength $found] != 2} {
    fail "rtl/giquart_logic.sv must state its loop latency once as 'latency_words = N' (found [expr {[llength $found] / 2}])"
}
set latency [lindex $found 1]

# --- decks: the header (or a mismatch copy of it), the netlist, the deck's body after its title line
proc deck_body {path} {
    set lines [split [string trimright [slurp $path] "\n"] "\n"]
    if {[llength $lines] < 2} {
        fail "$path: not a deck (no title line and body)"
    }
    while {[regexp -nocase {^\s*\.end\s*$} [lindex $lines end]]} {
        set lines [lrange $lines 0 end-1]
    }
    return [list [lindex $lines 0] [join [lrange $lines 1 end] "\n"]]
}

proc mismatch_header {seed path} {
    # The kit's mismatch section differs from its corner section only in MC_MM_SWITCH=1 (sky130.lib.spice);
    # signoff draws a sample the same way, with .option seed.
    set text [slurp $::header]
    set n [regsub -all -line {^\.param MC_MM_SWITCH=0\s*$} $text ".param MC_MM_SWITCH=1" text]
    if {$n != 1} {
        fail "$::header: expected one '.param MC_MM_SWITCH=0' line to draw a mismatch sample, found $n"
    }
    set n [regsub -all -line {^\.option seed=[0-9]+} $text ".option seed=$seed" text]
    if {$n != 1} {
        fail "$::header: expected one '.option seed=N' line, found $n"
    }
    spit $path "* mismatch sample $seed of the corner's header (written by bench/model.tcl)\n$text"
}

set runs {}
proc add_run {name deck {head ""}} {
    global dir header netlist runs
    set folder [file join $dir $name]
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *] { file delete -force $old }
    if {$head eq ""} { set head $header }
    lassign [deck_body $deck] title body
    spit [file join $folder run.sp] "$title\n* $deck at the bench's corner, written by bench/model.tcl\n.include $head\n.include $netlist\n$body\n.end\n"
    lappend runs $name
    return $folder
}

array set started {}
proc launch {name} {
    set folder [file join $::dir $name]
    set ::started($name) [clock milliseconds]
    exec {*}$::nice sh -c "cd '$folder' && ngspice -b run.sp > ngspice.log 2>&1; echo \$? > ngspice.rc" &
}

proc finished {name} {
    return [file exists [file join $::dir $name ngspice.rc]]
}

proc check_run {name} {
    set folder [file join $::dir $name]
    set log [file join $folder ngspice.log]
    set text [slurp $log]
    foreach pattern {{^\s*[Ee]rror} {aborted} {Timestep too small} {no such vector} {singular matrix}} {
        if {[regexp -line "^.*${pattern}.*$" $text line]} {
            fail "run $name: ngspice: [string trim $line] (see $log)"
        }
    }
    set rc [string trim [slurp [file join $folder ngspice.rc]]]
    if {$rc ne "0"} {
        fail "run $name: ngspice exited $rc (see $log)"
    }
    set seconds [expr {([clock milliseconds] - $::started($name)) / 1000.0}]
    puts "run_${name}_s = [format %.1f $seconds]"
}

# The CPUs this process may run on (/proc/self/status, Cpus_allowed_list: "0-7", "0,1", "2-3,6"), or {}.
proc allowed_cpus {} {
    if {[catch {slurp /proc/self/status} text] || ![regexp -line {^Cpus_allowed_list:\s*(\S+)} $text -> list]} {
        return {}
    }
    set cpus {}
    foreach part [split $list ,] {
        if {[regexp {^([0-9]+)-([0-9]+)$} $part -> lo hi]} {
            for {set c $lo} {$c <= $hi} {incr c} { lappend cpus $c }
        } elseif {[string is entier -strict $part]} {
            lappend cpus $part
        } else {
            return {}
        }
    }
    return $cpus
}
set allowed [allowed_cpus]
# How many of those CPUs were idle over the time since the last call (the sum of each one's idle share, from
# /proc/stat's idle and iowait against its whole time), or -1 where it can't be read or on the first call.
# Counted on this process's own CPUs, so that under taskset (a 2-core machine as CI takes it) the other cores'
# work does not count.
array set cpu_last {}
proc idle_cores {} {
    if {![llength $::allowed] || [catch {slurp /proc/stat} text]} { return -1 }
    set idle 0.0
    set known 1
    foreach c $::allowed {
        if {![regexp -line "^cpu$c\\s+(\[0-9 \]+)\$" $text -> fields]} { return -1 }
        set f [regexp -all -inline {[0-9]+} $fields]
        set total 0
        foreach v [lrange $f 0 7] { incr total $v }
        set id [expr {[lindex $f 3] + [lindex $f 4]}]
        if {[info exists ::cpu_last($c)]} {
            lassign $::cpu_last($c) id0 total0
            if {$total > $total0} { set idle [expr {$idle + double($id - $id0) / ($total - $total0)}] }
        } else {
            set known 0
        }
        set ::cpu_last($c) [list $id $total]
    }
    return [expr {$known ? $idle : -1}]
}
# May another block run start, with `active` of this bench's runs going? The first always; the others onto an
# idle core: at least three quarters of one of this process's CPUs idle over the last half second, judged
# afresh a whole poll after a start (so that the start is in the count), at most jobs_max; the fixed share
# (a quarter of the cores) where /proc/stat can't be read.
set launched_last 0
proc may_launch {active} {
    set idle [idle_cores]
    if {$active == 0} { return 1 }
    if {$active >= $::jobs_max} { return 0 }
    if {$::launched_last} { return 0 }
    if {$idle < 0} { return [expr {$active < $::jobs}] }
    return [expr {$idle >= 0.75}]
}
# Run a list of prepared runs, one start each half second onto the cores that may_launch allows; each run is
# checked as it ends. The most runs seen going at once is kept (model_block_slots).
set slots_seen 0
proc run_all {names} {
    set queue $names
    set active {}
    while {[llength $queue] || [llength $active]} {
        set ::launched_last [expr {[llength $queue] && [may_launch [llength $active]]}]
        if {$::launched_last} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            launch $name
            lappend active $name
            set ::slots_seen [expr {max($::slots_seen, [llength $active])}]
        }
        after 500
        set still {}
        foreach name $active {
            if {[finished $name]} { check_run $name } else { lappend still $name }
        }
        set active $still
    }
}

proc python {log args} {
    if {[catch {exec $::python {*}$args 2>@ stderr} out]} {
        fail "[lindex $args 0] failed: $out"
    }
    if {$log ne ""} { spit $log "$out\n" }
    return $out
}

set t_start [clock milliseconds]

# --- first wave: every block run but the droop, longest first, $jobs job slots (the eight samplers, two supply
# slices, the rotator table, the front end, the sampler noise and the clock paths: 15 runs of some 10 to 50
# CPU s each, the longest the rotator table and the front end; the lanes run this script three at a time beside
# the model bench in CI, so that more slots only crowd the machine: docs/lane-cost.md; the clock paths run, one
# of the shortest, goes last). The droop deck needs the front end's and the supply deck's currents.
set fe [add_run frontend bench/model/frontend.sp]
python [file join $fe tx.log] bench/model/frontend_tx.py [file join $fe tx_frontend.sp]
add_run rotator bench/model/rot_table.sp
add_run clk_paths bench/model/clk_paths.sp
foreach {slice step} {supply_m -1 supply_p 1} {
    set folder [add_run $slice bench/model/supply_gain.sp]
    spit [file join $folder slice.sp] "* this slice's die supply: vdd + sstep x 20 mV (written by bench/model.tcl)\n.param sstep=$step\n"
}
file mkdir [file join $dir supply]
add_run sampler_noise bench/model/sampler_noise.sp
add_run rx_load bench/model/rx_load.sp
set sampler_runs {}
for {set s 1} {$s <= $samples} {incr s} {
    set folder [file join $dir sampler_s$s]
    file mkdir $folder
    mismatch_header $s [file join $dir header_mm$s.spice]
    add_run sampler_s$s bench/model/sampler_trip.sp [file join $dir header_mm$s.spice]
    lappend sampler_runs sampler_s$s
}
run_all [concat rotator frontend sampler_noise $sampler_runs supply_m supply_p clk_paths rx_load]
python [file join $dir rotator measure.log] bench/measure/rot_table.py [file join $dir rotator rot_table.raw] --vdd $vdd
python [file join $dir supply measure.log] bench/measure/supply.py --slices [file join $dir supply_m] \
    [file join $dir supply_p] --vdd $vdd

# --- second wave: the droop, with the die's mean current from the first
set current [python "" bench/model/build_params.py --dir $dir --die-current]
set droop [add_run droop bench/model/droop.sp]
spit [file join $droop die_current.sp] "* the die's mean current, from bench/model/build_params.py --die-current\n.param idie=$current\n"
run_all droop

# --- the parameters and the estimates
set params [file join $dir params.json]
puts [python [file join $dir build_params.log] bench/model/build_params.py --dir $dir --corner $corner \
    --process $process --vdd $vdd --temp $temp --samples $samples --out $params]
set t_params [clock milliseconds]
# The transistor lane (bench/lane.tcl) runs this script for the parameters alone: it sets
# GIQUART_MODEL_PARAMS_ONLY=1 and uses neither the estimates nor the bring-up, which this bench gives anyway.
if {[info exists ::env(GIQUART_MODEL_PARAMS_ONLY)] && $::env(GIQUART_MODEL_PARAMS_ONLY) eq "1"} {
    puts "model_bench_s = [format %.1f [expr {([clock milliseconds] - $t_start) / 1000.0}]]"
    exit 0
}
# --- after params.json: the bring-up, QR's estimate, the lower modes' estimates and the side processes, each
# a process (or a pool of them) of its own, started in this order as the cores allow (run_tasks below: at most
# $tail_cores processes of this bench at once (its share of the cores, below), counted by each task's pool size), and printed in this order at the end.
#   bringup        bench/bringup/bringup.py: the firmware's gq_bringup on the logic and the time-domain lane model
#                  at +1000 and -1000 ppm (one simulator process a ppm). It comes first: the model's margins are
#                  taken at the data offset that the firmware centred on at each ppm (fw_centre_offset_p1000 /
#                  _m1000), for both of the logic's loops.
#   estimate       bench/model/estimate.py, queued ahead of everything still waiting once the bring-up has ended:
#                  its four loop runs (two loops at two ppm) side by side in up to four Python processes (no
#                  ngspice; 88 s of wall time against 142 s one after another at tt, the same figures): log10_ber
#                  from the specification's loop (row tracking_ber), margin_ui from the tracking mode that the
#                  firmware sets after lock (the stretch row margin_1e12), margin_ui_spec the specification's loop's.
#   estimate_modes the lower data-rate modes (HR 1 Gb/s, FR 500 Mb/s: estimate.py --modes, offset 0, the
#                  specification's loop; their four loop runs up to two at a time), which need no bring-up. First
#                  in that process: the bench ladder's S-parameters (four .ac runs of bench/parts/channel.sp,
#                  about 3 s) with the receiver's load (the rx_load run) as a scikit-rf Network
#                  (model/channel.py), its pads' pulse at 2 Gb/s checked against the front-end transient's
#                  (channel_check_*); the lower modes take the Network's pulses where it agrees within the stated
#                  tolerances, and else model.params.for_mode's (the transient's pulse summed over the mode's
#                  bit), which the printout says.
#   bringup_modes  at tt, the bring-up in the lower modes (bench/bringup/bringup.py --modes hr,fr: gq_bringup in HR
#                  and FR on the logic in that mode and the lane model at the mode's UI, +-1000 ppm, up to two
#                  processes, about 15 s; lock_time_us_hr and lock_time_us_fr, rows reset_to_centred_hr and _fr,
#                  which judge the typical corner alone).
#   jtol           at slow, the jitter tolerance at 10 MHz (bench/model/jtol.py --short --loops ship: QR, the
#                  tracking mode that the firmware sets after lock (LOOP_CFG.HOLDOFF = 1), the loop that ships,
#                  +-1000 ppm, seeds 1 and 2, 600 settling words, a search over two-figure amplitudes;
#                  jtol_uipp_10mhz, the bracket's passing end, no row; one process: 47.6 CPU s for the earlier tracking mode
#                  (build/co/model_slow), 55.3 CPU s for the second-order one (docs/jtol.md, "The model bench's figures")). The
#                  specification's loop's figure beside it (--loops spec, jtol_uipp_10mhz_spec) was tried as a
#                  second process: in a run of this bench at slow (build/co/model_slow_two, the tree of dd5c888) the
#                  two took 56.7 and 56.1 CPU s, 113 in all against the about 60 of the one search they replaced,
#                  so the bench keeps the tracking mode's alone, near that cost; the specification's loop at 10 MHz
#                  (0.20 / 0.21 UI pp) and the whole curve of both loops are make jtol's (docs/jtol.md).
# A firmware error status (bringup.py's exit 2) is a result, not a failed simulation: its status lines are
# printed and the bench goes on without that lock time, so its row has no figure and fails; after such an error
# in QR the estimate runs the specification's loop alone at offset 0 (log10_ber keeps its row; margin_ui, which
# needs the firmware's offset, has no figure). A failed build or simulation (exit 1) fails the bench.
array set task_weight {}
array set task_cmd {}
array set task_started {}
set task_queue {}
set tasks_running {}
set tasks_done {}
proc task_add {name weight cmd {front 0}} {
    set ::task_weight($name) $weight
    set ::task_cmd($name) $cmd
    set base [file join $::dir $name]
    foreach ext {.log .log.err .rc .end} { file delete -force $base$ext }
    if {$front} { set ::task_queue [linsert $::task_queue 0 $name] } else { lappend ::task_queue $name }
}
proc task_launch {name} {
    set base [file join $::dir $name]
    set ::task_started($name) [clock milliseconds]
    exec {*}$::nice sh -c "'[join $::task_cmd($name) {' '}]' > '$base.log' 2> '$base.log.err'; rc=\$?; date +%s%3N > '$base.end'; echo \$rc > '$base.rc'" &
    lappend ::tasks_running $name
}
proc task_finished {name} {
    set rc [file join $::dir $name.rc]
    return [expr {[file exists $rc] && [string trim [slurp $rc]] ne ""}]
}
# Start queued tasks in their order while the head fits in the free cores (a task larger than the machine
# runs alone), and move the finished ones to tasks_done; returns the names that finished in this call.
proc task_step {} {
    set ended {}
    set still {}
    foreach name $::tasks_running {
        if {[task_finished $name]} { lappend ended $name; lappend ::tasks_done $name } else { lappend still $name }
    }
    set ::tasks_running $still
    while {[llength $::task_queue]} {
        set busy 0
        foreach name $::tasks_running { incr busy $::task_weight($name) }
        set head [lindex $::task_queue 0]
        if {$busy > 0 && $busy + $::task_weight($head) > $::tail_cores} { break }
        set ::task_queue [lrange $::task_queue 1 end]
        task_launch $head
    }
    return $ended
}
# Run the queue until the task `name` has finished (every task when name is ""), starting others as cores free.
proc run_tasks {{name ""}} {
    while 1 {
        task_step
        if {$name ne "" && $name in $::tasks_done} { return }
        if {$name eq "" && ![llength $::tasks_running] && ![llength $::task_queue]} { return }
        after 200
    }
}
# one finished task's {rc output seconds}; its own wall time from its start to its end
proc task_result {name} {
    set base [file join $::dir $name]
    set ended [string trim [slurp $base.end]]
    if {![string is entier -strict $ended]} { fail "$base.end: no end time from $name" }
    return [list [string trim [slurp $base.rc]] [string trimright [slurp $base.log] "\n"] \
        [expr {($ended - $::task_started($name)) / 1000.0}]]
}
proc task_err {name} { string trim [slurp [file join $::dir $name.log.err]] }
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
        fail "no '$name = ...' line in the output that should hold it"
    }
    return $value
}

set pool2 [expr {min(2, $tail_cores)}]
set pool4 [expr {min(4, $tail_cores)}]
task_add bringup $pool2 [list $python bench/bringup/bringup.py $params --out [file join $dir bringup] --seed 1 \
    --jobs $pool2]
task_add estimate_modes $pool2 [list $python bench/model/estimate.py $params --loop-latency-words $latency \
    --modes hr,fr --jobs $pool2 --channel bench-ladder --rx-load [file join $dir rx_load rx_load.txt] \
    --channel-dir [file join $dir channel_ac] --out [file join $dir estimate_modes.json]]
if {$corner eq "tt"} {
    task_add bringup_modes $pool2 [list $python bench/bringup/bringup.py $params --out [file join $dir bringup_modes] \
        --seed 1 --modes hr,fr --jobs $pool2]
}
if {$corner eq "slow"} {
    task_add jtol 1 [list $python bench/model/jtol.py --short $params --loops ship --loop-latency-words $latency]
}

# --- the bring-up first; then QR's estimate at its offsets, ahead of what still waits
run_tasks bringup
lassign [task_result bringup] rc bringup bringup_s
set fw_ok 1
if {$rc eq "2"} {
    set fw_ok 0
    puts stderr [task_err bringup]
} elseif {$rc ne "0"} {
    fail "bench/bringup/bringup.py failed: [task_err bringup]"
}
spit [file join $dir bringup.log] "$bringup\n"
set offsets {}
if {$fw_ok} {
    foreach tag {p1000 m1000} {
        lappend offsets "--fw-offset" "$tag:[figure $bringup fw_centre_offset_$tag]"
    }
}
task_add estimate $pool4 [list $python bench/model/estimate.py $params --loop-latency-words $latency {*}$offsets \
    --jobs $pool4 --out [file join $dir estimate.json]] 1
run_tasks
set t_tasks_end [clock milliseconds]

# --- the results, in the order above; a failed run fails the bench
puts $bringup
puts "bringup_s = [format %.1f $bringup_s]"
if {!$fw_ok} {
    puts "# bring-up: the firmware returned an error (its status above, bench/bringup/bringup.py's message on stderr): no lock_time_us, and the estimates at offset 0 with the specification's loop alone"
}
lassign [task_result estimate] rc estimate estimate_s
if {$rc ne "0"} { fail "bench/model/estimate.py failed: [task_err estimate]" }
spit [file join $dir estimate.log] "$estimate\n"
puts $estimate
puts "estimate_s = [format %.1f $estimate_s]"
if {$fw_ok} {
    puts "# margins: margin_ui = [figure $estimate margin_ui] (the tracking mode) and margin_ui_spec =\
[figure $estimate margin_ui_spec] (the specification's loop): the model's statistical eye at 1e-12, the worst data\
sampler and ppm, at the firmware's offsets [figure $bringup fw_centre_offset_p1000] / [figure $bringup fw_centre_offset_m1000]\
(+1000 / -1000 ppm); fw_margin_ui = [figure $bringup fw_margin_ui] (margin_basis: 0 errors in\
[figure $bringup sweep_bits_per_offset] bits a point, an error rate below\
[format %.2e [expr {-log(0.05) / [figure $bringup sweep_bits_per_offset]}]] at 95 % confidence, not 1e-12; the firmware's offset sweep on\
the logic and the time-domain model, the smaller side, the worse ppm: [figure $bringup fw_margin_low_codes] /\
[figure $bringup fw_margin_high_codes] codes low / high)"
}
lassign [task_result estimate_modes] rc modes_out modes_s
if {$rc ne "0"} { fail "bench/model/estimate.py --modes failed: [task_err estimate_modes]" }
foreach name {log10_ber_hr log10_ber_fr margin_ui_hr margin_ui_fr} {
    figure $modes_out $name
}
puts $modes_out
puts "modes_estimate_s = [format %.1f $modes_s]"
if {"jtol" in $tasks_done} {
    lassign [task_result jtol] rc out jtol_s
    if {$rc ne "0" && $rc ne "2"} { fail "bench/model/jtol.py --short failed: [task_err jtol]" }
    # exit 2: a result (the estimate above 1e-12 at every amplitude tried: no tolerance), printed as it is
    if {$rc eq "0"} { figure $out jtol_uipp_10mhz }
    puts $out
    puts "jtol_s = [format %.1f $jtol_s]"
} else {
    puts "# jtol_uipp_10mhz: the jitter tolerance runs at the slow corner alone (docs/jtol.md); none at $corner"
}
if {"bringup_modes" in $tasks_done} {
    lassign [task_result bringup_modes] rc out bm_s
    if {$rc ne "0" && $rc ne "2"} { fail "bench/bringup/bringup.py --modes hr,fr failed: [task_err bringup_modes]" }
    puts $out
    puts "bringup_modes_s = [format %.1f $bm_s]"
    if {$rc eq "2"} {
        puts "# bring-up in HR/FR: the firmware returned an error status in a mode (above): that mode prints no lock time"
    }
} else {
    puts "# bring-up in HR and FR: run at the typical corner alone (rows reset_to_centred_hr and _fr); none at $corner"
}
puts "model_cores = $cores"
puts "model_nice = [expr {$niced ? 10 : 0}]"
puts "model_block_slots = $slots_seen"
puts "model_tail_cores = $tail_cores"
puts "tail_s = [format %.1f [expr {([clock milliseconds] - $t_params) / 1000.0}]]"
puts "model_bench_s = [format %.1f [expr {([clock milliseconds] - $t_start) / 1000.0}]]"
