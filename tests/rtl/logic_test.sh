#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/rtl
mkdir -p "$out"

# A testbench that does not build has run nothing, which counts as a failure.
if ! iverilog -g2012 -o "$out/logic_tb.vvp" -s logic_tb "$root"/rtl/*.sv "$root/tests/rtl/logic_tb.sv" > "$out/logic_tb_build.log" 2>&1; then
    cat "$out/logic_tb_build.log"
    echo "logic_tb: 0 passed, 1 failed"
    exit 1
fi
vvp -n "$out/logic_tb.vvp" | grep -v 'finish called'
