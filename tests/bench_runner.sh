#!/usr/bin/env bash
# Wall time of the inv_4 decks raw through ngspice and through the bench with an empty cache
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# bench, one worker, fresh cache
echo "bench-runner: inv_4 through the bench, one worker, empty cache"
start=$(date +%s.%N)
APEX_DRIFT_CACHE="$work/cache" build/bin/apex-drift characterize --cells inv_4 --keep-all --jobs 1 --out "$work/bench.lib" > "$work/bench.out"
end=$(date +%s.%N)
bench=$(awk -v a="$start" -v b="$end" 'BEGIN { print b - a }')

# the same filled decks straight through ngspice
folder=$(ls -td build/runs/*/ | head -1)
mkdir -p "$work/raw"
cp "$folder/.spiceinit" "$work/raw/"
cp "$folder"/sky130_fd_sc_hd__inv_4.*.sp "$work/raw/"
echo "bench-runner: the same $(ls "$work"/raw/*.sp | wc -l) decks raw through ngspice -b"
start=$(date +%s.%N)
for deck in "$work"/raw/*.sp; do
    (cd "$work/raw" && ngspice -b "$(basename "$deck")" > /dev/null 2>&1)
done
end=$(date +%s.%N)
raw=$(awk -v a="$start" -v b="$end" 'BEGIN { print b - a }')

awk -v raw="$raw" -v bench="$bench" 'BEGIN { printf "bench-runner: raw %.2f s, bench %.2f s, ratio %.3f\n", raw, bench, bench / raw }'
