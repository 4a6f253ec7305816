#!/usr/bin/env bash
# ============================================================================
# times.sh : print the stage times of make check
# ============================================================================
set -u

times=build/stage-times.tsv
[ -f "$times" ] || { echo "times.sh: $times is missing" >&2; exit 1; }

awk -F '\t' '
    BEGIN { printf "%-22s %10s %8s\n", "stage", "seconds", "status" }
          { printf "%-22s %10.1f %8s\n", $1, $2, $3; total += $2 }
    END   { printf "%-22s %10.1f\n", "total", total }
' "$times"
