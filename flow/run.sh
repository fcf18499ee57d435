#!/bin/sh
# Counter through the stock OpenROAD flow on ihp-sg13g2, then timed at each corner
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${SIGNOFF_DIR:?the flow works in SIGNOFF_DIR, outside the repository}"
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
for tool in make yosys openroad sta; do
    command -v "$tool" >/dev/null || { echo "counter_flow: $tool not found" >&2; exit 1; }
done

work=$SIGNOFF_DIR/orfs
mkdir -p "$work"
cd "$SIGNOFF_DIR"

# fixed settings
export TINQUELL_ROOT="$root"
export WORK_HOME="$work"
export DESIGN_CONFIG="$root/flow/config.mk"
export FLOW_VARIANT=base
export OR_SEED=1
export NUM_CORES=2

logs=$work/logs/ihp-sg13g2/counter/base
reports=$work/reports/ihp-sg13g2/counter/base
results=$work/results/ihp-sg13g2/counter/base

if ! make -f "$FLOW_HOME/Makefile" "$logs/6_report.log" > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "counter_flow: the flow stopped, see $SIGNOFF_DIR/flow.log" >&2
    exit 1
fi

for file in "$logs/5_2_route.log" "$logs/6_report.log" "$results/6_final.v" "$results/6_final.spef"; do
    [ -s "$file" ] || { echo "counter_flow: $file is missing or empty" >&2; exit 1; }
done

# The router's report is empty when it lists no violation, so only its presence is needed.
[ -f "$reports/5_route_drc.rpt" ] || { echo "counter_flow: 5_route_drc.rpt is missing" >&2; exit 1; }

# router violations, the larger of its last count and its report's entries
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || { echo "counter_flow: no violation count in 5_2_route.log" >&2; exit 1; }
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[ "$violations" -ge "$listed" ] || violations=$listed

# one corner loaded at a time
export NETLIST="$results/6_final.v" SPEF="$results/6_final.spef" SDC="$root/flow/counter.sdc"
for corner in slow fast; do
    case $corner in
        slow) export CORNER_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) export CORNER_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    if ! sta -no_init -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1; then
        tail -n 20 "timing_$corner.log" >&2
        echo "counter_flow: timing at $corner failed" >&2
        exit 1
    fi
    for name in period setup_slack hold_slack; do
        grep -q "^$name = " "timing_$corner.log" || {
            echo "counter_flow: no $name in timing_$corner.log" >&2; exit 1; }
    done
done

echo "router_violations = $violations"
sed -n 's/^period = /period_ns = /p' timing_slow.log
for corner in slow fast; do
    sed -n "s/^setup_slack = /setup_slack_${corner}_ns = /p; s/^hold_slack = /hold_slack_${corner}_ns = /p" "timing_$corner.log"
done

# CPU of this bench and of everything it ran, for the CI budget
times > times.txt
awk '{ for (k = 1; k <= 2; k++) { sub(/s$/, "", $k); split($k, part, "m"); total += part[1] * 60 + part[2] } }
    END { printf "command_cpu_s %.2f\n", total }' times.txt > cpu.txt
