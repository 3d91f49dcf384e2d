#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
for v in FLOW_HOME PDK_ROOT; do
    eval "test -n \"\${$v:-}\"" || { echo "flow: $v is not set" >&2; exit 1; }
done
for tool in yosys openroad sta; do
    command -v $tool > /dev/null || { echo "flow: $tool is not on the PATH" >&2; exit 1; }
done

# the stock flow, run from its own work folder so that nothing is written into $FLOW_HOME
work=$out/orfs
rm -rf "$work" "$out/flow.log" "$out/sta.log" "$out/route.log" "$out/seq_timing.txt"
mkdir -p "$work"
orfs() {
    (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        FLOW_ROOT="$root" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" "$@")
}
start=$(date +%s)
if ! orfs finish > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "flow: the stock flow failed (see $out/flow.log)" >&2
    exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s" >&2

results=$work/results/sky130hd/sar_ctrl/base
reports=$work/reports/sky130hd/sar_ctrl/base
for f in 6_final.odb 6_final.v 6_final.spef; do
    test -s "$results/$f" || { echo "flow: the flow wrote no $results/$f" >&2; exit 1; }
done
test -f "$reports/5_route_drc.rpt" || { echo "flow: the router wrote no 5_route_drc.rpt" >&2; exit 1; }
libs() { orfs -s "print-$1" | sed -n "s/^$1: //p"; }
FLOW_SLOW_LIB=$(libs SLOW_LIB_FILES)
FLOW_FAST_LIB=$(libs FAST_LIB_FILES)
test -n "$FLOW_SLOW_LIB" && test -n "$FLOW_FAST_LIB" || { echo "flow: no corner libraries in flow/config.mk" >&2; exit 1; }

# sign-off timing of the routed netlist
FLOW_RESULTS=$results FLOW_SDC=$root/flow/sar_ctrl.sdc FLOW_REPORT=$out/seq_timing.txt
export FLOW_RESULTS FLOW_SDC FLOW_REPORT FLOW_SLOW_LIB FLOW_FAST_LIB
if ! sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$out/sta.log" 2>&1; then
    tail -n 20 "$out/sta.log" >&2
    echo "flow: OpenSTA failed (see $out/sta.log)" >&2
    exit 1
fi

# routing checks
FLOW_DRC=$reports/5_route_drc.rpt FLOW_ANTENNA=$out/antenna.rpt
export FLOW_DRC FLOW_ANTENNA
if ! openroad -no_init -no_splash -exit "$root/flow/route.tcl" > "$out/route.log" 2>&1; then
    tail -n 20 "$out/route.log" >&2
    echo "flow: the routing checks failed (see $out/route.log)" >&2
    exit 1
fi

grep -h -E '^[a-z_0-9]+ = ' "$out/sta.log" "$out/route.log"
echo "flow: done in $(( $(date +%s) - start )) s; delays and drivers in $out/seq_timing.txt" >&2
