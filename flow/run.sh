#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : stock OpenROAD flow on the sequencer, slack and violations
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow")
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

need() {
    [[ -s $1 ]] || fail "missing or empty $1"
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Yosys and ABC write scratch files under TMPDIR. Two threads are enough for
# forty cells and leave the shared cores to the analog runs.
export TMPDIR=/tmp
export NUM_CORES=2

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "flow failed, log in $work/flow.log"
fi

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.log"; do
    need "$file"
done

# ------------------------------------------------------------------------------
# Router violations
# ------------------------------------------------------------------------------
[[ -f $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"
route_reported=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
route_logged=$(grep -o "Number of violations = [0-9]*" "$logs/5_2_route.log" | tail -n 1 | grep -o "[0-9]*$" || true)
[[ $route_logged =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.log"
route_violations=$(( route_reported > route_logged ? route_reported : route_logged ))

# ------------------------------------------------------------------------------
# Layout rules
# ------------------------------------------------------------------------------
# Density and fill rules are left out. They are judged on the whole die, and
# the filter's top cell receives the fill, not this block.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
    -rd densityRules=false -rd threads=1 \
    -r "$platform/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1 \
    || fail "KLayout DRC failed, log in $work/drc.log"
need "$work/drc.lyrdb"
drc_logged=$(grep -o "Number of DRC errors: [0-9]*" "$work/drc.log" | tail -n 1 | grep -o "[0-9]*$" || true)
[[ $drc_logged =~ ^[0-9]+$ ]] || fail "no error count in $work/drc.log"
drc_items=$(grep -c "<item>" "$work/drc.lyrdb" || true)
drc_violations=$(( drc_items > drc_logged ? drc_items : drc_logged ))

# ------------------------------------------------------------------------------
# Timing, antennas and electrical limits
# ------------------------------------------------------------------------------
# The flow extracts one nominal RC set, which is read at both corners. The hold
# margin that the flow repairs to covers the RC spread left out here.
cat > "$work/timing.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

foreach corner {slow fast} {
    puts "setup_\${corner}_ns [sta::worst_slack -max -corner \$corner]"
    puts "hold_\${corner}_ns [sta::worst_slack -min -corner \$corner]"
}
puts "antenna_nets [check_antennas]"
puts "slew [sta::max_slew_violation_count]"
puts "capacitance [sta::max_capacitance_violation_count]"

# sta::max_fanout_violation_count crashes in this OpenROAD build, so the loads of
# every net are counted here against the limit of 8.
set fanout 0
foreach net [get_nets *] {
    set loads [llength [get_pins -quiet -of_objects \$net -filter "direction == input"]]
    if { \$loads > 8 } { incr fanout }
}
puts "fanout \$fanout"
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
TCL
openroad -exit -no_init -threads 1 "$work/timing.tcl" > "$work/timing.log" 2>&1 \
    || fail "timing session failed, log in $work/timing.log"

declare -A timing
for name in setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns antenna_nets slew capacitance fanout; do
    value=$(awk -v name="$name" '$1 == name { print $2 }' "$work/timing.log" | tail -n 1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $name in $work/timing.log"
    timing[$name]=$value
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# A slack beyond a microsecond means no path was timed at that corner.
slack() {
    awk -v setup="$1" -v hold="$2" 'BEGIN {
        worst = setup < hold ? setup : hold
        if (worst > 1000 || worst < -1000) exit 1
        printf "%.4f\n", worst
    }' || fail "slack out of range (setup $1, hold $2): no path timed"
}
slack_slow=$(slack "${timing[setup_slow_ns]}" "${timing[hold_slow_ns]}")
slack_fast=$(slack "${timing[setup_fast_ns]}" "${timing[hold_fast_ns]}")
violations=$(( route_violations + drc_violations + timing[antenna_nets] + timing[slew] + timing[capacitance] + timing[fanout] ))

echo "route drc ${route_violations}, layout drc ${drc_violations}, antenna nets ${timing[antenna_nets]}," \
     "slew ${timing[slew]}, capacitance ${timing[capacitance]}, fanout ${timing[fanout]}" >&2
echo "setup slack slow ${timing[setup_slow_ns]} ns, fast ${timing[setup_fast_ns]} ns;" \
     "hold slack slow ${timing[hold_slow_ns]} ns, fast ${timing[hold_fast_ns]} ns" >&2
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "violations = $violations"
