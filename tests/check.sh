#!/usr/bin/env bash
# ============================================================================
# check.sh : case runner shared by the test scripts
# ============================================================================
# Sourced by a test script that sets outdir; it defines functions only.

passed=0
failed=0

# one case
# check NAME STATUS PATTERN COMMAND...: STATUS is pass (exit 0) or fail
# (non-zero); PATTERN must appear in the output either way.
check() {
    local name=$1 expected=$2 pattern=$3 status
    shift 3
    rm -rf "${outdir:?}/$name"
    mkdir -p "$outdir/$name"
    "$@" > "$outdir/$name/runner.out" 2>&1
    status=$?
    if { [[ $expected == pass && $status -eq 0 ]] || [[ $expected == fail && $status -ne 0 ]]; } &&
       grep -qF -- "$pattern" "$outdir/$name/runner.out"; then
        passed=$((passed + 1))
        printf 'ok      %s\n' "$name"
    else
        failed=$((failed + 1))
        printf 'WRONG   %s (status %d, expected %s with "%s", output in %s)\n' \
            "$name" "$status" "$expected" "$pattern" "$outdir/$name/runner.out"
    fi
}
