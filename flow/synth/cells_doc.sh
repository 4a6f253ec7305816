#!/usr/bin/env bash
# ============================================================================
# cells_doc.sh : doc/study/cells.md from a composite.sh run
# ============================================================================
# usage: flow/synth/cells_doc.sh RUNDIR DOC
#
# Reads RUNDIR/figures.tsv and the second method's tables beside it, and
# writes the study document to DOC. A missing figure or table stops it
# before DOC is touched.

set -u -o pipefail

usage="usage: flow/synth/cells_doc.sh RUNDIR DOC"

stop() {
    echo "cells_doc: $*" >&2
    exit 2
}

[[ $# -eq 2 ]] || stop "$usage"
run=$1
doc=$2
figures=$run/figures.tsv
[[ -f $figures ]] || stop "figures $figures not found"

# figures
declare -A fig
while IFS=$'\t' read -r key value; do
    [[ -n $key ]] && fig[$key]=$value
done < "$figures"

# get KEY: a figure that must be present and not empty
get() {
    [[ -n ${fig[$1]:-} ]] || stop "$figures lacks $1"
    printf '%s' "${fig[$1]}"
}

# number KEY: a figure that must be a number
number() {
    local value
    value=$(get "$1") || exit 2
    [[ $value =~ ^[0-9]+(\.[0-9]+)?$ ]] || stop "$figures: $1 '$value' is not a number"
    printf '%s' "$value"
}

for key in commit tree yosys sta bedge_lib bedge_lib_sha256 \
           kit.cell_types kit.proof be_fa_1.cell_types be_fa_1.proof; do
    get "$key" > /dev/null || exit 2
done
for key in transition_ns load_pf check_relative check_absolute_ns \
           kit.area_um2 kit.cells be_fa_1.area_um2 be_fa_1.cells; do
    number "$key" > /dev/null || exit 2
done
for design in kit be_fa_1; do
    for report in worst to_s to_co; do
        number "$design.${report}_ps" > /dev/null || exit 2
        number "$design.${report}_tables_ps" > /dev/null || exit 2
        get "$design.${report}_path" > /dev/null || exit 2
        [[ -f $run/$design/check_$report.tsv ]] || stop "$run/$design/check_$report.tsv not found"
    done
    [[ $(get "$design.proof") == SUCCESS ]] || stop "$figures: $design.proof is not SUCCESS"
done

# scaled FORMAT NUMBER FACTOR
scaled() {
    awk -v form="$1" -v x="$2" -v k="$3" 'BEGIN { printf form, x * k }'
}

# ratio A B: A as a percentage of B
ratio() {
    awk -v a="$1" -v b="$2" 'BEGIN { if (b <= 0) exit 1; printf "%.0f", 100 * a / b }' ||
        stop "ratio of $1 to $2"
}

# stages LABEL DESIGN REPORT: second method table rows
stages() {
    awk -F '\t' -v design="$1" '
        $1 == "stage" {
            printf "| %s | %s | %s to %s | %s to %s | %.1f | %.2f | %.1f | %.1f |\n",
                design, $3, $4, $6, $5, $7, $8 * 1000, $9 * 1000, $10 * 1000, $11 * 1000
            n++
        }
        END { exit n == 0 }
    ' "$run/$2/check_$3.tsv" || stop "$run/$2/check_$3.tsv has no stage"
}

# difference DESIGN REPORT: table sum minus STA arrival, in ps
difference() {
    awk -F '\t' '
        $1 == "total" {
            v = sprintf("%+.1f", $4 * 1000)
            if (v == "-0.0" || v == "+0.0") v = "0.0"
            printf "%s", v
            n++
        }
        END { exit n != 1 }
    ' \
        "$run/$1/check_$2.tsv" || stop "$run/$1/check_$2.tsv has no total"
}

kit_area=$(scaled '%.3f' "$(number kit.area_um2)" 1)
fa_area=$(scaled '%.3f' "$(number be_fa_1.area_um2)" 1)
transition_ps=$(scaled '%.1f' "$(number transition_ns)" 1000)
load_ff=$(scaled '%.1f' "$(number load_pf)" 1000)
tolerance_pct=$(scaled '%.0f' "$(number check_relative)" 100)
tolerance_ps=$(scaled '%.0f' "$(number check_absolute_ns)" 1000)
area_ratio=$(ratio "$(number be_fa_1.area_um2)" "$(number kit.area_um2)") || exit 2
delay_ratio=$(ratio "$(number be_fa_1.worst_ps)" "$(number kit.worst_ps)") || exit 2
carry_ratio=$(ratio "$(number be_fa_1.to_co_ps)" "$(number kit.to_co_ps)") || exit 2
kit_stages=$(stages "Kit composite" kit worst) || exit 2
fa_stages=$(stages be_fa_1 be_fa_1 worst) || exit 2
declare -A diff
for design in kit be_fa_1; do
    for report in worst to_s to_co; do
        diff[$design.$report]=$(difference "$design" "$report") || exit 2
    done
done

mkdir -p "$(dirname "$doc")" || stop "cannot make the folder of $doc"
cat > "$doc.new" <<EOF
<!-- Written by make study-cells (flow/synth/cells_doc.sh); do not edit. -->
# Study: be_fa_1 against the kit's full adder

## 1 Design

be_fa_1 is the library's one-bit full adder, S = A^B^CI and CO = maj(A, B, CI), 18 sites wide. The kit has no full-adder cell, so a design that needs one gets the composite that synthesis maps from RTL to the kit's gates. This study sets be_fa_1 against that composite at the typical corner, 1.20 V and 25 C.

The composite is tests/cases/fa1.v, \`assign {co, s} = a + b + ci\`, mapped by Yosys and ABC to the kit's typical Liberty alone. The cell is tests/cases/fa1_bedge.v, the same module holding one be_fa_1. Both netlists are timed by OpenSTA with their Liberty files, every input driven by a transition of $transition_ps ps and every output loaded by $load_ff fF, grid points of both Liberty files. No clock is defined: the worst delay is the latest arrival of report_checks -unconstrained.

The composite's area is the sum of its cells' areas and its internal nets carry pin capacitance only, with no wire load. Both omissions favour the composite, while be_fa_1's tables come from its extracted layout and include its internal wiring.

## 2 Results

The area, cell count and worst delay of each design are given in the following table. Area is in um^2 and delay in ps.

| Design | Cells | Area | Worst delay | Worst path |
|---|---:|---:|---:|---|
| Kit composite | $(get kit.cells) | $kit_area | $(get kit.worst_ps) | $(get kit.worst_path) |
| be_fa_1 | $(get be_fa_1.cells) | $fa_area | $(get be_fa_1.worst_ps) | $(get be_fa_1.worst_path) |

The composite's cells are $(get kit.cell_types). be_fa_1 takes $area_ratio % of the composite's area, and its worst delay is $delay_ratio % of the composite's.

The worst delay to each output is given in the following table, in ps.

| Design | To S | Path to S | To CO | Path to CO |
|---|---:|---|---:|---|
| Kit composite | $(get kit.to_s_ps) | $(get kit.to_s_path) | $(get kit.to_co_ps) | $(get kit.to_co_path) |
| be_fa_1 | $(get be_fa_1.to_s_ps) | $(get be_fa_1.to_s_path) | $(get be_fa_1.to_co_ps) | $(get be_fa_1.to_co_path) |

The carry delay of be_fa_1 is $carry_ratio % of the composite's.

## 3 Equivalence

The mapped netlist is proved equal to the RTL: Yosys builds a miter of the two, with the kit's cells modelled by their Liberty functions, and a SAT proof shows its trigger output low for every input. Yosys reported the proof $(get kit.proof). The same proof of tests/cases/fa1_bedge.v, with be_fa_1 modelled by its Liberty functions, was reported $(get be_fa_1.proof), so the cell's pins are wired as the RTL expects.

## 4 Second method

Each reported path is summed again from Liberty tables by flow/synth/pathcheck.awk, outside OpenSTA. A stage's load is the output load on a port plus the capacitance of every cell input on the net, the upper end of its range where the Liberty gives one, as a max-delay analysis takes it. The first slew is the input transition and each later slew comes from the stage before. A delay is the largest of the arc's timing groups whose sense allows its edges, interpolated bilinearly. The sum must match the OpenSTA arrival within $tolerance_pct % or $tolerance_ps ps, the larger, or the run fails.

The stages of both worst paths are given in the following table. Slews and delays are in ps, loads in fF.

| Design | Cell | Arc | Edges | Slew in | Load | Table delay | OpenSTA delay |
|---|---|---|---|---:|---:|---:|---:|
$kit_stages
$fa_stages

The sums of all six paths are given in the following table, in ps.

| Design | Path | OpenSTA | Table sum | Difference |
|---|---|---:|---:|---:|
| Kit composite | worst | $(get kit.worst_ps) | $(get kit.worst_tables_ps) | ${diff[kit.worst]} |
| Kit composite | to S | $(get kit.to_s_ps) | $(get kit.to_s_tables_ps) | ${diff[kit.to_s]} |
| Kit composite | to CO | $(get kit.to_co_ps) | $(get kit.to_co_tables_ps) | ${diff[kit.to_co]} |
| be_fa_1 | worst | $(get be_fa_1.worst_ps) | $(get be_fa_1.worst_tables_ps) | ${diff[be_fa_1.worst]} |
| be_fa_1 | to S | $(get be_fa_1.to_s_ps) | $(get be_fa_1.to_s_tables_ps) | ${diff[be_fa_1.to_s]} |
| be_fa_1 | to CO | $(get be_fa_1.to_co_ps) | $(get be_fa_1.to_co_tables_ps) | ${diff[be_fa_1.to_co]} |

## 5 Commands

Every figure above was made by \`make study-cells\` at commit $(get commit), working tree $(get tree), with $(get yosys) and OpenSTA $(get sta). The run reads the kit's \$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and $(get bedge_lib), whose SHA-256 begins $(get bedge_lib_sha256). The target runs flow/synth/composite.sh build/study/cells/run, whose commands are listed in the following table.

| Figure | Command |
|---|---|
| Composite netlist, cells and area | \`yosys -c flow/synth/composite.tcl\`: synth -top fa1; abc -liberty KIT; opt_clean; stat -liberty KIT |
| be_fa_1 cells and area | \`yosys -c flow/synth/stat.tcl\`: read_liberty -lib BEDGE; stat -liberty BEDGE |
| Equivalence | \`yosys -c flow/synth/equiv.tcl\`: miter -equiv -flatten; sat -verify -prove trigger 0 |
| Worst delays and paths | \`sta -exit flow/synth/timing.tcl\`: set_input_transition; set_load; report_checks -unconstrained -path_delay max |
| Table sums | \`awk -f flow/synth/pathcheck.awk\` on each report_checks path |

The run stops with a non-zero status if a Liberty file is missing or lacks be_fa_1, if a report lacks its expected line, if a proof is undecided or fails, or if a table sum disagrees. Its tests, flow/synth/composite_test.sh, run first in the target and show each of these refusals.
EOF
grep -q '^| be_fa_1 | worst |' "$doc.new" || stop "document incomplete"
mv "$doc.new" "$doc"
echo "cells_doc: wrote $doc"
