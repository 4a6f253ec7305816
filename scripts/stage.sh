#!/usr/bin/env bash
# ============================================================================
# stage.sh : run one stage of make check and record its time
# ============================================================================
set -u

name=$1
shift
times=build/stage-times.tsv
mkdir -p build

start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)

seconds=$(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.1f", b - a }')
printf '%s\t%s\t%s\n' "$name" "$seconds" "$status" >> "$times"
exit "$status"
