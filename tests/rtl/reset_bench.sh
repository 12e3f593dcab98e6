#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
run=${SIGNOFF_DIR:-$root/build/rtl/reset}
mkdir -p "$run"

iverilog -g2012 -o "$run/reset_tb.vvp" -s reset_tb "$root"/rtl/*.sv "$root/tests/rtl/reset_tb.sv" \
    > "$run/iverilog.log" 2>&1 || { cat "$run/iverilog.log" >&2; echo "reset: iverilog failed" >&2; exit 1; }
cat "$run/iverilog.log" >&2

vvp -n "$run/reset_tb.vvp" > "$run/reset.log" 2>&1 || { cat "$run/reset.log" >&2; echo "reset: vvp failed" >&2; exit 1; }

# A run that stops before its summary has measured nothing.
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$run/reset.log")
checked=$(sed -n 's/^outputs_checked = \([0-9][0-9]*\)$/\1/p' "$run/reset.log")
if [ -z "$unknown" ] || [ -z "$checked" ]; then
    cat "$run/reset.log" >&2
    echo "reset: testbench ended without its summary" >&2
    exit 1
fi

echo "unknown_outputs = $unknown"
echo "outputs_checked = $checked"
times | awk '{ for (i = 1; i <= NF; ++i) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
             END { printf "bench_cpu_s = %.1f\n", total }'
