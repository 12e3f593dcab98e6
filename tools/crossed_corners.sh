#!/bin/bash
# Usage: tools/crossed_corners.sh OUT BENCH...
# CORNERS="name ..." runs only those of the five crossed corners. Each run has its own folder
# under OUT, so runs of the script with the same benches can share OUT, and OUT/results.txt
# gathers them all.
set -euo pipefail
out=$1
shift
mkdir -p "$out"

# CROSSED CORNERS
# Process against temperature and supply, and the passives against the transistors.
cat > "$out/crossed.limits.toml" <<'TOML'
kind = "models"
kit = "asap7"

[models]
no_liberty = "the lane is judged by its own benches and its bit-level model, and has no Liberty view"

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 0.735
temp = -5
params = {rscale = 1.15, cscale = 1.15, cwire = 1.5e-16}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 0.665
temp = 85
params = {rscale = 0.85, cscale = 0.85, cwire = 1.5e-16}

[[corner]]
name = "ss_hot_fast_passives"
process = "ss"
vdd = 0.665
temp = 85
params = {rscale = 0.85, cscale = 0.85, cwire = 1.5e-16}

[[corner]]
name = "ff_cold_slow_passives"
process = "ff"
vdd = 0.735
temp = -5
params = {rscale = 1.15, cscale = 1.15, cwire = 1.5e-16}

[[corner]]
name = "ff_hot_low_slow_passives"
process = "ff"
vdd = 0.665
temp = 85
params = {rscale = 1.15, cscale = 1.15, cwire = 1.5e-16}
TOML

# Rows of the lane's limits, without their corner lists, for the benches named.
awk -v benches=" $* " '
    function flush() { if (row != "" && keep) printf "%s\n", row; row = ""; keep = 0 }
    /^\[\[spec\]\]/ { flush(); inspec = 1; row = $0 "\n"; next }
    /^\[\[/ { flush(); inspec = 0; next }
    inspec && /^corners|^reason|^at / { next }
    inspec && /^figure/ { split($3, parts, "."); gsub(/"/, "", parts[1]); if (index(benches, " " parts[1] " ")) keep = 1 }
    inspec { row = row $0 "\n" }
    END { flush() }
' signoff/lane.limits.toml >> "$out/crossed.limits.toml"

# Cells and benches of the lane's configuration, without its faults and its own rows, which may
# name locked corners.
{
    echo "include = \"$out/crossed.limits.toml\""
    awk '/^include/ { next } /^# FAULTS/ { skip = 1 } /^\[\[(fault|spec)\]\]/ { skip = 1; next } /^\[\[(cell|bench)\]\]/ { skip = 0 } !skip' signoff/lane.toml
} > "$out/crossed.toml"
signoff validate "$out/crossed.toml"

# RUNS
corners=${CORNERS:-$(sed -n 's/^name = "\(.*\)"/\1/p' "$out/crossed.limits.toml" | head -n 5)}
touch "$out/results.txt"
# The op bench takes J_pfT from tables/, which hold the locked corners and ff_hot_low, so each
# crossed corner names the table corner of its process, temperature and supply, or the nearest.
declare -A table_corner=([ss_cold_high]=ss_cold [ff_hot_low]=ff_hot_low [ss_hot_fast_passives]=ss_hot
                         [ff_cold_slow_passives]=ff_cold [ff_hot_low_slow_passives]=ff_hot_low)
for bench in "$@"; do
    for corner in $corners; do
        export OP_TABLE_CORNER=${table_corner[$corner]}
        echo "== $bench $corner" | tee -a "$out/results.txt"
        signoff sim "$out/crossed.toml" "$bench" --corner "$corner" --out "$out/$bench.$corner" \
            > "$out/$bench.$corner.log" 2>&1 || true
        grep -E "^$bench |^row |SIGNOFF|rror" "$out/$bench.$corner.log" | tee -a "$out/results.txt" || echo "no figures" | tee -a "$out/results.txt"
    done
done
