#!/usr/bin/env bash
# ============================================================================
# schematic.sh : schematic bench of one cell at both CI corners
# ============================================================================

set -u -o pipefail

usage="usage: benches/schematic.sh CELL NETLIST [OUTDIR]"
bench_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
repo_dir=$(dirname "$bench_dir")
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
name_pattern='^[A-Za-z_][A-Za-z0-9_]*$'
ports=()
inputs=()
outputs=()
declare -A expectation=()
declare -A input_index=()
check_line=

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

# ports, inputs and outputs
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
for index in "${!inputs[@]}"; do
    input=${inputs[$index]}
    [[ -n ${port_seen[$input]+set} ]] || stop "$deck: input $input is not a port"
    [[ -z ${role[$input]+set} ]] || stop "$deck: input $input is already a ${role[$input]}"
    role[$input]=input
    input_index[$input]=$index
done
for output in "${outputs[@]}"; do
    [[ -n ${port_seen[$output]+set} ]] || stop "$deck: output $output is not a port"
    [[ -z ${role[$output]+set} ]] || stop "$deck: output $output is already an ${role[$output]}"
    role[$output]=output
done
for port in "${ports[@]}"; do
    [[ -n ${role[$port]+set} ]] || stop "$deck: port $port is neither an input with a vector digit nor an output with an expectation"
done

# vectors
# One digit per input in inputs order, counted with the first input as the
# low bit: 000 100 010 110 001 101 011 111 for three inputs.
vectors=()
for ((count = 0; count < (1 << ${#inputs[@]}); count++)); do
    vector=
    for index in "${!inputs[@]}"; do
        vector+=$(( (count >> index) & 1 ))
    done
    vectors+=("$vector")
done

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

# check edge
read -r check_input check_input_edge check_time check_output check_output_edge check_extra <<< "$check_line"
if [[ -n ${check_extra:-} || -z ${check_output_edge:-} ]] ||
   [[ ${check_input_edge:-} != rise && ${check_input_edge:-} != fall ]] ||
   [[ $check_output_edge != rise && $check_output_edge != fall ]] ||
   [[ ! ${check_time:-} =~ ^[0-9]+(\.[0-9]+)?n$ ]]; then
    refuse_deck "$check_number" "unparsed check '$check_line', expected INPUT rise|fall TIMEn OUTPUT rise|fall"
fi
[[ ${role[$check_input]:-} == input ]] || refuse_deck "$check_number" "check input $check_input is not an input"
[[ ${role[$check_output]:-} == output ]] || refuse_deck "$check_number" "check output $check_output is not an output"
check_input_node=${check_input,,}
check_output_node=${check_output,,}
check_nanoseconds=${check_time%n}
check_start=${check_nanoseconds}e-9
check_figure=${check_input_node}_to_${check_output_node}_${check_output_edge}_first
wave_file=wave_${check_input_node}_${check_input_edge}_${check_nanoseconds}ns.txt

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

# CDL to ngspice
# The kit's sg13_lv models are subcircuits, so each M device becomes an X
# instance, as in libs.ref/sg13g2_stdcell/spice. Any line that is not a
# comment, the cell's .SUBCKT and .ENDS, or a device line is refused.
convert_netlist() {
    awk -v out="$2" -v cell="$cell" -v ports="${ports[*]}" '
        function refuse(message) {
            printf "%s:%d: %s\n", FILENAME, FNR, message > "/dev/stderr"
            refused = 1
            exit 1
        }

        /^[ \t]*$/ || /^\*/ { print > out; next }

        toupper($1) == ".SUBCKT" {
            if (state != 0) refuse("second .SUBCKT")
            count = split(ports, port, " ")
            matched = $1 ~ /^\.(SUBCKT|subckt)$/ && $2 == cell && NF == count + 2
            for (i = 1; matched && i <= count; i++)
                matched = $(i + 2) == port[i]
            if (!matched) refuse("expected .SUBCKT " cell " " ports)
            state = 1
            print > out
            next
        }

        toupper($1) == ".ENDS" {
            if (state != 1) refuse(".ENDS without .SUBCKT")
            if (NF > 2 || (NF == 2 && $2 != cell)) refuse("unparsed .ENDS line")
            if (devices == 0) refuse(cell " has no devices")
            state = 2
            print > out
            next
        }

        $1 ~ /^[Mm][A-Za-z0-9_]*$/ {
            if (state != 1) refuse("device outside .SUBCKT")
            if (NF < 8) refuse("device line needs four nodes, a model, w and l")
            for (i = 2; i <= 5; i++)
                if ($i !~ /^[A-Za-z_][A-Za-z0-9_]*$/) refuse("unparsed node " $i)
            if ($6 != "sg13_lv_nmos" && $6 != "sg13_lv_pmos") refuse("unknown model " $6)
            has_w = 0
            has_l = 0
            for (i = 7; i <= NF; i++) {
                if ($i !~ /^[a-z]+=[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?[a-z]*$/)
                    refuse("unparsed parameter " $i)
                if ($i ~ /^w=/) has_w = 1
                if ($i ~ /^l=/) has_l = 1
            }
            if (!has_w || !has_l) refuse("device without w or l")
            if ($1 in seen) refuse("second device named " $1)
            seen[$1] = 1
            devices++
            print "X" $0 > out
            next
        }

        { refuse("unparsed line") }

        END {
            if (refused) exit 1
            if (state != 2) {
                printf "%s: no complete .SUBCKT %s ... .ENDS\n", FILENAME, cell > "/dev/stderr"
                exit 1
            }
        }
    ' "$1"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# figure from the log
# Prints the value of one `name = number` line; fails when the line is
# absent, repeated or not a number.
figure() {
    local log=$1 name=$2 lines
    lines=$(grep -E "^$name[[:space:]]*=" "$log")
    if [[ -z $lines ]]; then
        echo absent
        return 1
    fi
    if [[ $(printf '%s\n' "$lines" | wc -l) -ne 1 ]]; then
        echo repeated
        return 1
    fi
    awk -v line="$lines" 'BEGIN {
        sub(/^[^=]*=[ \t]*/, "", line)
        sub(/[ \t]*$/, "", line)
        if (line !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) { print "unparsed"; exit 1 }
        printf "%.9g\n", line
    }'
}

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
    convert_netlist "$netlist" "$run/$cell.spice" || stop "netlist $netlist refused"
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
    grep -qi error "$log" && fail "ngspice log has errors: $(grep -i -m 1 error "$log")"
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

    # truth table
    high=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.9 * v }')
    low=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.1 * v }')
    echo
    echo "$corner ($section, $vdd V, $temperature C), run folder $run"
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
                name="${output,,}_${vector}_$bound"
                if value=$(figure "$log" "$name"); then
                    shown+=("$(awk -v v="$value" 'BEGIN { printf "%.4f", v }')")
                    if [[ $level -eq 1 ]] && ! compare "$value" ">" "$high"; then
                        fail "$name = $value V, not above $high V"
                        verdict=fail
                    elif [[ $level -eq 0 ]] && ! compare "$value" "<" "$low"; then
                        fail "$name = $value V, not below $low V"
                        verdict=fail
                    fi
                else
                    shown+=("$value")
                    fail "$name $value"
                    verdict=fail
                fi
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
    check_name=${check_figure%_first}_check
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
