#!/usr/bin/env bash
# ============================================================================
# schematic.sh : schematic bench of one cell at both CI corners
# ============================================================================

set -u -o pipefail

usage="usage: benches/schematic.sh CELL NETLIST [OUTDIR]"
bench_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
repo_dir=$(dirname "$bench_dir")
# shellcheck source=benches/netlist.sh
source "$bench_dir/netlist.sh"
deck_dir=${SCHEMATIC_DECKS:-$bench_dir}
ngspice_command="${NGSPICE:-ngspice}"

# corner  model section  VDD (V)  temperature (C)
corners=(
    "typ_1p20V_25C    mos_tt  1.20  25"
    "slow_1p08V_125C  mos_ss  1.08  125"
)

# delay check
# The deck writes the check input and output around the check edge; the
# delay taken from those samples must match the deck's meas figure within
# 2 % or 2 ps, the larger.
check_relative=0.02
check_absolute=2e-12

# log lines that void a run
# A vector that checkvalid finds missing leaves the figures that use it
# unset.
log_errors='error|warning from checkvalid'

stop() {
    echo "schematic: $*" >&2
    exit 2
}

# arguments
if [[ $# -lt 2 || $# -gt 3 ]]; then
    stop "$usage"
fi
cell=$1
netlist=$2
[[ $cell =~ ^[A-Za-z][A-Za-z0-9_]*$ ]] || stop "unparsed cell name '$cell'"
outdir=${3:-$repo_dir/build/bench/schematic/$cell}
deck="$deck_dir/${cell}_schematic.sp"
[[ -f $netlist ]] || stop "netlist $netlist not found"
[[ -r $netlist ]] || stop "netlist $netlist not readable"
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")
[[ -f $deck ]] || stop "deck $deck not found"

# ----------------------------------------------------------------------------
# Cell description
# ----------------------------------------------------------------------------

# The deck's `* bench` lines give the .SUBCKT ports in order, the inputs in
# vector digit order, one expectation per output and the check edge:
#   * bench ports   CO S A B CI VDD VSS
#   * bench inputs  A B CI
#   * bench expect  CO = A & B | CI & (A | B)
#   * bench check   CI rise 32n CO rise
# Expectations take !, &, ^ and |, tightest first as in the cells'
# functions, and parentheses. Anything else, or any port left over, is
# refused.
#
# A flop clocked on both edges adds its clock, the vector captured at each
# clock edge (the first a rise), the deck's runs and the edge spacing:
#   * bench clock    CLK
#   * bench edges    1 0 0 1 1 0 1 0 0 0 1 1 1 0 0 1 0 1 1 0
#   * bench runs     sharp slow
#   * bench spacing  16n
#   * bench check    CLK rise 112n Q rise
# Its expectations give each output from the vector captured at the last
# edge. Edge k starts at k times the spacing, and the check names one edge
# of the first run.
name_pattern='^[A-Za-z_][A-Za-z0-9_]*$'
ports=()
inputs=()
outputs=()
edges=()
runs=()
declare -A expectation=()
declare -A input_index=()
check_line=
clock=
spacing=

refuse_deck() {
    stop "$deck:$1: $2"
}

line_number=0
while IFS= read -r line || [[ -n $line ]]; do
    line_number=$((line_number + 1))
    [[ $line =~ ^\*[[:space:]]*bench([[:space:]]|$) ]] || continue
    read -r _ _ key rest <<< "${line/#\*bench/* bench}"
    case $key in
        ports)
            [[ ${#ports[@]} -eq 0 ]] || refuse_deck "$line_number" "second ports line"
            read -r -a ports <<< "$rest"
            [[ ${#ports[@]} -gt 0 ]] || refuse_deck "$line_number" "ports line names no port"
            ;;
        inputs)
            [[ ${#inputs[@]} -eq 0 ]] || refuse_deck "$line_number" "second inputs line"
            read -r -a inputs <<< "$rest"
            [[ ${#inputs[@]} -gt 0 ]] || refuse_deck "$line_number" "inputs line names no input"
            ;;
        expect)
            if [[ ! $rest =~ ^([A-Za-z_][A-Za-z0-9_]*)[[:space:]]*=[[:space:]]*([^[:space:]].*)$ ]]; then
                refuse_deck "$line_number" "unparsed expectation '$rest', expected OUTPUT = EXPRESSION"
            fi
            output=${BASH_REMATCH[1]}
            [[ -z ${expectation[$output]+set} ]] || refuse_deck "$line_number" "second expectation for $output"
            expectation[$output]=${BASH_REMATCH[2]}
            outputs+=("$output")
            ;;
        clock)
            [[ -z $clock ]] || refuse_deck "$line_number" "second clock line"
            read -r clock extra <<< "$rest"
            [[ -n $clock && -z $extra ]] || refuse_deck "$line_number" "clock line names no clock or more than one"
            ;;
        edges)
            [[ ${#edges[@]} -eq 0 ]] || refuse_deck "$line_number" "second edges line"
            read -r -a edges <<< "$rest"
            [[ ${#edges[@]} -gt 0 ]] || refuse_deck "$line_number" "edges line names no vector"
            ;;
        runs)
            [[ ${#runs[@]} -eq 0 ]] || refuse_deck "$line_number" "second runs line"
            read -r -a runs <<< "$rest"
            [[ ${#runs[@]} -gt 0 ]] || refuse_deck "$line_number" "runs line names no run"
            ;;
        spacing)
            [[ -z $spacing ]] || refuse_deck "$line_number" "second spacing line"
            read -r spacing extra <<< "$rest"
            if [[ ! $spacing =~ ^[0-9]+(\.[0-9]+)?n$ || ! $spacing =~ [1-9] || -n $extra ]]; then
                refuse_deck "$line_number" "unparsed spacing '$rest', expected TIMEn"
            fi
            ;;
        check)
            [[ -z $check_line ]] || refuse_deck "$line_number" "second check line"
            check_line=$rest
            [[ -n $check_line ]] || refuse_deck "$line_number" "check line is empty"
            check_number=$line_number
            ;;
        *)
            refuse_deck "$line_number" "unknown bench line '$key'"
            ;;
    esac
done < "$deck"

[[ ${#ports[@]} -gt 0 ]] || stop "$deck: no '* bench ports' line"
[[ ${#inputs[@]} -gt 0 ]] || stop "$deck: no '* bench inputs' line"
[[ ${#outputs[@]} -gt 0 ]] || stop "$deck: no '* bench expect' line"
[[ -n $check_line ]] || stop "$deck: no '* bench check' line"
sequential=
if [[ -n $clock ]]; then
    sequential=1
    [[ ${#edges[@]} -gt 0 ]] || stop "$deck: no '* bench edges' line"
    [[ ${#runs[@]} -gt 0 ]] || stop "$deck: no '* bench runs' line"
    [[ -n $spacing ]] || stop "$deck: no '* bench spacing' line"
elif [[ ${#edges[@]} -gt 0 || ${#runs[@]} -gt 0 || -n $spacing ]]; then
    stop "$deck: edges, runs and spacing lines need a clock line"
fi

# ports, inputs and outputs
article() {
    case $1 in
        input | output) echo "an $1" ;;
        *)              echo "a $1" ;;
    esac
}
declare -A port_seen=()
for port in "${ports[@]}"; do
    [[ $port =~ $name_pattern ]] || stop "$deck: unparsed port '$port'"
    [[ -z ${port_seen[$port]+set} ]] || stop "$deck: port $port named twice"
    port_seen[$port]=1
done
for supply_port in VDD VSS; do
    [[ -n ${port_seen[$supply_port]+set} ]] || stop "$deck: no $supply_port port"
done
declare -A role=([VDD]=supply [VSS]=supply)
if [[ -n $sequential ]]; then
    [[ -n ${port_seen[$clock]+set} ]] || stop "$deck: clock $clock is not a port"
    [[ -z ${role[$clock]+set} ]] || stop "$deck: clock $clock is already $(article "${role[$clock]}")"
    role[$clock]=clock
fi
for index in "${!inputs[@]}"; do
    input=${inputs[$index]}
    [[ -n ${port_seen[$input]+set} ]] || stop "$deck: input $input is not a port"
    [[ -z ${role[$input]+set} ]] || stop "$deck: input $input is already $(article "${role[$input]}")"
    role[$input]=input
    input_index[$input]=$index
done
for output in "${outputs[@]}"; do
    [[ -n ${port_seen[$output]+set} ]] || stop "$deck: output $output is not a port"
    [[ -z ${role[$output]+set} ]] || stop "$deck: output $output is already $(article "${role[$output]}")"
    role[$output]=output
done
for port in "${ports[@]}"; do
    [[ -n ${role[$port]+set} ]] || stop "$deck: port $port is neither an input with a vector digit nor an output with an expectation"
done

# vectors
# One digit per input in inputs order, counted with the first input as the
# low bit: 000 100 010 110 001 101 011 111 for three inputs. A flop's
# vectors are those of its edges line.
vectors=()
if [[ -z $sequential ]]; then
    for ((count = 0; count < (1 << ${#inputs[@]}); count++)); do
        vector=
        for index in "${!inputs[@]}"; do
            vector+=$(( (count >> index) & 1 ))
        done
        vectors+=("$vector")
    done
else
    digits_pattern="^[01]{${#inputs[@]}}\$"
    for index in "${!edges[@]}"; do
        if [[ ! ${edges[$index]} =~ $digits_pattern ]]; then
            stop "$deck: edge $((index + 1)) vector '${edges[$index]}' is not one digit 0 or 1 per input"
        fi
    done
    mapfile -t vectors < <(printf '%s\n' "${edges[@]}" | sort -u)
fi

# expectation of one output in one vector
# Prints 0 or 1, or the reason it cannot.
evaluate() {
    local rest=$1 vector=$2 text= token value
    local operator_pattern='^[!&^|()]'
    local space_pattern='^[[:space:]]+'
    local word_pattern='^[A-Za-z_][A-Za-z0-9_]*'
    while [[ -n $rest ]]; do
        if [[ $rest =~ $space_pattern ]]; then
            token=${BASH_REMATCH[0]}
        elif [[ $rest =~ $word_pattern ]]; then
            token=${BASH_REMATCH[0]}
            if [[ -z ${input_index[$token]+set} ]]; then
                echo "unknown input $token"
                return 1
            fi
            text+=" ${vector:${input_index[$token]}:1}"
        elif [[ $rest =~ $operator_pattern ]]; then
            token=${BASH_REMATCH[0]}
            text+=" $token"
        else
            echo "unexpected character '${rest:0:1}'"
            return 1
        fi
        rest=${rest:${#token}}
    done
    if ! value=$( (echo $(( $text ))) 2> /dev/null ) || [[ $value != 0 && $value != 1 ]]; then
        echo "unparsed expression"
        return 1
    fi
    echo "$value"
}

declare -A expected=()
for output in "${outputs[@]}"; do
    for vector in "${vectors[@]}"; do
        if ! value=$(evaluate "${expectation[$output]}" "$vector"); then
            stop "$deck: expectation '$output = ${expectation[$output]}': $value"
        fi
        expected[$output,$vector]=$value
    done
done

# timed pairs
# An input times an output when toggling it moves the output in some side
# state; the deck then gives a worst rise and a worst fall.
declare -A timed=()
for output in "${outputs[@]}"; do
    [[ -z $sequential ]] || break
    for index in "${!inputs[@]}"; do
        for vector in "${vectors[@]}"; do
            [[ ${vector:index:1} == 0 ]] || continue
            toggled=${vector:0:index}1${vector:index+1}
            if [[ ${expected[$output,$vector]} != "${expected[$output,$toggled]}" ]]; then
                timed[${inputs[$index]},$output]=1
            fi
        done
    done
done

# captures
# Edge k captures the k-th vector of the edges line; odd edges are clock
# rises, even ones falls. There must be at least minimum_edges of them,
# and at rising and at falling edges alike every output must rise, fall,
# hold 0 and hold 1.
minimum_edges=16
edge_count=${#edges[@]}
moves=(rises falls "holds 0" "holds 1")

edge_kind() {
    if (( $1 % 2 == 1 )); then echo rise; else echo fall; fi
}

# move of an output from the previous edge's level to this one's
move() {
    case $1$2 in
        01) echo rises ;;
        10) echo falls ;;
        *)  echo "holds $2" ;;
    esac
}

if [[ -n $sequential ]]; then
    [[ $edge_count -ge $minimum_edges ]] || stop "$deck: $edge_count edges, fewer than $minimum_edges"
    for run_name in "${runs[@]}"; do
        [[ $run_name =~ $name_pattern ]] || stop "$deck: unparsed run name '$run_name'"
    done
    [[ $(printf '%s\n' "${runs[@]}" | sort | uniq -d) == "" ]] || stop "$deck: a run is named twice"
    for output in "${outputs[@]}"; do
        declare -A seen_moves=()
        for ((edge = 2; edge <= edge_count; edge++)); do
            seen_moves["$(edge_kind $edge) $(move "${expected[$output,${edges[edge - 2]}]}" "${expected[$output,${edges[edge - 1]}]}")"]=1
        done
        for kind in rise fall; do
            for output_move in "${moves[@]}"; do
                [[ -n ${seen_moves["$kind $output_move"]+set} ]] || stop "$deck: no $clock $kind at which $output $output_move"
            done
        done
        unset seen_moves
    done
fi

# check edge
read -r check_input check_input_edge check_time check_output check_output_edge check_extra <<< "$check_line"
if [[ -n ${check_extra:-} || -z ${check_output_edge:-} ]] ||
   [[ ${check_input_edge:-} != rise && ${check_input_edge:-} != fall ]] ||
   [[ $check_output_edge != rise && $check_output_edge != fall ]] ||
   [[ ! ${check_time:-} =~ ^[0-9]+(\.[0-9]+)?n$ ]]; then
    refuse_deck "$check_number" "unparsed check '$check_line', expected INPUT rise|fall TIMEn OUTPUT rise|fall"
fi
if [[ -n $sequential ]]; then
    [[ $check_input == "$clock" ]] || refuse_deck "$check_number" "check input $check_input is not the clock $clock"
else
    [[ ${role[$check_input]:-} == input ]] || refuse_deck "$check_number" "check input $check_input is not an input"
fi
[[ ${role[$check_output]:-} == output ]] || refuse_deck "$check_number" "check output $check_output is not an output"
check_input_node=${check_input,,}
check_output_node=${check_output,,}
check_nanoseconds=${check_time%n}
check_start=${check_nanoseconds}e-9
check_figure=${check_input_node}_to_${check_output_node}_${check_output_edge}_first
check_name=${check_figure%_first}_check
wave_file=wave_${check_input_node}_${check_input_edge}_${check_nanoseconds}ns.txt

# A flop's check time is the start of an edge at which the output moves;
# the figure checked is that edge's delay in the first run.
if [[ -n $sequential ]]; then
    if ! check_edge=$(awk -v time="$check_nanoseconds" -v spacing="${spacing%n}" 'BEGIN {
            edge = time / spacing
            whole = int(edge + 0.5)
            if (whole < 1 || edge - whole > 1e-9 || whole - edge > 1e-9) exit 1
            print whole
        }') || (( check_edge > edge_count )); then
        refuse_deck "$check_number" "check at $check_time is not the start of one of the $edge_count edges, $spacing apart"
    fi
    check_kind=$(edge_kind "$check_edge")
    if [[ $check_kind != "$check_input_edge" ]]; then
        refuse_deck "$check_number" "edge $check_edge at $check_time is a $clock $check_kind, not a $check_input_edge"
    fi
    check_move=$(move "${expected[$check_output,${edges[check_edge - 2]}]:-}" "${expected[$check_output,${edges[check_edge - 1]}]}")
    if [[ $check_edge -eq 1 || ${check_move%s} != "$check_output_edge" ]]; then
        refuse_deck "$check_number" "$check_output does not ${check_output_edge} at edge $check_edge"
    fi
    check_figure=${runs[0]}_${check_input_node}_to_${check_output_node}_$check_edge
    check_name=${check_figure}_check
fi

# ----------------------------------------------------------------------------
# Kit and simulator
# ----------------------------------------------------------------------------

[[ -n ${PDK_ROOT:-} ]] || stop "PDK_ROOT is not set"
kit="$PDK_ROOT/ihp-sg13g2"
spiceinit="$kit/libs.tech/ngspice/.spiceinit"
models="$kit/libs.tech/ngspice/models"
for file in "$spiceinit" "$models/cornerMOSlv.lib" "$models/sg13g2_moslv_mod.lib" \
            "$models/sg13g2_moslv_parm.lib" "$kit/libs.tech/ngspice/osdi/psp103.osdi"; do
    [[ -f $file ]] || stop "kit file $file not found (PDK_ROOT=$PDK_ROOT)"
done
command -v "$ngspice_command" > /dev/null || stop "ngspice command '$ngspice_command' not found"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


compare() {
    awk -v a="$1" -v b="$3" -v op="$2" 'BEGIN {
        if (op == ">") exit !(a + 0 > b + 0)
        if (op == "<") exit !(a + 0 < b + 0)
        exit 1
    }'
}

near() {
    awk -v a="$1" -v b="$2" -v tolerance="$3" 'BEGIN {
        difference = a - b
        exit !(difference <= tolerance && -difference <= tolerance)
    }'
}

# delay from the wave file
# Prints the 50 % delay from the first input edge through HALF after START
# to the first output edge through HALF after that, each time interpolated
# between the two samples around it; a crossing the other way is passed
# over. Fails with the reason when the file is empty, garbled or lacks
# either crossing.
wave_delay() {
    local file=$1 start=$2 half=$3
    awk -v start="$start" -v half="$half" -v name="$(basename "$file")" \
        -v input="$check_input" -v input_edge="$check_input_edge" \
        -v output="$check_output" -v output_edge="$check_output_edge" '
        function refuse(message) {
            print message
            refused = 1
            exit 1
        }

        function crossing(time0, value0, time1, value1) {
            return time0 + (half - value0) * (time1 - time0) / (value1 - value0)
        }

        # +1 through half upwards, -1 downwards, 0 neither
        function direction(value0, value1) {
            if (value0 < half && value1 >= half) return 1
            if (value0 > half && value1 <= half) return -1
            return 0
        }

        function other(edge) {
            return edge == "rise" ? "falls" : "rises"
        }

        BEGIN {
            input_sign  = input_edge == "rise" ? 1 : -1
            output_sign = output_edge == "rise" ? 1 : -1
            header = "wave_time wave_" tolower(input) " wave_" tolower(output)
        }

        FNR == 1 {
            if ($1 " " $2 " " $3 != header || NF != 3)
                refuse(name ":1: expected the header " header)
            next
        }

        {
            if (NF != 3) refuse(name ":" FNR ": unparsed line")
            for (i = 1; i <= 3; i++)
                if ($i !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
                    refuse(name ":" FNR ": unparsed line")
            time = $1 + 0
            input_value = $2 + 0
            output_value = $3 + 0
            samples++
            if (samples == 1 && time > start)
                refuse(name ": first sample at " time " s, after the edge at " start " s")
            if (samples > 1 && time <= last_time) refuse(name ":" FNR ": time not increasing")

            # input edge, then output edge
            if (samples > 1 && !input_found) {
                sense = direction(last_input, input_value)
                if (sense != 0 && crossing(last_time, last_input, time, input_value) >= start) {
                    if (sense == input_sign) {
                        input_time = crossing(last_time, last_input, time, input_value)
                        input_found = 1
                    } else {
                        input_wrong = 1
                    }
                }
            }
            if (samples > 1 && input_found && !output_found) {
                sense = direction(last_output, output_value)
                if (sense != 0 && crossing(last_time, last_output, time, output_value) >= input_time) {
                    if (sense == output_sign) {
                        output_time = crossing(last_time, last_output, time, output_value)
                        output_found = 1
                    } else {
                        output_wrong = 1
                    }
                }
            }
            last_time = time
            last_input = input_value
            last_output = output_value
        }

        END {
            if (refused) exit 1
            if (FNR == 0) refuse(name " is empty")
            if (samples == 0) refuse(name " has no samples")
            if (!input_found && input_wrong)
                refuse(name ": " input " " other(input_edge) " through VDD/2 after the edge start, no " input_edge)
            if (!input_found)
                refuse(name ": no " input " " input_edge " through VDD/2 after the edge start")
            if (!output_found && output_wrong)
                refuse(name ": " output " " other(output_edge) " through VDD/2 after the " input " " input_edge ", no " output_edge)
            if (!output_found)
                refuse(name ": no " output " " output_edge " through VDD/2 after the " input " " input_edge)
            printf "%.9e\n", output_time - input_time
        }
    ' "$file"
}

# meas against wave delay
# Exits 0 when the two differ by at most the larger of check_relative of
# the meas figure and check_absolute; prints the limit.
agree() {
    awk -v meas="$1" -v wave="$2" -v relative="$check_relative" -v absolute="$check_absolute" 'BEGIN {
        limit = relative * (meas < 0 ? -meas : meas)
        if (limit < absolute) limit = absolute
        printf "%.9e\n", limit
        difference = wave - meas
        exit !(difference <= limit && -difference <= limit)
    }'
}

picoseconds() {
    awk -v v="$1" 'BEGIN { printf "%.1f", v * 1e12 }'
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# level of one figure
# LEVEL 1 must be above high, 0 below low; sets shown_value for the table
# and records a failure otherwise.
level_check() {
    local name=$1 level=$2 value
    if ! value=$(figure "$log" "$name"); then
        shown_value=$value
        fail "$name $value"
        return 1
    fi
    shown_value=$(awk -v v="$value" 'BEGIN { printf "%.4f", v }')
    if [[ $level -eq 1 ]] && ! compare "$value" ">" "$high"; then
        fail "$name = $value V, not above $high V"
        return 1
    elif [[ $level -eq 0 ]] && ! compare "$value" "<" "$low"; then
        fail "$name = $value V, not below $low V"
        return 1
    fi
}

# truth table of a combinational cell at one corner
# Each output's settled range in each vector against its expectation, then
# the worst delays.
truth_table() {
    echo
    echo "  vector digits ${inputs[*]}"
    echo
    printf '  %-6s  %-6s  %-8s  %-9s  %-9s  %s\n' vector output expected "min (V)" "max (V)" check
    for vector in "${vectors[@]}"; do
        for output in "${outputs[@]}"; do
            level=${expected[$output,$vector]}
            verdict=pass
            shown=()
            for bound in min max; do
                level_check "${output,,}_${vector}_$bound" "$level" || verdict=fail
                shown+=("$shown_value")
            done
            printf '  %-6s  %-6s  %-8s  %-9s  %-9s  %s\n' "$vector" "$output" "$level" "${shown[0]}" "${shown[1]}" "$verdict"
        done
    done

    # worst delays
    echo
    printf '  %-6s  %-6s  %-10s  %s\n' input output "rise (ps)" "fall (ps)"
    for output in "${outputs[@]}"; do
        for input in "${inputs[@]}"; do
            shown=()
            for edge in rise fall; do
                name="${input,,}_to_${output,,}_$edge"
                if [[ -z ${timed[$input,$output]+set} ]]; then
                    shown+=(-)
                elif value=$(figure "$log" "$name"); then
                    shown+=("$(picoseconds "$value")")
                    compare "$value" ">" 0 || fail "$name = $value s, not positive"
                else
                    shown+=("$value")
                    fail "$name $value"
                fi
            done
            printf '  %-6s  %-6s  %-10s  %s\n' "$input" "$output" "${shown[0]}" "${shown[1]}"
        done
    done
}

# edges of one run of a flop at one corner
# Each input at the clock crossing against the vector captured, each
# output over the edge's settled window against its expectation, and the
# delay where an output moves; then the worst delay per clock edge and
# output edge. One awk reads the log and the requests, and prints the
# table and a `fail MESSAGE` line for each failure. Figures are read as
# figure() reads them.
edge_table() {
    local run_name=$1 edge kind vector index output level previous requests= table line
    for ((edge = 1; edge <= edge_count; edge++)); do
        kind=fall
        (( edge % 2 == 0 )) || kind=rise
        vector=${edges[edge - 1]}
        requests+="edge $edge $kind $vector"$'\n'
        for index in "${!inputs[@]}"; do
            requests+="input ${run_name}_${inputs[index],,}_$edge ${vector:index:1}"$'\n'
        done
        for output in "${outputs[@]}"; do
            level=${expected[$output,$vector]}
            requests+="output ${run_name}_${output,,}_$edge $level"$'\n'
            (( edge > 1 )) || continue
            previous=${expected[$output,${edges[edge - 2]}]}
            [[ $previous == "$level" ]] && continue
            if [[ $level == 1 ]]; then
                requests+="delay ${run_name}_${clock,,}_to_${output,,}_$edge $output rise"$'\n'
            else
                requests+="delay ${run_name}_${clock,,}_to_${output,,}_$edge $output fall"$'\n'
            fi
        done
    done
    echo
    echo "  run $run_name: edge k starts at k x ${spacing%n} ns, vector digits ${inputs[*]}"
    echo
    table=$(awk -v high="$high" -v low="$low" -v clock="$clock" -v outputs="${outputs[*]}" -v log_file="$log" '
        function number(text) {
            return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
        }

        # figure as figure() gives it; sets value, or why it has none
        function figure(name) {
            if (!(name in count)) { why = "absent"; return 0 }
            if (count[name] > 1)  { why = "repeated"; return 0 }
            if (!number(text[name])) { why = "unparsed"; return 0 }
            value = sprintf("%.9g", text[name]) + 0
            return 1
        }

        # level check as level_check() makes it; sets shown
        function level_check(name, level) {
            if (!figure(name)) { shown = why; print "fail " name " " why; return 0 }
            shown = sprintf("%.4f", value)
            if (level == 1 && !(value > high)) { print "fail " name " = " sprintf("%.9g", value) " V, not above " high " V"; return 0 }
            if (level == 0 && !(value < low))  { print "fail " name " = " sprintf("%.9g", value) " V, not below " low " V"; return 0 }
            return 1
        }

        # an output with no delay request shows none
        function close_delay() {
            if (delay_open) row = row sprintf("  %-10s", "-")
            delay_open = 0
        }

        function flush() {
            close_delay()
            if (row != "") printf "%s  %s\n", row, verdict
            row = ""
        }

        # the log
        FILENAME == log_file {
            if (match($0, /^[A-Za-z_][A-Za-z0-9_]*[ \t]*=/)) {
                name = substr($0, 1, RLENGTH - 1)
                sub(/[ \t]+$/, "", name)
                rest = substr($0, RLENGTH + 1)
                sub(/^[ \t]*/, "", rest)
                sub(/[ \t]*$/, "", rest)
                count[name]++
                text[name] = rest
            }
            next
        }

        !started {
            started = 1
            output_count = split(outputs, output_name, " ")
            row = sprintf("  %-4s  %-5s  %-6s", "edge", clock, "vector")
            for (o = 1; o <= output_count; o++)
                row = row sprintf("  %-6s  %-9s  %-9s  %-10s", output_name[o], "min (V)", "max (V)", "delay (ps)")
            printf "%s  check\n", row
            row = ""
        }

        # the requests
        $1 == "edge" {
            flush()
            kind = $3
            verdict = "pass"
            row = sprintf("  %-4s  %-5s  %-6s", $2, $3, $4)
        }
        $1 == "input" {
            if (!level_check($2, $3)) verdict = "fail"
        }
        $1 == "output" {
            close_delay()
            low_ok = level_check($2 "_min", $3)
            minimum = shown
            high_ok = level_check($2 "_max", $3)
            if (!low_ok || !high_ok) verdict = "fail"
            row = row sprintf("  %-6s  %-9s  %-9s", $3, minimum, shown)
            delay_open = 1
        }
        $1 == "delay" {
            if (!figure($2)) {
                print "fail " $2 " " why
                verdict = "fail"
                delay_shown = why
            } else {
                delay_shown = sprintf("%.1f", value * 1e12)
                if (!(value > 0)) {
                    print "fail " $2 " = " sprintf("%.9g", value) " s, not positive"
                    verdict = "fail"
                } else {
                    key = kind "," $3 "," $4
                    if (!(key in worst) || value > worst[key]) worst[key] = value
                }
            }
            row = row sprintf("  %-10s", delay_shown)
            delay_open = 0
        }

        END {
            flush()
            print ""
            printf "  %-16s  %-10s  %s\n", "worst delay", "rise (ps)", "fall (ps)"
            for (o = 1; o <= output_count; o++)
                for (k = 1; k <= 2; k++) {
                    kind = k == 1 ? "rise" : "fall"
                    row = sprintf("  %-16s", clock " " kind " to " output_name[o])
                    for (e = 1; e <= 2; e++) {
                        key = kind "," output_name[o] "," (e == 1 ? "rise" : "fall")
                        row = row sprintf("  %-10s", key in worst ? sprintf("%.1f", worst[key] * 1e12) : "-")
                    }
                    print row
                }
        }
    ' "$log" <(printf '%s' "$requests")) || fail "run $run_name: edge table not made"
    while IFS= read -r line; do
        case $line in
            "fail "*) fail "${line#fail }" ;;
            *)        echo "$line" ;;
        esac
    done <<< "$table"
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

failures=()
fail() {
    failures+=("$corner: $*")
}

for row in "${corners[@]}"; do
    read -r corner section vdd temperature <<< "$row"
    run="$outdir/$corner"
    log="$run/ngspice.log"

    # run folder
    rm -rf "$run"
    mkdir -p "$run" || stop "cannot create $run"
    cp "$spiceinit" "$run/.spiceinit"
    cp "$deck" "$run/${cell}_schematic.sp"
    convert_netlist "$netlist" "$run/$cell.spice" "$cell" "${ports[*]}" || stop "netlist $netlist refused"
    {
        echo ".lib $models/cornerMOSlv.lib $section"
        echo ".param vdd=$vdd"
        echo ".temp $temperature"
    } > "$run/corner.inc"

    # simulation
    start=$(date +%s.%N)
    (cd "$run" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 "$ngspice_command" -b "${cell}_schematic.sp") > "$log" 2>&1
    status=$?
    elapsed=$(awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }')

    # run health
    [[ $status -eq 0 ]] || fail "ngspice exited with status $status"
    grep -qiE "$log_errors" "$log" && fail "ngspice log has errors: $(grep -iE -m 1 "$log_errors" "$log")"
    analysis_temperature=$(sed -n 's/^Doing analysis at TEMP = \([-+0-9.eE]*\).*/\1/p' "$log" | head -n 1)
    if [[ -z $analysis_temperature ]]; then
        fail "no analysis temperature in the log"
    elif ! near "$analysis_temperature" "$temperature" 0.001; then
        fail "analysis ran at $analysis_temperature C, not $temperature C"
    fi
    if supply=$(figure "$log" supply); then
        if ! near "$supply" "$vdd" 0.0001; then
            fail "supply = $supply V, not $vdd V"
        fi
    else
        fail "supply $supply"
    fi

    # levels and delays
    high=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.9 * v }')
    low=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.1 * v }')
    echo
    echo "$corner ($section, $vdd V, $temperature C), run folder $run"
    if [[ -n $sequential ]]; then
        for run_name in "${runs[@]}"; do
            edge_table "$run_name"
        done
    else
        truth_table
    fi

    # delay check
    half=$(awk -v v="$vdd" 'BEGIN { printf "%.9g", 0.5 * v }')
    first_shown=-
    check_shown=-
    limit_shown=-
    verdict=fail
    if first=$(figure "$log" "$check_figure"); then
        first_shown=$(awk -v v="$first" 'BEGIN { printf "%.3f", v * 1e12 }')
    else
        fail "$check_figure $first"
        first_shown=$first
        first=
    fi
    if [[ ! -f $run/$wave_file ]]; then
        fail "wave file $wave_file not found"
        check_shown=absent
        check=
    elif [[ ! -s $run/$wave_file ]]; then
        fail "wave file $wave_file is empty"
        check_shown=empty
        check=
    elif check=$(wave_delay "$run/$wave_file" "$check_start" "$half"); then
        check_shown=$(awk -v v="$check" 'BEGIN { printf "%.3f", v * 1e12 }')
    else
        fail "$check"
        check_shown=refused
        check=
    fi
    if [[ -n $first && -n $check ]]; then
        if limit=$(agree "$first" "$check"); then
            verdict=pass
        else
            fail "$check_name = $check s, $check_figure = $first s, apart by more than $limit s"
        fi
        limit_shown=$(awk -v v="$limit" 'BEGIN { printf "%.3f", v * 1e12 }')
    fi
    echo
    echo "  $check_input $check_input_edge at $check_nanoseconds ns, $check_output ${check_output_edge}s: meas against the wave samples"
    echo
    printf '  %-22s  %-12s  %s\n' figure method "delay (ps)"
    printf '  %-22s  %-12s  %s\n' "$check_figure" meas "$first_shown"
    printf '  %-22s  %-12s  %s\n' "$check_name" "wave, awk" "$check_shown"
    printf '  %-22s  %-12s  %s\n' limit "2 % or 2 ps" "$limit_shown"
    printf '  %-22s  %-12s  %s\n' check "" "$verdict"
    echo
    echo "  ngspice $elapsed s, status $status"
done

# verdict
echo
if [[ ${#failures[@]} -gt 0 ]]; then
    printf 'FAIL %s\n' "${failures[@]}"
    echo "$cell schematic: ${#failures[@]} failures"
    exit 1
fi
echo "$cell schematic: pass"
