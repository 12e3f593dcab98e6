#!/bin/bash
set -u
passed=0
failed=0
for test in "$@"; do
    out=$("$test" 2>&1)
    code=$?
    printf '%s\n' "$out"
    line=$(printf '%s\n' "$out" | grep -E '^[A-Za-z_]+: [0-9]+ passed, [0-9]+ failed$' | tail -n 1)
    if [ -z "$line" ]; then
        echo "FAIL $test: no closing line (exit $code)"
        failed=$((failed + 1))
        continue
    fi
    p=$(printf '%s' "$line" | sed -E 's/.*: ([0-9]+) passed, ([0-9]+) failed/\1/')
    f=$(printf '%s' "$line" | sed -E 's/.*: ([0-9]+) passed, ([0-9]+) failed/\2/')
    passed=$((passed + p))
    failed=$((failed + f))
    if [ "$code" -ne 0 ] && [ "$f" -eq 0 ]; then
        echo "FAIL $test: exit $code"
        failed=$((failed + 1))
    fi
done
echo "check: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
