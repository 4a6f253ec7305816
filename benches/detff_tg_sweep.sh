#!/usr/bin/env bash
# ============================================================================
# detff_tg_sweep.sh : be_detff_tg_1 constraints swept against the Liberty
# ============================================================================

set -u -o pipefail

usage="usage: benches/detff_tg_sweep.sh NETLIST LIBERTY [OUTDIR]"
bench_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
repo_dir=$(dirname "$bench_dir")
deck="$bench_dir/detff_tg_sweep.sp"
ngspice_command="${NGSPICE:-ngspice}"
cell=be_detff_tg_1
ports="Q CLK D VDD VSS"

# corner
corner=typ_1p20V_25C
vdd=1.2
temperature=25
abstol=4e-10
libraries=(
    "cornerMOSlv.lib  mos_tt"
    "cornerMOShv.lib  mos_tt"
    "cornerRES.lib    res_typ"
    "cornerCAP.lib    cap_typ"
    "cornerHBT.lib    hbt_typ"
    "cornerDIO.lib    dio_tt"
)

# table point
# The first value of the first row: D and CLK slews both 0.0186 ns.
slew=0.0186

# quantities
# name  Liberty pin  timing_type  group  sweep kind (1 setup, 2 hold,
# 3 pulse)  CLK level after the edge, or 1 for a high pulse  D level after
# its edge  first step (ps)
quantities=(
    "setup_rising_D_rise   D    setup_rising     rise_constraint  1  1  1  -120"
    "setup_rising_D_fall   D    setup_rising     fall_constraint  1  1  0  -120"
    "hold_falling_D_rise   D    hold_falling     rise_constraint  2  0  1  -120"
    "hold_falling_D_fall   D    hold_falling     fall_constraint  2  0  0  -120"
    "min_pulse_width_high  CLK  min_pulse_width  rise_constraint  3  1  0  0"
    "min_pulse_width_low   CLK  min_pulse_width  fall_constraint  3  0  0  0"
)

# sweep
# 241 steps of 1 ps: a window of 240 ps. A setup or hold window lies inside
# the characteriser's first one, +-250 ps.
sweep_step=1
sweep_count=241

# agreement
# The Liberty holds the bisection's passing end plus flop.rs's MARGIN, so
# it lies 2 to 4 ps above the boundary for setup and hold (8 steps over
# 500 ps: 1.95 ps apart) and 2 to 6 ps above it for a pulse width (over
# 1031 ps: 4.03 ps). The sweep's first passing step plus the same margin
# must lie within 5 % of the Liberty value or 3 ps, the larger.
margin_ps=2
share=0.05
floor_ps=3

# log lines that void a run, as crates/charz/src/measure.rs reads them
log_errors='error|failed'

stop() {
    echo "sweep: $*" >&2
    exit 2
}

