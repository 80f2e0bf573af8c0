#!/bin/bash
# cts_trial.sh: the clock tree builder alone, with trial CTS_ARGS, on the placement of a finished flow run, to
# compare trees before spending a whole flow run on one (each trial about 15 s on one thread).
#   usage: flow/cts_trial.sh RUN OUT "CTS_ARGS"
#     RUN  a flow run's folder (its results/sky130hd/giquart_logic/base/3_place.odb and objects/)
#     OUT  the trial's folder (emptied first)
# Method: ORFS's own CTS step (do-4_1_cts with this configuration, POST_CTS_TCL left out, so no repair) on a
# copy of RUN's placement; then two openroad sessions on 4_1_cts.odb with the placement's parasitics:
#   - slow (ss, -40 C, 1.60 V, the flow's slow corner), the SDC with the tree built, clocks propagated: the
#     worst path to the rotator controls' ports (their budget counts from clk125 at its port, so the tree's
#     insertion delay comes out of it; the flow's repair adds to this figure later, so compare trials only);
#   - tt: the clock buffers of clk125's main tree (named *clk125*) and their power with the divider's output
#     set toggling (set_power_activity 1.0 on u_div.u_divff/Q, which OpenSTA does not scale to clk125's
#     rate: a relative figure, about 13.6 times the power_mw groups' on build/co/pw1), and every clock
#     buffer and gate by kind.
# Prints one line: "OUT: rot_slack_ns S tree125_buffers N tree125_rel P cells {...}".
set -euo pipefail
RUN=$1; OUT=$2; ARGS=$3
ROOT=$(cd "$(dirname "$0")/.." && pwd)
B=results/sky130hd/giquart_logic/base
[ -f "$RUN/$B/3_place.odb" ] || { echo "cts_trial: no $RUN/$B/3_place.odb" >&2; exit 1; }
rm -rf "$OUT"; mkdir -p "$OUT/$B" "$OUT/logs/sky130hd/giquart_logic/base" "$OUT/reports/sky130hd/giquart_logic/base"
OUT=$(cd "$OUT" && pwd)
cp -a "$RUN/objects" "$OUT/"
for f in 3_place.odb 3_place.sdc clock_period.txt 1_synth.sdc mem.json; do
    [ -f "$RUN/$B/$f" ] && cp -a "$RUN/$B/$f" "$OUT/$B/"
done
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$OUT" NUM_CORES=1 \
    "CTS_ARGS=$ARGS" POST_CTS_TCL= do-4_1_cts > "$OUT/make.log" 2>&1
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cat > "$OUT/slow.tcl" <<EOT
read_liberty $LIB/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_db $OUT/$B/4_1_cts.odb
set ::clock_tree_built 1
source $ROOT/flow/giquart_logic.sdc
set_propagated_clock [all_clocks]
source $FLOW_HOME/platforms/sky130hd/setRC.tcl
estimate_parasitics -placement
set p [lindex [find_timing_paths -path_delay max -to [get_ports {rot_se* rot_so* rot_w*}]] 0]
puts [format "ROT_SLACK %.4f" [get_property \$p slack]]
EOT
cat > "$OUT/tt.tcl" <<EOT
read_liberty $LIB/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $OUT/$B/4_1_cts.odb
set ::clock_tree_built 1
source $ROOT/flow/giquart_logic.sdc
set_propagated_clock [all_clocks]
source $FLOW_HOME/platforms/sky130hd/setRC.tcl
estimate_parasitics -placement
set kinds [dict create]
foreach c [get_cells *] {
    set r [get_property \$c ref_name]
    if {[string match *clkbuf* \$r] || [string match *dlclkp* \$r]} { dict incr kinds \$r }
}
puts "CELLS \$kinds"
set_power_activity -pins [get_pins u_div.u_divff/Q] -activity 1.0 -duty 0.5
set sel {}
foreach c [get_cells -filter "ref_name =~ *clkbuf*"] { if {[string match *clk125* [get_full_name \$c]]} { lappend sel \$c } }
report_power -instances \$sel > $OUT/tree125_power.rpt
set tot 0.0
foreach line [split [read [open $OUT/tree125_power.rpt]] "\n"] {
    if {[llength \$line] == 5 && [string is double -strict [lindex \$line 3]]} { set tot [expr {\$tot + [lindex \$line 3]}] }
}
puts [format "TREE125 %d %.3f" [llength \$sel] [expr {\$tot * 1e3}]]
EOT
openroad -exit -no_init -no_splash -threads 1 "$OUT/slow.tcl" > "$OUT/slow.log" 2>&1
openroad -exit -no_init -no_splash -threads 1 "$OUT/tt.tcl" > "$OUT/tt.log" 2>&1
slack=$(awk '/^ROT_SLACK/{print $2}' "$OUT/slow.log")
tree=$(awk '/^TREE125/{print $2, $3}' "$OUT/tt.log")
cells=$(sed -n 's/^CELLS //p' "$OUT/tt.log")
[ -n "$slack" ] && [ -n "$tree" ] || { echo "cts_trial: a session gave no figure (see $OUT/*.log)" >&2; exit 1; }
set -- $tree
echo "$OUT: rot_slack_ns $slack tree125_buffers $1 tree125_rel $2 cells {$cells}"
