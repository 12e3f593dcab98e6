#!/bin/bash
set -uo pipefail

root=${1:?usage: tools/cpu_table.sh build/signoff/NAME}
root=${root%/}
number='^[0-9]+([.][0-9]+)?([eE][-+]?[0-9]+)?$'

# CPU OF ONE RUN FOLDER
# Command benches print bench_cpu_s in command.log. Deck benches end with ngspice's rusage,
# whose analysis time is read from run.log. Prints the seconds, or the reason it has none.
run_cpu() {
    local folder=$1 lines value
    if [ -f "$folder/command.log" ]; then
        lines=$(grep -a '^bench_cpu_s' "$folder/command.log")
        value=${lines#bench_cpu_s = }
        if [ -z "$lines" ]; then echo "no bench_cpu_s in command.log"; return 1; fi
        if [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then echo "bench_cpu_s printed more than once"; return 1; fi
    elif [ -f "$folder/run.log" ]; then
        lines=$(grep -a '^Total analysis time' "$folder/run.log")
        value=${lines#Total analysis time (seconds) = }
        value=${value%"${value##*[![:space:]]}"}
        if [ -z "$lines" ]; then echo "no ngspice analysis time in run.log"; return 1; fi
        if [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then echo "ngspice analysis time printed more than once"; return 1; fi
    else
        echo "neither command.log nor run.log"
        return 1
    fi
    if ! [[ $value =~ $number ]]; then echo "garbled CPU line '$lines'"; return 1; fi
    printf '%s\n' "$value"
}

# RUN FOLDERS
# A clean run is spec/BENCH/POINT. A fault's rerun is faults/FAULT/run/spec/BENCH/POINT, and
# so is the clean rerun that a fault check makes in a copy (faults/clean-CHECK).
if [ ! -d "$root/spec" ]; then
    echo "cpu table: no $root/spec"
    exit 1
fi
mapfile -t folders < <(cd "$root" && {
    find spec -mindepth 2 -maxdepth 2 -type d | sort
    find faults -mindepth 5 -maxdepth 5 -type d -path 'faults/*/run/spec/*/*' 2>/dev/null | sort
})
if [ ${#folders[@]} -eq 0 ]; then
    echo "cpu table: no bench run under $root"
    exit 1
fi

clean=0
fault=0
failed=0
printf '%-6s %-48s %10s\n' kind run "CPU s"
for folder in "${folders[@]}"; do
    IFS=/ read -r -a parts <<<"$folder"
    if [ "${parts[0]}" = spec ]; then
        kind=clean
        name="${parts[1]}/${parts[2]}"
    else
        kind=fault
        name="${parts[1]} ${parts[4]}/${parts[5]}"
    fi
    if ! seconds=$(run_cpu "$root/$folder"); then
        printf '%-6s %-48s %10s  %s\n' "$kind" "$name" FAILED "$seconds"
        failed=$((failed + 1))
        continue
    fi
    printf '%-6s %-48s %10.1f\n' "$kind" "$name" "$seconds"
    if [ $kind = clean ]; then
        clean=$(awk -v a="$clean" -v b="$seconds" 'BEGIN { printf "%.3f", a + b }')
    else
        fault=$(awk -v a="$fault" -v b="$seconds" 'BEGIN { printf "%.3f", a + b }')
    fi
done

awk -v clean="$clean" -v fault="$fault" 'BEGIN {
    printf "%-55s %10.1f s (%.1f min)\n", "clean runs", clean, clean / 60
    printf "%-55s %10.1f s (%.1f min)\n", "fault reruns", fault, fault / 60
    printf "%-55s %10.1f s (%.1f min)\n", "total", clean + fault, (clean + fault) / 60
}'
if [ $failed -gt 0 ]; then
    echo "cpu table: $failed runs without a CPU figure, so the totals above are incomplete"
    exit 1
fi
