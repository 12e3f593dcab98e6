#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/logic_faults
passed=0
failed=0

# Deliberate logic bugs, each with the logic-bench case that must fail on a copy of the tree
# with the bug applied
checks=(
    "vote_floor_64 lock_windows_clear_vote_floor"
    "dlev_frozen_in_mission mission_gain_step_to_1p30"
    "fe_bound_fails front_end_beyond_fe_trim_taken_by_data_trims"
)

for check in "${checks[@]}"; do
    set -- $check
    name=$1
    case_name=$2
    copy=$work/$name
    log=$work/$name.log
    rm -rf "$copy"
    mkdir -p "$copy"

    # The copy starts from the tree's own objects, so only the patched logic is built again.
    # Sources keep their times, and the patched file is newer than everything built from it.
    cp -a "$root/Makefile" "$root/mk" "$root/src" "$root/rtl" "$root/tests" "$copy/"
    mkdir -p "$copy/build"
    for part in obj lib verilated; do
        if [ -d "$root/build/$part" ]; then cp -a "$root/build/$part" "$copy/build/"; fi
    done

    if ! patch -p1 -d "$copy" < "$root/tests/faults/$name.patch" > "$log" 2>&1; then
        cat "$log"
        echo "FAIL $name: the patch does not apply"
        failed=$((failed + 1))
        continue
    fi
    if ! make -C "$copy" build/bin/logic_bench >> "$log" 2>&1; then
        tail -n 20 "$log"
        echo "FAIL $name: the logic bench does not build from the copy"
        failed=$((failed + 1))
        continue
    fi

    "$copy/build/bin/logic_bench" "$root/tests/cases/tt.params" "$case_name" > "$copy/bench.log" 2>&1
    code=$?
    grep -E "^case $case_name: |check failed|^failures = " "$copy/bench.log"
    if [ "$code" -eq 0 ] && grep -q "^case $case_name: FAIL" "$copy/bench.log" && grep -q '^failures = 1$' "$copy/bench.log"; then
        echo "PASS $name: $case_name fails on the copy"
        passed=$((passed + 1))
    else
        echo "FAIL $name: $case_name did not fail on the copy (exit $code)"
        failed=$((failed + 1))
    fi
done

echo "logic_faults: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
