#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
table=$root/tools/cpu_table.sh
cases=$root/tests/cases/cpu_table
scratch=$root/build/tests/cpu_table
passed=0
failed=0

check() {
    if [ "$1" = 0 ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL: $2"
    fi
}

# A copy of the fake run tree with one file rewritten, run through the table.
variant() {
    local name=$1 file=$2 text=$3
    rm -rf "${scratch:?}/$name"
    mkdir -p "$scratch/$name"
    cp -r "$cases/." "$scratch/$name"
    printf '%s' "$text" > "$scratch/$name/$file"
    bash "$table" "$scratch/$name" > "$scratch/$name.out" 2>&1
}

# KNOWN TREE
# Clean runs 0.512 + 2.25 + 3.75 + 612.4 + 1800 + 20, fault reruns 280.5 + 301 + 2.5.
out=$(bash "$table" "$cases" 2>&1)
code=$?
check $code "the fake tree fails the table: $out"
grep -Eq '^clean runs +2438\.9 s' <<<"$out"
check $? "clean subtotal"
grep -Eq '^fault reruns +584\.0 s' <<<"$out"
check $? "fault subtotal"
grep -Eq '^total +3022\.9 s \(50\.4 min\)' <<<"$out"
check $? "grand total"
grep -Eq '^clean +ctle/ss_hot +3\.8$' <<<"$out"
check $? "ctle CPU from the ngspice log, trailing space allowed"
grep -Eq '^fault +pi_polarity_swap pi/ff_cold +301\.0$' <<<"$out"
check $? "a fault rerun labelled with its fault, exponent read"
grep -Eq '^clean +pi/' <<<"$out"
[ $? -ne 0 ]
check $? "a fault rerun listed as a clean run"
grep -q '999\|1700' <<<"$out"
[ $? -ne 0 ]
check $? "the fault's own signoff log or a bench's inner log counted"

# MISSING OR GARBLED CPU LINES
variant no_ctle_line spec/ctle/tt/run.log $'peaking_max_db = 14.1\n'
[ $? -ne 0 ] && grep -Eq '^clean +ctle/tt +FAILED +no ngspice analysis time' "$scratch/no_ctle_line.out"
check $? "a ctle log without its analysis time"
grep -q '^cpu table: 1 runs without a CPU figure' "$scratch/no_ctle_line.out"
check $? "the table says it is incomplete"

variant garbled_ctle spec/ctle/tt/run.log $'Total analysis time (seconds) = 2.2x5\n'
[ $? -ne 0 ] && grep -Eq '^clean +ctle/tt +FAILED +garbled' "$scratch/garbled_ctle.out"
check $? "a garbled analysis time"

variant no_bench_cpu spec/offset/tt/command.log $'residual_mv = 10.293\n'
[ $? -ne 0 ] && grep -Eq '^clean +offset/tt +FAILED +no bench_cpu_s' "$scratch/no_bench_cpu.out"
check $? "a command bench without bench_cpu_s"

variant empty_bench_cpu faults/pi_polarity_swap/run/spec/pi/tt/command.log $'bench_cpu_s = \n'
[ $? -ne 0 ] && grep -Eq '^fault +pi_polarity_swap pi/tt +FAILED +garbled' "$scratch/empty_bench_cpu.out"
check $? "an empty bench_cpu_s in a fault rerun"

variant negative_cpu spec/logic/tt/command.log $'bench_cpu_s = -20\n'
[ $? -ne 0 ]
check $? "a negative CPU time"

variant nan_cpu spec/logic/tt/command.log $'bench_cpu_s = nan\n'
[ $? -ne 0 ]
check $? "a CPU time that is not a number"

variant twice_cpu spec/cosim/tt/command.log $'bench_cpu_s = 900\nbench_cpu_s = 900\n'
[ $? -ne 0 ] && grep -Eq 'more than once' "$scratch/twice_cpu.out"
check $? "bench_cpu_s printed twice"

variant no_log spec/channel/tt/deck.sp $'* no log beside it\n'
rm -f "$scratch/no_log/spec/channel/tt/run.log"
bash "$table" "$scratch/no_log" > "$scratch/no_log.out" 2>&1
[ $? -ne 0 ] && grep -Eq '^clean +channel/tt +FAILED +neither' "$scratch/no_log.out"
check $? "a run folder without a log"

mkdir -p "$scratch/empty"
bash "$table" "$scratch/empty" > "$scratch/empty.out" 2>&1
[ $? -ne 0 ]
check $? "a tree without spec/"

echo "cpu_table: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
