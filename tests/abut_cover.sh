#!/usr/bin/env bash
# ============================================================================
# abut_cover.sh : tests of flow/abut/cover.py
# ============================================================================
# usage: tests/abut_cover.sh
#
# Libraries with a known cover pass with their order and minima; a missing
# or garbled input must stop the run.

set -u -o pipefail

repo_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
outdir="$repo_dir/build/abut/test"
python=${PYTHON_EXE:-python3}
cover="$repo_dir/flow/abut/cover.py"
cases="$outdir/cases"

# shellcheck source=tests/check.sh
source "$repo_dir/tests/check.sh"

rm -rf "$outdir"
mkdir -p "$cases"
"$python" "$repo_dir/tests/cases/abut_cover_cases.py" "$cases" || { echo "abut_cover: cases not written"; exit 2; }

# run GDS [OPTION...]: the cover of a test library, with the test's layers and site
run() {
    local gds=$1
    shift
    "$python" "$cover" --gds "$cases/$gds" --lyp "$cases/layers.lyp" --lef "$cases/site.lef" \
        --row-cell "${row_cell:-nokit_fill}" "$@"
}

# as_dummy_row COMMAND...: the filler with dummies is the row cell
as_dummy_row() {
    local row_cell=nokit_fill_dummy
    "$@"
}

# run_with_minima NAME GDS PATTERN...: every pattern is a line of the minima table
run_with_minima() {
    local name=$1 gds=$2 line
    shift 2
    run "$gds" --minima "$outdir/$name.tsv" || return 1
    for line in "$@"; do
        grep -qxF -- "$line" "$outdir/$name.tsv" || { echo "no minimum line: $line"; return 1; }
    done
}

# absent NAME GDS PATTERN: no minimum line starts with the pattern
absent() {
    run "$1" --minima "$outdir/$2.tsv" || return 1
    if grep -q -- "^$3" "$outdir/$2.tsv"; then echo "minimum found: $3"; return 1; fi
    echo "no minimum $3"
}

# not_chosen REPORT CELL: the cell is no step of the report's table
not_chosen() {
    if grep -qE "^\| [0-9]+ \| $2 \|" "$1"; then echo "chosen: $2"; return 1; fi
    echo "not chosen: $2"
}

tab=$'\t'

# ----------------------------------------------------------------------------
# Known cover
# ----------------------------------------------------------------------------

check greedy_order pass "cover: order cell_c cell_b tie_y cell_a" run greedy.gds
check greedy_counts pass "the first 2 attain 9" run greedy.gds --first 2
check greedy_report pass "cover:" run greedy.gds --first 2 --report "$outdir/greedy.md"
check greedy_report_rows pass "| 3 | tie_y | 2 | 11 of 12 |" cat "$outdir/greedy.md"
check greedy_unattained pass "| left | Metal1 | 1.200 to 1.300 | 0.100 | yes | cell_a |" cat "$outdir/greedy.md"
check greedy_tie_never_needed pass "not chosen: tie_z" not_chosen "$outdir/greedy.md" tie_z
check greedy_ties_listed pass "cover:" run_with_minima greedy_minima greedy.gds \
    "left${tab}GatPoly${tab}20${tab}2.000${tab}0.050${tab}tie_y,tie_z"

# ----------------------------------------------------------------------------
# Nearer on one side, in both orders
# ----------------------------------------------------------------------------

check left_first pass "cover:" run_with_minima left_first sides_left_first.gds \
    "left${tab}Metal1${tab}10${tab}1.000${tab}0.060${tab}a_near_left" \
    "right${tab}Metal1${tab}10${tab}1.000${tab}0.060${tab}b_near_right"
check right_first pass "cover:" run_with_minima right_first sides_right_first.gds \
    "left${tab}Metal1${tab}10${tab}1.000${tab}0.060${tab}b_near_left" \
    "right${tab}Metal1${tab}10${tab}1.000${tab}0.060${tab}a_near_right"
check polygon_by_band pass "cover:" run_with_minima polygon sides_left_first.gds \
    "left${tab}Metal1${tab}20${tab}2.000${tab}0.080${tab}l_shape" \
    "left${tab}Metal1${tab}21${tab}2.100${tab}0.400${tab}l_shape" \
    "right${tab}Metal1${tab}23${tab}2.300${tab}0.260${tab}l_shape"
check rail_stub_kept pass "cover:" run_with_minima stub sides_left_first.gds \
    "left${tab}Metal1${tab}2${tab}0.200${tab}0.030${tab}stub"
check rail_left_out pass "no minimum" absent sides_left_first.gds rail "left${tab}Metal1${tab}1${tab}"
check tie_left_out pass "no minimum" absent sides_left_first.gds tie "left${tab}Activ${tab}0${tab}"
check row_cell_dummies pass "cover:" run_with_minima dummies sides_left_first.gds \
    "left${tab}Activ${tab}1${tab}0.100${tab}0.160${tab}nokit_fill_dummy" \
    "left${tab}Metal1${tab}6${tab}0.600${tab}0.000${tab}nokit_fill_dummy" \
    "left${tab}Metal1${tab}2${tab}0.200${tab}0.030${tab}stub"
check row_cell_dummies_as_row pass "cover:" as_dummy_row run_with_minima dummies_as_row sides_left_first.gds \
    "left${tab}Activ${tab}1${tab}0.100${tab}0.160${tab}nokit_fill_dummy" \
    "left${tab}Metal1${tab}6${tab}0.600${tab}0.000${tab}nokit_fill_dummy" \
    "left${tab}Metal1${tab}2${tab}0.200${tab}0.030${tab}stub"

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

check config_names_first pass "names the first 2" run greedy.gds --first 2 --config "$cases/config_right.toml"
check config_order_differs fail "library.abuts is" run greedy.gds --first 2 --config "$cases/config_swapped.toml"
check config_without_abuts fail "names no library.abuts" run greedy.gds --first 2 --config "$cases/config_none.toml"
check config_missing fail "configuration not found" run greedy.gds --config "$cases/nokit.toml"

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

check gds_missing fail "GDS not found" run nokit.gds
check gds_garbled fail "not a readable GDS" run garbled.gds
check gds_cut_short fail "not a readable GDS" run cut_short.gds
check two_boundaries fail "exactly one boundary" run two_boundaries.gds
check row_cell_missing fail "no row cell nokit_none" run greedy.gds --row-cell nokit_none
check layer_missing fail "no layer GatPoly.drawing" \
    "$python" "$cover" --gds "$cases/greedy.gds" --lyp "$cases/no_gatpoly.lyp" --lef "$cases/site.lef" --row-cell nokit_fill
check layers_garbled fail "not readable XML" \
    "$python" "$cover" --gds "$cases/greedy.gds" --lyp "$cases/garbled.lyp" --lef "$cases/site.lef" --row-cell nokit_fill
check site_missing fail "no SIZE of SITE CoreSite" \
    "$python" "$cover" --gds "$cases/greedy.gds" --lyp "$cases/layers.lyp" --lef "$cases/other_site.lef" --row-cell nokit_fill
check rule_missing fail "no positive value of M1_b" run greedy.gds --rules "$cases/no_m1_b.toml"
check pdk_root_unset fail "PDK_ROOT is not set" env -u PDK_ROOT "$python" "$cover"

# ----------------------------------------------------------------------------
# The kit
# ----------------------------------------------------------------------------

check kit pass "cover: 84 kit cells" "$python" "$cover" --report "$outdir/kit.md"

echo "abut_cover: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
