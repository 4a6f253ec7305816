#!/usr/bin/env bash
# ============================================================================
# composite.sh : fa1 from kit cells against be_fa_1
# ============================================================================
# usage: flow/synth/composite.sh OUTDIR
#
# Maps tests/cases/fa1.v to the kit's typical cells, proves the mapped
# netlist equal to the RTL, and times it and tests/cases/fa1_bedge.v with
# OpenSTA under one input transition and output load. Every worst path is
# summed again from Liberty tables by pathcheck.awk. The figures go to
# OUTDIR/figures.tsv, the reports to OUTDIR/kit and OUTDIR/be_fa_1.
#
# environment
#   PDK_ROOT   kit root, holding ihp-sg13g2
#   BEDGE_LIB  bedge Liberty, typical corner (build/views/bedge_typ_1p20V_25C.lib)
#   YOSYS, STA commands (yosys, sta)

set -u -o pipefail

usage="usage: flow/synth/composite.sh OUTDIR"
flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
repo_dir=$(cd "$flow_dir/../.." && pwd)
yosys_command=${YOSYS:-yosys}
sta_command=${STA:-sta}
bedge_lib=${BEDGE_LIB:-$repo_dir/build/views/bedge_typ_1p20V_25C.lib}
bedge_models=${BEDGE_MODELS:-$repo_dir/build/views/bedge.v}
rtl=$repo_dir/tests/cases/fa1.v
bedge_netlist=$repo_dir/tests/cases/fa1_bedge.v
tool_timeout=600

# boundary: grid points of both Liberty files
transition=0.0966
load=0.0234

# second method: 1 % or 1 ps, the larger
check_relative=0.01
check_absolute=0.001

stop() {
    echo "composite: $*" >&2
    exit 2
}

