#!/usr/bin/env bash
# ============================================================================
# composite_test.sh : tests of composite.sh and cells_doc.sh
# ============================================================================
# usage: flow/synth/composite_test.sh
#
# The good run must pass; each garbled input must stop the run with its
# message. Tools are garbled by wrappers around the real yosys and sta.

set -u -o pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
repo_dir=$(cd "$flow_dir/../.." && pwd)
runner="$flow_dir/composite.sh"
writer="$flow_dir/cells_doc.sh"
good_lib=${BEDGE_LIB:-$repo_dir/build/views/bedge_typ_1p20V_25C.lib}
outdir="$repo_dir/build/study/cells/test"
scratch=$(mktemp -d) || exit 2
trap 'rm -rf "$scratch"' EXIT

real_yosys=$(command -v "${YOSYS:-yosys}") || { echo "composite_test: yosys not found"; exit 2; }
real_sta=$(command -v "${STA:-sta}") || { echo "composite_test: sta not found"; exit 2; }
unset YOSYS STA

# shellcheck source=tests/check.sh
source "$repo_dir/tests/check.sh"

# wrapper NAME TOOL AFTER: runs TOOL, then the shell text AFTER
wrapper() {
    printf '#!/usr/bin/env bash\n"%s" "$@"\nstatus=$?\n%s\nexit $status\n' "$2" "$3" > "$scratch/$1"
    chmod +x "$scratch/$1"
}

# garbled tools
wrapper yosys_no_area "$real_yosys" \
    '[[ -n ${STUDY_STAT:-} && -f $STUDY_STAT ]] && sed -i "/Chip area/d" "$STUDY_STAT"'
wrapper yosys_undecided "$real_yosys" \
    '[[ -n ${STUDY_PROOF:-} && -f $STUDY_PROOF ]] && sed -i "s/no model found: SUCCESS!/solver interrupted: TIMEOUT!/" "$STUDY_PROOF"'
wrapper yosys_swapped "$real_yosys" \
    '[[ -n ${STUDY_STAT:-} && -n ${STUDY_RTL:-} ]] && sed -i "s/\.X(s)/.X(t)/; s/\.X(co)/.X(s)/; s/\.X(t)/.X(co)/" "$STUDY_NETLIST"'
wrapper sta_no_arrival "$real_sta" \
    '[[ -n ${STUDY_REPORTS:-} ]] && sed -i "/data arrival time/d" "$STUDY_REPORTS/worst.rpt"'
wrapper sta_doubled "$real_sta" \
    '[[ -n ${STUDY_REPORTS:-} ]] && awk "/data arrival time\$/ { sub(/[0-9.]+/, sprintf(\"%.4f\", 2 * \$1)) } { print }" "$STUDY_REPORTS/worst.rpt" > "$STUDY_REPORTS/x" && mv "$STUDY_REPORTS/x" "$STUDY_REPORTS/worst.rpt"'
wrapper sta_swapped_edge "$real_sta" \
    '[[ -n ${STUDY_REPORTS:-} ]] && sed -i "s/ \^ / V /; s/ v / ^ /; s/ V / v /" "$STUDY_REPORTS/worst.rpt"'
wrapper sta_units "$real_sta" \
    '[[ -n ${STUDY_REPORTS:-} ]] && sed -i "s/^ time 1ns$/ time 1ps/" "$STUDY_REPORTS/units.rpt"'

# Liberty without be_fa_1
if [[ -f $good_lib ]]; then
    sed 's/be_fa_1/be_fa_9/g' "$good_lib" > "$scratch/no_fa.lib"
else
    echo "bedge Liberty $good_lib not found, so the cases that need it fail"
    : > "$scratch/no_fa.lib"
fi

# run CASE [VAR=VALUE...]: composite.sh into the case's folder
run() {
    local name=$1
    shift
    env BEDGE_LIB="$good_lib" "$@" bash "$runner" "$outdir/$name/run"
}

check good                pass "composite: figures in"                   run good
check kit_missing         fail "kit Liberty"                             run kit_missing PDK_ROOT="$scratch/absent"
check bedge_missing       fail "not found (make merge writes it)"        run bedge_missing BEDGE_LIB="$scratch/absent.lib"
check bedge_without_fa    fail "has no cell be_fa_1"                     run bedge_without_fa BEDGE_LIB="$scratch/no_fa.lib"
check stat_without_area   fail "lacks one 'Chip area for module' line"   run stat_without_area YOSYS="$scratch/yosys_no_area"
check proof_undecided     fail "undecided: no SUCCESS line"              run proof_undecided YOSYS="$scratch/yosys_undecided"
check proof_counterexample fail "failed: counterexample"                 run proof_counterexample YOSYS="$scratch/yosys_swapped"
check sta_without_arrival fail "lacks one 'data arrival time' line"      run sta_without_arrival STA="$scratch/sta_no_arrival"
check sta_units           fail "lacks the line 'time 1ns'"               run sta_units STA="$scratch/sta_units"
check arrival_doubled     fail "differ by more than"                     run arrival_doubled STA="$scratch/sta_doubled"
check edge_swapped        fail "differ by more than"                     run edge_swapped STA="$scratch/sta_swapped_edge"

# document writer
good_run="$outdir/good/run"
mkdir -p "$scratch/partial"
cp -r "$good_run/." "$scratch/partial/" 2> /dev/null
grep -v '^kit\.worst_ps' "$good_run/figures.tsv" > "$scratch/partial/figures.tsv" 2> /dev/null
check doc_good            pass "cells_doc: wrote"                        bash "$writer" "$good_run" "$outdir/doc_good/cells.md"
check doc_without_figure  fail "lacks kit.worst_ps"                      bash "$writer" "$scratch/partial" "$outdir/doc_without_figure/cells.md"
check doc_without_run     fail "not found"                               bash "$writer" "$scratch/absent" "$outdir/doc_without_run/cells.md"

printf '%d passed, %d failed\n' "$passed" "$failed"
[[ $failed -eq 0 ]]
