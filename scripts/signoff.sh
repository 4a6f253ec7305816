#!/usr/bin/env bash
# ============================================================================
# signoff.sh : run signoff and insist on a verdict line
# ============================================================================
set -u

config=$1
log=build/signoff-$(basename "$config" .toml).txt
mkdir -p build

signoff run "$config" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}

# a run that ends without a verdict line has not judged anything
verdict=$(tail -n 1 "$log")
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff.sh: $config ended without PASS or OPEN: $verdict" >&2
       [ "$status" -eq 0 ] && status=1 ;;
esac
exit "$status"
