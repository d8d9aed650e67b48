#!/usr/bin/env bash
# tupnbl_ctrl through the kit's stock OpenROAD flow, then its route, slack and power figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/tupnbl_ctrl/base
logs=$work/logs/ihp-sg13g2/tupnbl_ctrl/base
libs=$flow_home/platforms/ihp-sg13g2/lib
sdc=$root/flow/tupnbl_ctrl.sdc

fail() {
    echo "error: $*" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work"

# synthesis to detailed route, fill and the flow's RC extraction
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see build/flow/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

# detailed-route violations after the router's last iteration
violations=$(jq -e '."detailedroute__route__drc_errors"' "$logs/5_2_route.json") \
    || fail "no violation count in $logs/5_2_route.json"
antenna=$(jq -e '."detailedroute__antenna__violating__nets"' "$logs/5_2_route.json") \
    || fail "no antenna count in $logs/5_2_route.json"
area=$(jq -e '."finish__design__instance__area__stdcell"' "$logs/6_report.json") \
    || fail "no cell area in $logs/6_report.json"
die=$(jq -e '."finish__design__die__area"' "$logs/6_report.json") \
    || fail "no die area in $logs/6_report.json"

# One session a library, as sign-off times one corner at a time
report() {
    local task=$1 lib=$2 name=$3 out
    out=$(RESULTS="$results" LIBERTY="$libs/sg13g2_stdcell_$lib.lib" SDC="$sdc" TASK="$task" \
          CHECKS="$work/check_$name.txt" PATHS="$work/paths_$name.rpt" VCD="${4:-}" \
          openroad -no_init -exit "$root/flow/report.tcl" 2> "$work/report_$name.err") \
        || { cat "$work/report_$name.err" >&2; fail "the $task report at $lib stopped"; }
    echo "$out" > "$work/report_$name.log"
}

# worst of setup and hold at one corner, with the paths that set them
slack() {
    local name=$1 setup hold
    setup=$(awk '$1 == "setup_slack_ns" { print $2 }' "$work/report_$name.log")
    hold=$(awk '$1 == "hold_slack_ns" { print $2 }' "$work/report_$name.log")
    [[ $setup =~ ^-?[0-9]+\.[0-9]+$ && $hold =~ ^-?[0-9]+\.[0-9]+$ ]] \
        || fail "no setup or hold slack in build/flow/report_$name.log"
    grep -E '^(setup|hold)_slack_ns' "$work/report_$name.log" \
        | sed "s/^\(setup\|hold\)_slack_ns \(\S*\) /$name \1 slack \2 ns /" >&2
    awk -v s="$setup" -v h="$hold" 'BEGIN { print (s < h) ? s : h }'
}

report timing slow_1p08V_125C slow
report timing fast_1p32V_m40C fast
slack_slow=$(slack slow)
slack_fast=$(slack fast)

# Activity from the routed netlist simulated in Icarus around the core
# stand-in, with the kit's cell models stripped of their timing checks
sed -e '/^\s*specify/,/^\s*endspecify/d' -e 's/delayed_//g' \
    "$flow_home/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v" > "$work/cells.v"
iverilog -g2012 -I "$root/tests/logic" -s activity_tb -o "$work/activity.vvp" "$root/flow/activity_tb.sv" \
    "$root/tests/logic/core_stub.sv" "$results/6_final.v" "$work/cells.v" \
    || fail "the routed netlist did not compile"
for window in startup memory; do
    vvp -n "$work/activity.vvp" +window=$window +vcd="$work/$window.vcd" > "$work/$window.log" \
        || { cat "$work/$window.log" >&2; fail "the $window simulation failed"; }
    grep -q "start-up took" "$work/$window.log" || fail "the $window simulation did not reach READY"
done

report power typ_1p20V_25C startup_typ "$work/startup.vcd"
report power typ_1p20V_25C memory_typ "$work/memory.vcd"
report power slow_1p08V_125C memory_hot "$work/memory.vcd"

power() {
    local name=$1 field=$2 value
    value=$(awk -v f="$field" '$1 == "total_w" { print (f == "total") ? $2 : $4 }' "$work/report_$name.log")
    [[ $value =~ ^[0-9.]+e[-+][0-9]+$ ]] || fail "no power figure in build/flow/report_$name.log"
    echo "$value"
}

startup_w=$(power startup_typ total)
memory_w=$(power memory_typ total)
leakage_w=$(power memory_typ leakage)
leakage_hot_w=$(power memory_hot leakage)

echo "route_violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "antenna_nets = $antenna"
echo "area_um2 = $area"
echo "die_area_um2 = $die"
awk -v w="$startup_w" 'BEGIN { printf "power_startup_uw = %.2f\n", w * 1e6 }'
awk -v w="$memory_w" 'BEGIN { printf "power_memory_uw = %.3f\n", w * 1e6 }'
awk -v w="$leakage_w" 'BEGIN { printf "leakage_memory_nw = %.1f\n", w * 1e9 }'
awk -v w="$leakage_hot_w" 'BEGIN { printf "leakage_memory_hot_nw = %.1f\n", w * 1e9 }'
