#!/usr/bin/env bash
# Wall time and peak memory of the MCF stage on one core, median of three runs
set -euo pipefail
cd "$(dirname "$0")/.."
times=()
memory=()
for run in 1 2 3; do
    echo "bench-mcf: run $run of 3, all cases on one thread"
    /usr/bin/time -f "%e %M" -o build/bench-mcf.time build/bin/apex-drift mcf --corner tt --jobs 1 | grep -E '^mcf: [0-9]+ cases'
    read -r seconds kilobytes < build/bench-mcf.time
    times+=("$seconds")
    memory+=("$kilobytes")
done
median=$(printf '%s\n' "${times[@]}" | sort -g | sed -n 2p)
peak=$(printf '%s\n' "${memory[@]}" | sort -g | tail -1)
echo "bench-mcf: runs ${times[*]} s, median $median s, peak memory $((peak / 1024)) MB"
