#!/bin/sh
# Counter bench in Icarus; the figures are printed only when the plan ran whole
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${SIGNOFF_DIR:?the bench works in SIGNOFF_DIR, outside the repository}"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "counter_tb: $tool not found" >&2; exit 1; }
done
cd "$SIGNOFF_DIR"

iverilog -g2012 -Wall -o counter_tb.vvp \
    "$root/rtl/counter.sv" "$root/tb/counter_model.sv" "$root/tb/counter_tb.sv" \
    > compile.log 2>&1 || { cat compile.log >&2; echo "counter_tb: compile failed" >&2; exit 1; }

status=0
timeout 120 vvp -n counter_tb.vvp > sim.log 2>&1 || status=$?
if [ "$status" -ne 0 ] || ! grep -q '^counter_tb: plan complete$' sim.log; then
    tail -n 30 sim.log >&2
    echo "counter_tb: the bench did not end its plan (exit $status)" >&2
    exit 1
fi

grep '^counter_tb: ' sim.log | grep -v 'plan complete' >&2 || true
for name in failures unknown_outputs checks windows; do
    grep -E "^$name = [0-9]+$" sim.log || { echo "counter_tb: no $name in sim.log" >&2; exit 1; }
done

# CPU of this bench and of everything it ran, for the CI budget
times > times.txt
awk '{ for (k = 1; k <= 2; k++) { sub(/s$/, "", $k); split($k, part, "m"); total += part[1] * 60 + part[2] } }
    END { printf "command_cpu_s %.2f\n", total }' times.txt > cpu.txt