# arguments
[[ $# -eq 1 ]] || stop "$usage"
outdir=$1
mkdir -p "$outdir" || stop "cannot make $outdir"
outdir=$(cd "$outdir" && pwd)

# inputs
[[ -n ${PDK_ROOT:-} ]] || stop "PDK_ROOT is not set"
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
[[ -f $kit_lib ]] || stop "kit Liberty $kit_lib not found (PDK_ROOT=$PDK_ROOT)"
[[ -f $bedge_lib ]] || stop "bedge Liberty $bedge_lib not found (make merge writes it)"
[[ -f $bedge_models ]] || stop "bedge Verilog models $bedge_models not found (make merge writes them)"
grep -q '^ *cell *( *"\{0,1\}be_fa_1"\{0,1\} *)' "$bedge_lib" || stop "bedge Liberty $bedge_lib has no cell be_fa_1"
for file in "$rtl" "$bedge_netlist" "$flow_dir/composite.tcl" "$flow_dir/stat.tcl" \
            "$flow_dir/equiv.tcl" "$flow_dir/timing.tcl" "$flow_dir/pathcheck.awk"; do
    [[ -f $file ]] || stop "$file not found"
done
command -v "$yosys_command" > /dev/null || stop "yosys command '$yosys_command' not found"
command -v "$sta_command" > /dev/null || stop "sta command '$sta_command' not found"
command -v timeout > /dev/null || stop "timeout command not found"

# provenance
commit=$(git -C "$repo_dir" rev-parse --short HEAD) || stop "no git commit at $repo_dir"
if [[ -n $(git -C "$repo_dir" status --porcelain) ]]; then
    tree="with uncommitted changes"
else
    tree="clean"
fi
yosys_version=$("$yosys_command" -V | awk 'NR == 1 { print $1, $2 }') || stop "yosys -V failed"
sta_version=$("$sta_command" -version | head -n 1) || stop "sta -version failed"
bedge_sum=$(sha256sum "$bedge_lib" | cut -c 1-12) || stop "cannot read $bedge_lib"
bedge_name=$(realpath --relative-base="$repo_dir" "$bedge_lib") || stop "cannot resolve $bedge_lib"

kit_dir=$outdir/kit
fa_dir=$outdir/be_fa_1
rm -rf "$kit_dir" "$fa_dir" "$outdir/figures.tsv"
mkdir -p "$kit_dir" "$fa_dir" || stop "cannot make run folders in $outdir"

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

# run_yosys LOG SCRIPT: abc needs a short TMPDIR and a terminal type
run_yosys() {
    env TMPDIR=/tmp TERM=xterm timeout "$tool_timeout" \
        "$yosys_command" -q -l "$1" -c "$2" > /dev/null 2>&1 ||
        stop "yosys $(basename "$2") failed (log $1)"
}

# run_sta DIR LIB NETLIST
run_sta() {
    STUDY_LIB=$2 STUDY_NETLIST=$3 STUDY_TRANSITION=$transition STUDY_LOAD=$load STUDY_REPORTS=$1 \
        timeout "$tool_timeout" "$sta_command" -no_init -no_splash -exit "$flow_dir/timing.tcl" \
        > "$1/sta.log" 2>&1 || stop "sta failed (log $1/sta.log)"
    grep -qx ' time 1ns' "$1/units.rpt" 2> /dev/null || stop "$1/units.rpt lacks the line 'time 1ns'"
    grep -qx ' capacitance 1pF' "$1/units.rpt" || stop "$1/units.rpt lacks the line 'capacitance 1pF'"
}

# prove DIR LIB NETLIST: sat ends in SUCCESS, or the run stops
prove() {
    local name
    name=$(basename "$3")
    STUDY_RTL=$rtl STUDY_LIB=$2 STUDY_NETLIST=$3 STUDY_PROOF=$1/proof.rpt \
        env TMPDIR=/tmp TERM=xterm timeout "$tool_timeout" \
        "$yosys_command" -q -l "$1/equiv.log" -c "$flow_dir/equiv.tcl" > /dev/null 2>&1
    [[ -f $1/proof.rpt ]] || stop "proof of $name against fa1.v undecided: no report (log $1/equiv.log)"
    if grep -q 'model found: FAIL!$' "$1/proof.rpt"; then
        stop "proof of $name against fa1.v failed: counterexample in $1/proof.rpt"
    fi
    grep -q '^SAT proof finished - no model found: SUCCESS!$' "$1/proof.rpt" ||
        stop "proof of $name against fa1.v undecided: no SUCCESS line in $1/proof.rpt"
    grep -q '^Import proof-constraint: \\trigger = 1'"'"'0$' "$1/proof.rpt" ||
        stop "proof of $name against fa1.v undecided: no constraint on trigger in $1/proof.rpt"
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# stat_area REPORT
stat_area() {
    local value
    value=$(awk '/^ *Chip area for module .\\fa1.: / { print $NF; n++ } END { exit n != 1 }' "$1") ||
        stop "$1 lacks one 'Chip area for module' line"
    [[ $value =~ ^[0-9]+(\.[0-9]+)?$ ]] || stop "$1: area '$value' is not a number"
    echo "$value"
}

# stat_cells REPORT: count, then the cell types as "N type" pairs
stat_cells() {
    awk '
        / cells$/ && NF == 3 && $1 ~ /^[0-9]+$/ { count = $1; listing = 1; next }
        listing && NF == 3 && $1 ~ /^[0-9]+$/ && $3 !~ /^\$/ { types = types (types == "" ? "" : ", ") $1 " " $3; total += $1; next }
        { listing = 0 }
        END {
            if (count == "" || types == "" || total != count) exit 1
            printf "%s\t%s\n", count, types
        }
    ' "$1" || stop "$1 lacks a cell count and its cell types"
}

# arrival REPORT: data arrival time in ns
arrival() {
    local value
    value=$(awk '/data arrival time$/ { print $1; n++ } END { exit n != 1 }' "$1" 2> /dev/null) ||
        stop "$1 lacks one 'data arrival time' line"
    [[ $value =~ ^[0-9]+\.[0-9]+$ ]] || stop "$1: arrival '$value' is not a number"
    echo "$value"
}

# check DIR NAME LIB NETLIST: second method on DIR/NAME.rpt
check() {
    awk -f "$flow_dir/pathcheck.awk" -v transition="$transition" -v port_load="$load" \
        -v tol_rel="$check_relative" -v tol_abs="$check_absolute" \
        "$4" "$3" "$1/$2.rpt" > "$1/check_$2.tsv" 2> "$1/check_$2.err" ||
        stop "second method on $1/$2.rpt: $(cat "$1/check_$2.err")"
}

# path TSV: path of a checked report, in words
path() {
    awk -F '\t' '
        $1 == "path" { start = $2 " " $3; end = $4 " " $5 }
        $1 == "stage" {
            cell = $3
            sub(/^sg13g2_/, "", cell)
            stages = stages " > " cell " " $4 "-" $6
        }
        END { if (start == "" || stages == "") exit 1; print start stages " > " end }
    ' "$1" || stop "$1 has no path and stages"
}

# to_ps NS
to_ps() {
    awk -v ns="$1" 'BEGIN { printf "%.1f", ns * 1000 }'
}

# ----------------------------------------------------------------------------
# Kit composite
# ----------------------------------------------------------------------------

STUDY_RTL=$rtl STUDY_LIB=$kit_lib STUDY_NETLIST=$kit_dir/fa1_mapped.v STUDY_STAT=$kit_dir/stat.rpt \
    run_yosys "$kit_dir/synth.log" "$flow_dir/composite.tcl"
[[ -f $kit_dir/fa1_mapped.v ]] || stop "mapped netlist $kit_dir/fa1_mapped.v not written"
prove "$kit_dir" "$kit_lib" "$kit_dir/fa1_mapped.v"
run_sta "$kit_dir" "$kit_lib" "$kit_dir/fa1_mapped.v"

# ----------------------------------------------------------------------------
# be_fa_1
# ----------------------------------------------------------------------------

STUDY_LIB=$bedge_lib STUDY_NETLIST=$bedge_netlist STUDY_STAT=$fa_dir/stat.rpt \
    run_yosys "$fa_dir/stat.log" "$flow_dir/stat.tcl"
STUDY_MODELS=$bedge_models prove "$fa_dir" "$bedge_lib" "$bedge_netlist"
run_sta "$fa_dir" "$bedge_lib" "$bedge_netlist"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

{
    printf 'commit\t%s\n' "$commit"
    printf 'tree\t%s\n' "$tree"
    printf 'yosys\t%s\n' "$yosys_version"
    printf 'sta\t%s\n' "$sta_version"
    printf 'bedge_lib\t%s\n' "$bedge_name"
    printf 'bedge_lib_sha256\t%s\n' "$bedge_sum"
    printf 'transition_ns\t%s\n' "$transition"
    printf 'load_pf\t%s\n' "$load"
    printf 'check_relative\t%s\n' "$check_relative"
    printf 'check_absolute_ns\t%s\n' "$check_absolute"
} > "$outdir/figures.new"

for design in kit be_fa_1; do
    if [[ $design == kit ]]; then
        dir=$kit_dir lib=$kit_lib netlist=$kit_dir/fa1_mapped.v
    else
        dir=$fa_dir lib=$bedge_lib netlist=$bedge_netlist
    fi
    area=$(stat_area "$dir/stat.rpt") || exit 2
    cells=$(stat_cells "$dir/stat.rpt") || exit 2
    {
        printf '%s.area_um2\t%s\n' "$design" "$area"
        printf '%s.cells\t%s\n' "$design" "${cells%%$'\t'*}"
        printf '%s.cell_types\t%s\n' "$design" "${cells#*$'\t'}"
        printf '%s.proof\t%s\n' "$design" "SUCCESS"
    } >> "$outdir/figures.new"
    for report in worst to_s to_co; do
        ns=$(arrival "$dir/$report.rpt") || exit 2
        check "$dir" "$report" "$lib" "$netlist"
        words=$(path "$dir/check_$report.tsv") || exit 2
        sum=$(awk -F '\t' '$1 == "total" { print $2 }' "$dir/check_$report.tsv")
        {
            printf '%s.%s_ps\t%s\n' "$design" "$report" "$(to_ps "$ns")"
            printf '%s.%s_path\t%s\n' "$design" "$report" "$words"
            printf '%s.%s_tables_ps\t%s\n' "$design" "$report" "$(to_ps "$sum")"
        } >> "$outdir/figures.new"
    done
done
mv "$outdir/figures.new" "$outdir/figures.tsv"

# summary
awk -F '\t' '{ printf "%-22s %s\n", $1, $2 }' "$outdir/figures.tsv"
echo "composite: figures in $outdir/figures.tsv"
