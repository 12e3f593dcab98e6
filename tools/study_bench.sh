#!/bin/bash
# Usage: tools/study_bench.sh OUT FRAGMENT BENCH [CORNER...]
#        tools/study_bench.sh --judge OUT FRAGMENT BENCH
# Runs a study bench outside the sign-off configuration, so that CI does not run it. The study
# configuration takes the lane's corners and cells and adds the bench of FRAGMENT. A bench with
# no rows is simulated at each corner; with --judge, signoff runs the configuration and judges
# the rows of FRAGMENT.
set -euo pipefail
judge=0
if [ "${1:-}" = "--judge" ]; then
    judge=1
    shift
fi
out=$1
fragment=$2
bench=$3
shift 3
mkdir -p "$out"
config="$out/study.toml"
[ "$judge" = 1 ] && config="$out/$bench.toml"

# CORNERS AND CELLS
awk '/^\[\[spec\]\]/ { skip = 1 } /^\[\[corner\]\]|^\[models\]/ { skip = 0 } !skip' signoff/lane.limits.toml \
    > "$out/study.limits.toml"
{
    echo "include = \"$out/study.limits.toml\""
    awk '/^include/ { next } /^\[\[(fault|spec|bench)\]\]/ { skip = 1; next } /^\[\[cell\]\]/ { skip = 0 } !skip' signoff/lane.toml
    cat "$fragment"
} > "$config"
signoff validate "$config"

# RUNS
if [ "$judge" = 1 ]; then
    signoff run "$config"
    exit
fi
for corner in "${@:-tt}"; do
    signoff sim "$config" "$bench" --corner "$corner" --out "$out/$bench.$corner"
done
