#!/usr/bin/env bash
# ============================================================================
# run.sh : central block through the ORFS ihp-sg13g2 flow
# ============================================================================
# usage: flow/block_central/run.sh [ORFS target ...]

set -u -o pipefail

block_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
repo_dir=$(cd "$block_dir/../.." && pwd)
work_dir=$repo_dir/build/block_central
threads=2

stop() {
    echo "block_central: $*" >&2
    exit 1
}

# inputs
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || stop "FLOW_HOME does not hold the ORFS flow"
for view in bedge.lef bedge.gds bedge_typ_1p20V_25C.lib bedge_slow_1p08V_125C.lib; do
    [[ -s $repo_dir/build/views/$view ]] || stop "build/views/$view is missing; run make merge"
done

# The whole flow starts from an empty folder, because the stock flow does
# not run again when only the LEF or GDS of a cell has changed.
if [[ $# -eq 0 ]]; then
    rm -rf "$work_dir"
fi

# flow
mkdir -p "$work_dir"
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$block_dir/config.mk" \
    WORK_HOME="$work_dir" \
    NUM_CORES="$threads" \
    "$@"
