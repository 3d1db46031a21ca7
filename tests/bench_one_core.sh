#!/usr/bin/env bash
# Wall time and peak memory of one bench stage on one core, median of three runs
set -euo pipefail
cd "$(dirname "$0")/.."
stage=$1
times=()
memory=()
for run in 1 2 3; do
    echo "bench-$stage: run $run of 3, all cases on one thread"
    /usr/bin/time -f "%e %M" -o "build/bench-$stage.time" build/bin/apex-drift "$stage" --corner tt --jobs 1 |
        grep -E "^$stage: [0-9]+ cases"
    read -r seconds kilobytes < "build/bench-$stage.time"
    times+=("$seconds")
    memory+=("$kilobytes")
done
median=$(printf '%s\n' "${times[@]}" | sort -g | sed -n 2p)
peak=$(printf '%s\n' "${memory[@]}" | sort -g | tail -1)
echo "bench-$stage: runs ${times[*]} s, median $median s, peak memory $((peak / 1024)) MB"
