#!/bin/bash
# Usage: tools/study_bench.sh OUT FRAGMENT BENCH [CORNER...]
# Runs a study bench that has no rows outside the sign-off configuration, so that CI does not run
# it. The study configuration takes the lane's corners and cells and adds the bench of FRAGMENT.
set -euo pipefail
out=$1
fragment=$2
bench=$3
shift 3
mkdir -p "$out"

# CORNERS AND CELLS
awk '/^\[\[spec\]\]/ { skip = 1 } /^\[\[corner\]\]|^\[models\]/ { skip = 0 } !skip' signoff/lane.limits.toml \
    > "$out/study.limits.toml"
{
    echo "include = \"$out/study.limits.toml\""
    awk '/^include/ { next } /^\[\[(fault|spec|bench)\]\]/ { skip = 1; next } /^\[\[cell\]\]/ { skip = 0 } !skip' signoff/lane.toml
    cat "$fragment"
} > "$out/study.toml"
signoff validate "$out/study.toml"

# RUNS
for corner in "${@:-tt}"; do
    signoff sim "$out/study.toml" "$bench" --corner "$corner" --out "$out/$bench.$corner"
done