# arguments
if [[ $# -lt 2 || $# -gt 3 ]]; then
    stop "$usage"
fi
netlist=$1
liberty=$2
outdir=${3:-$repo_dir/build/bench/sweep/$cell}
[[ -f $netlist ]] || stop "netlist $netlist not found"
[[ -r $netlist ]] || stop "netlist $netlist not readable"
[[ -f $liberty ]] || stop "liberty $liberty not found"
[[ -r $liberty ]] || stop "liberty $liberty not readable"
[[ -f $deck ]] || stop "deck $deck not found"
grep -qiE "^\.subckt[[:space:]]+$cell[[:space:]]+$ports[[:space:]]*$" "$netlist" ||
    stop "netlist $netlist has no .subckt $cell $ports"
grep -qiE '^\.ends' "$netlist" || stop "netlist $netlist has no .ends"

# ----------------------------------------------------------------------------
# Kit and simulator
# ----------------------------------------------------------------------------

[[ -n ${PDK_ROOT:-} ]] || stop "PDK_ROOT is not set"
kit="$PDK_ROOT/ihp-sg13g2"
spiceinit="$kit/libs.tech/ngspice/.spiceinit"
models="$kit/libs.tech/ngspice/models"
for entry in "${libraries[@]}"; do
    read -r library _ <<< "$entry"
    [[ -f $models/$library ]] || stop "kit file $models/$library not found (PDK_ROOT=$PDK_ROOT)"
done
for file in "$spiceinit" "$models/sg13g2_bondpad.lib" "$kit/libs.tech/ngspice/osdi/psp103.osdi"; do
    [[ -f $file ]] || stop "kit file $file not found (PDK_ROOT=$PDK_ROOT)"
done
command -v "$ngspice_command" > /dev/null || stop "ngspice command '$ngspice_command' not found"

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# value at the table point
# liberty_value PIN TYPE GROUP INDICES prints the first value of the first
# row of GROUP in the one timing group of TYPE, related to CLK, on PIN of
# the cell; its index_1 (and index_2 when INDICES is 2) must start at the
# point. Every line of the file must be a group, an attribute, a comment
# or a closing brace. Fails with the reason otherwise.
liberty_value() {
    local pin=$1 type=$2 group=$3 indices=$4
    awk -v cell="$cell" -v pin="$pin" -v type="$type" -v group="$group" -v indices="$indices" \
        -v point="$slew" -v related="CLK" '
        function refuse(message) {
            print message
            refused = 1
            exit 1
        }
        function unquote(text) {
            gsub(/^[ \t]+|[ \t]+$/, "", text)
            if (text ~ /^".*"$/) text = substr(text, 2, length(text) - 2)
            return text
        }
        function first_entry(text,    parts) {
            if (!match(text, /"[^"]*"/)) return ""
            split(substr(text, RSTART + 1, RLENGTH - 2), parts, ",")
            gsub(/^[ \t]+|[ \t]+$/, "", parts[1])
            return parts[1]
        }
        function attribute(name, text) {
            if (timing_depth && depth == timing_depth) {
                if (name == "timing_type") timing_type = unquote(text)
                if (name == "related_pin") timing_related = unquote(text)
            }
            if (group_depth && depth == group_depth) {
                if (name == "index_1") { index_1 = first_entry(text); index_1_seen++ }
                if (name == "index_2") { index_2 = first_entry(text); index_2_seen++ }
                if (name == "values")  { value = first_entry(text); values_seen++ }
            }
        }
        function open_group(name, argument) {
            depth++
            if (name == "cell" && depth == 2 && argument == cell) {
                cell_depth = depth
                cells++
            }
            if (cell_depth && depth == cell_depth + 1 && name == "pin" && argument == pin) {
                pin_depth = depth
                pins++
            }
            if (pin_depth && depth == pin_depth + 1 && name == "timing") {
                timing_depth = depth
                timing_type = ""
                timing_related = ""
                groups = 0
                index_1 = index_2 = value = ""
                index_1_seen = index_2_seen = values_seen = 0
            }
            if (timing_depth && depth == timing_depth + 1 && name == group) {
                group_depth = depth
                groups++
            }
        }
        function close_group() {
            if (depth == 0) refuse(FILENAME ":" FNR ": closing brace outside every group")
            if (depth == group_depth) group_depth = 0
            if (depth == timing_depth) {
                if (timing_type == type) {
                    matches++
                    found_related = timing_related
                    found_groups = groups
                    found_index_1 = index_1
                    found_index_2 = index_2
                    found_index_1_seen = index_1_seen
                    found_index_2_seen = index_2_seen
                    found_value = value
                    found_values_seen = values_seen
                }
                timing_depth = 0
            }
            if (depth == pin_depth) pin_depth = 0
            if (depth == cell_depth) cell_depth = 0
            depth--
        }
        function at_point(text) {
            return text ~ number && text - point <= 1e-9 && point - text <= 1e-9
        }
        BEGIN {
            number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
            name_pattern = "[A-Za-z_][A-Za-z0-9_]*"
            where = "on pin " pin " of " cell
        }
        collecting {
            collected = collected " " $0
            if ($0 ~ /\)[ \t]*;[ \t]*$/) {
                collecting = 0
                attribute(collected_name, collected)
            }
            next
        }
        /^[ \t]*$/ || /^[ \t]*\/\*.*\*\/[ \t]*$/ {
            next
        }
        $0 ~ "^[ \t]*" name_pattern "[ \t]*\\([^(){}]*\\)[ \t]*\\{[ \t]*$" {
            line = $0
            sub(/^[ \t]*/, "", line)
            name = line
            sub(/[ \t]*\(.*/, "", name)
            argument = line
            sub(/^[^(]*\(/, "", argument)
            sub(/\)[^)]*$/, "", argument)
            open_group(name, unquote(argument))
            next
        }
        /^[ \t]*\}[ \t]*$/ {
            close_group()
            next
        }
        $0 ~ "^[ \t]*" name_pattern "[ \t]*:.*;[ \t]*$" {
            line = $0
            sub(/^[ \t]*/, "", line)
            name = line
            sub(/[ \t]*:.*/, "", name)
            text = line
            sub(/^[^:]*:/, "", text)
            sub(/;[ \t]*$/, "", text)
            attribute(name, text)
            next
        }
        $0 ~ "^[ \t]*" name_pattern "[ \t]*\\(.*\\)[ \t]*;[ \t]*$" {
            line = $0
            sub(/^[ \t]*/, "", line)
            name = line
            sub(/[ \t]*\(.*/, "", name)
            attribute(name, line)
            next
        }
        $0 ~ "^[ \t]*" name_pattern "[ \t]*\\([ \t]*\\\\[ \t]*$" {
            line = $0
            sub(/^[ \t]*/, "", line)
            collected_name = line
            sub(/[ \t]*\(.*/, "", collected_name)
            collected = ""
            collecting = 1
            next
        }
        {
            refuse(FILENAME ":" FNR ": unparsed line")
        }
        END {
            if (refused) exit 1
            if (collecting) refuse(FILENAME ": " collected_name " runs to the end of the file")
            if (depth != 0) refuse(FILENAME ": " depth " groups left open")
            if (cells == 0) refuse("no cell " cell)
            if (cells > 1) refuse("cell " cell " appears " cells " times")
            if (pins == 0) refuse("no pin " pin " in " cell)
            if (pins > 1) refuse("pin " pin " appears " pins " times in " cell)
            if (matches == 0) refuse("no " type " timing group " where)
            if (matches > 1) refuse(type " appears " matches " times " where)
            if (found_related != related) refuse(type " " where " is related to \"" found_related "\", not " related)
            if (found_groups == 0) refuse("no " group " in " type " " where)
            if (found_groups > 1) refuse(group " appears " found_groups " times in " type " " where)
            if (found_index_1_seen != 1 || !at_point(found_index_1))
                refuse(group " of " type " " where ": index_1 does not start at " point)
            if (indices == 2 && (found_index_2_seen != 1 || !at_point(found_index_2)))
                refuse(group " of " type " " where ": index_2 does not start at " point)
            if (found_values_seen != 1) refuse(group " of " type " " where ": no values")
            if (found_value !~ number)
                refuse(group " of " type " " where ": first value \"" found_value "\" is not a number")
            print found_value
        }
    ' "$liberty"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# run deck
# The deck's title with the quantity, the characteriser's model setup, the
# sweep's parameters, the cell, the options and the deck's body.
compose() {
    local name=$1 kind=$2 clock_after=$3 data_new=$4 first=$5 entry library section
    echo "$cell $name sweep, $corner"
    for entry in "${libraries[@]}"; do
        read -r library section <<< "$entry"
        echo ".lib $models/$library $section"
    done
    echo ".include $models/sg13g2_bondpad.lib"
    echo ".option seed=1"
    echo ".temp $temperature"
    echo ".param vdd=$vdd"
    echo ".param sweep_kind  = $kind"
    echo ".param clock_after = $clock_after"
    echo ".param data_new    = $data_new"
    echo ".param clock_slew  = $slew"
    echo ".param data_slew   = $slew"
    echo ".param sweep_first = $first"
    echo ".param sweep_step  = $sweep_step"
    echo ".param sweep_count = $sweep_count"
    echo ".include $cell.spice"
    echo ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol=$abstol"
    tail -n +2 "$deck"
}

# boundary of a sweep file
# sweep_boundary FILE VALUES FIRST prints "worst|by value": the first
# passing step of each value of Q in VALUES, and the largest of them, the
# first of equals. Every step of every value must appear once, at its
# time, with a pass of 0 or 1; a value that never passes, passes at the
# first step, or fails again after its first pass fails with the reason.
sweep_boundary() {
    local file=$1 values=$2 first=$3
    awk -v values="$values" -v first="$first" -v step="$sweep_step" -v count="$sweep_count" \
        -v name="$(basename "$file")" '
        function refuse(message) {
            print message
            refused = 1
            exit 1
        }
        BEGIN {
            number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
            wanted = split(values, value, " ")
            for (v = 1; v <= wanted; v++) known[value[v]] = 1
        }
        {
            if (NF != 4) refuse(name ":" FNR ": expected a step, a time, a value and a pass")
            for (i = 1; i <= 4; i++)
                if ($i !~ number) refuse(name ":" FNR ": \"" $i "\" is not a number")
            if ($1 !~ /^[0-9]+$/ || $1 + 0 >= count) refuse(name ":" FNR ": step " $1 " is not in the sweep")
            time = first + $1 * step
            if ($2 - time > 1e-6 || time - $2 > 1e-6) refuse(name ":" FNR ": step " $1 " at " $2 " ps, not " time " ps")
            if (!($3 in known)) refuse(name ":" FNR ": Q to " $3 " is not swept")
            key = $3 SUBSEP ($1 + 0)
            if (key in pass) refuse(name ":" FNR ": step " $1 " of Q to " $3 " appears twice")
            if ($4 == -1) refuse(name ":" FNR ": Q to " $3 " at " $2 " ps ends before the stop or has no sample after the deadline")
            if ($4 != 0 && $4 != 1) refuse(name ":" FNR ": pass \"" $4 "\" is not 0 or 1")
            pass[key] = $4 + 0
        }
        END {
            if (refused) exit 1
            if (NR == 0) refuse(name " is empty")
            last = first + (count - 1) * step
            for (v = 1; v <= wanted; v++) {
                x = value[v]
                found = -1
                for (k = 0; k < count; k++) {
                    key = x SUBSEP k
                    if (!(key in pass)) refuse(name ": step " k " of Q to " x " is missing")
                    if (pass[key] == 1 && found < 0) found = k
                    if (pass[key] == 0 && found >= 0)
                        refuse("Q to " x " fails again at " first + k * step " ps after passing at " first + found * step " ps")
                }
                if (found < 0) refuse("Q to " x " never passes from " first " to " last " ps")
                if (found == 0) refuse("Q to " x " passes at the first step, " first " ps: the boundary lies below the window")
                boundary = first + found * step
                if (wanted > 1) detail = detail (detail == "" ? "" : ", ") "D " x ": " boundary
                if (v == 1 || boundary > worst) worst = boundary
            }
            printf "%s|%s\n", worst, (wanted > 1 ? detail : "-")
        }
    ' "$file"
}

# agreement of a sweep and the Liberty
# agreement SWEEP_PS LIBERTY_NS prints "swept|liberty|difference|bound" in
# ps and succeeds when the difference lies within the bound.
agreement() {
    awk -v boundary="$1" -v liberty="$2" -v margin="$margin_ps" -v share="$share" -v floor="$floor_ps" 'BEGIN {
        swept = boundary + margin
        value = liberty * 1000
        difference = swept - value
        bound = share * (value < 0 ? -value : value)
        if (bound < floor) bound = floor
        printf "%.1f|%.2f|%+.2f|%.2f\n", swept, value, difference, bound
        exit !(difference <= bound && -difference <= bound)
    }'
}

# Liberty values, before any run
declare -A liberty_of=()
declare -A liberty_error=()
for row in "${quantities[@]}"; do
    read -r name pin type group kind clock_after data_new first <<< "$row"
    indices=2
    [[ $kind == 3 ]] && indices=1
    if value=$(liberty_value "$pin" "$type" "$group" "$indices"); then
        liberty_of[$name]=$value
    else
        liberty_error[$name]=$value
    fi
done

# runs, all at once, one thread each
pids=()
for row in "${quantities[@]}"; do
    read -r name pin type group kind clock_after data_new first <<< "$row"
    run="$outdir/$name"
    rm -rf "$run"
    mkdir -p "$run" || stop "cannot create $run"
    cp "$spiceinit" "$run/.spiceinit"
    cp "$netlist" "$run/$cell.spice"
    compose "$name" "$kind" "$clock_after" "$data_new" "$first" > "$run/detff_tg_sweep.sp"
    (
        cd "$run" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 "$ngspice_command" -b detff_tg_sweep.sp > ngspice.log 2>&1
        echo "$?" > status.txt
    ) &
    pids+=($!)
done
for pid in "${pids[@]}"; do
    wait "$pid"
done

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# a run's failure, or its boundary
run_failure() {
    local run=$1 status temperature_found
    status=$(cat "$run/status.txt" 2> /dev/null || echo unknown)
    if [[ $status != 0 ]]; then
        echo "ngspice exited with status $status"
        return 0
    fi
    if grep -qiE "$log_errors" "$run/ngspice.log"; then
        echo "ngspice log: $(grep -iE -m 1 "$log_errors" "$run/ngspice.log")"
        return 0
    fi
    temperature_found=$(sed -n 's/^Doing analysis at TEMP = \([-+0-9.eE]*\).*/\1/p' "$run/ngspice.log" | head -n 1)
    if [[ -z $temperature_found ]]; then
        echo "no analysis temperature in the log"
        return 0
    fi
    if ! awk -v a="$temperature_found" -v b="$temperature" 'BEGIN { exit !(a - b <= 0.001 && b - a <= 0.001) }'; then
        echo "analysis ran at $temperature_found C, not $temperature C"
        return 0
    fi
    if [[ ! -f $run/sweep.txt ]]; then
        echo "no sweep.txt"
        return 0
    fi
    return 1
}

echo
echo "$cell at $corner, D and CLK slews $slew ns: sweeps of $sweep_count steps of $sweep_step ps"
echo "against $liberty; bound: the larger of $(awk -v s="$share" 'BEGIN { print s * 100 }') % of the Liberty value and $floor_ps ps"
echo
format='%-21s  %-10s  %-6s  %-8s  %-8s  %-10s  %-6s  %-18s  %s\n'
printf "$format" quantity window "sweep" "+ margin" Liberty difference bound "by D" verdict
printf "$format" "" "(ps)" "(ps)" "(ps)" "(ps)" "(ps)" "(ps)" "(ps)" ""

passed=0
failed=0
reasons=()
for row in "${quantities[@]}"; do
    read -r name pin type group kind clock_after data_new first <<< "$row"
    run="$outdir/$name"
    window=$(awk -v a="$first" -v s="$sweep_step" -v n="$sweep_count" 'BEGIN { printf "%s..%s", a, a + (n - 1) * s }')
    case $kind in
        1) values=$data_new ;;
        2) values=$((1 - data_new)) ;;
        *) values="1 0" ;;
    esac
    boundary=-
    detail=-
    swept=-
    shown_liberty=-
    difference=-
    bound=-
    verdict=FAILED
    reason=
    if reason=$(run_failure "$run"); then
        :
    elif ! result=$(sweep_boundary "$run/sweep.txt" "$values" "$first"); then
        reason=$result
    else
        reason=
        boundary=${result%%|*}
        detail=${result#*|}
    fi
    if [[ -n ${liberty_error[$name]+set} ]]; then
        reason="${reason:+$reason; }Liberty: ${liberty_error[$name]}"
    else
        shown_liberty=$(awk -v v="${liberty_of[$name]}" 'BEGIN { printf "%.2f", v * 1000 }')
    fi
    if [[ -z $reason ]]; then
        if figures=$(agreement "$boundary" "${liberty_of[$name]}"); then
            verdict=agree
        else
            verdict=DISAGREE
            reason="the sweep's $(cut -d '|' -f 1 <<< "$figures") ps and the Liberty's $(cut -d '|' -f 2 <<< "$figures") ps differ by more than $(cut -d '|' -f 4 <<< "$figures") ps"
        fi
        IFS='|' read -r swept shown_liberty difference bound <<< "$figures"
    fi
    printf "$format" "$name" "$window" "$boundary" "$swept" "$shown_liberty" "$difference" "$bound" "$detail" "$verdict"
    if [[ $verdict == agree ]]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        reasons+=("$name: $reason")
    fi
done

echo
echo "run folders under $outdir"
for reason in "${reasons[@]}"; do
    echo "FAIL $reason"
done
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
