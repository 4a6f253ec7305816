#!/usr/bin/env bash
# ============================================================================
# xor3_schematic.sh : be_xor3_1 schematic bench at both CI corners
# ============================================================================

set -u -o pipefail

usage="usage: benches/xor3_schematic.sh NETLIST [OUTDIR]"
bench_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
repo_dir=$(dirname "$bench_dir")
deck="$bench_dir/xor3_schematic.sp"
ngspice_command="${NGSPICE:-ngspice}"

# corner  model section  VDD (V)  temperature (C)
corners=(
    "typ_1p20V_25C    mos_tt  1.20  25"
    "slow_1p08V_125C  mos_ss  1.08  125"
)

vectors=(000 100 010 110 001 101 011 111)
inputs=(a b c)

# delay check
# The deck writes C and X around the C rise at 32 ns that takes X low; the
# delay taken from those samples must match c_to_x_fall_first within 2 %
# or 2 ps, the larger.
wave_file=wave_c_rise_32ns.txt
wave_start=32e-9
check_relative=0.02
check_absolute=2e-12

stop() {
    echo "xor3_schematic: $*" >&2
    exit 2
}

# arguments
if [[ $# -lt 1 || $# -gt 2 ]]; then
    stop "$usage"
fi
netlist=$1
outdir=${2:-$repo_dir/build/bench/xor3_schematic}
[[ -f $netlist ]] || stop "netlist $netlist not found"
[[ -r $netlist ]] || stop "netlist $netlist not readable"
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")
[[ -f $deck ]] || stop "deck $deck not found"

# kit and simulator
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
    awk -v out="$2" '
        function refuse(message) {
            printf "%s:%d: %s\n", FILENAME, FNR, message > "/dev/stderr"
            refused = 1
            exit 1
        }

        /^[ \t]*$/ || /^\*/ { print > out; next }

        toupper($1) == ".SUBCKT" {
            if (state != 0) refuse("second .SUBCKT")
            if ($0 !~ /^\.(SUBCKT|subckt) be_xor3_1 X A B C VDD VSS[ \t]*$/)
                refuse("expected .SUBCKT be_xor3_1 X A B C VDD VSS")
            state = 1
            print > out
            next
        }

        toupper($1) == ".ENDS" {
            if (state != 1) refuse(".ENDS without .SUBCKT")
            if (NF > 2 || (NF == 2 && $2 != "be_xor3_1")) refuse("unparsed .ENDS line")
            if (devices == 0) refuse("be_xor3_1 has no devices")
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
                printf "%s: no complete .SUBCKT be_xor3_1 ... .ENDS\n", FILENAME > "/dev/stderr"
                exit 1
            }
        }
    ' "$1"
}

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
# Prints the 50 % delay from the first C rise through HALF after START to
# the first X fall through HALF after that, each time interpolated between
# the two samples around it; a crossing the other way is passed over. Fails
# with the reason when the file is empty, garbled or lacks either crossing.
wave_delay() {
    local file=$1 start=$2 half=$3
    awk -v start="$start" -v half="$half" -v name="$(basename "$file")" '
        function refuse(message) {
            print message
            refused = 1
            exit 1
        }

        function crossing(time0, value0, time1, value1) {
            return time0 + (half - value0) * (time1 - time0) / (value1 - value0)
        }

        FNR == 1 {
            if (NF != 3 || $1 != "wave_time" || $2 != "wave_c" || $3 != "wave_x")
                refuse(name ":1: expected the header wave_time wave_c wave_x")
            next
        }

        {
            if (NF != 3) refuse(name ":" FNR ": unparsed line")
            for (i = 1; i <= 3; i++)
                if ($i !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
                    refuse(name ":" FNR ": unparsed line")
            time = $1 + 0
            c = $2 + 0
            x = $3 + 0
            samples++
            if (samples == 1 && time > start)
                refuse(name ": first sample at " time " s, after the edge at " start " s")
            if (samples > 1 && time <= last_time) refuse(name ":" FNR ": time not increasing")

            # C rise, then X fall
            if (samples > 1 && !c_found) {
                if (last_c < half && c >= half && crossing(last_time, last_c, time, c) >= start) {
                    c_time = crossing(last_time, last_c, time, c)
                    c_found = 1
                } else if (last_c > half && c <= half && crossing(last_time, last_c, time, c) >= start) {
                    c_wrong = 1
                }
            }
            if (samples > 1 && c_found && !x_found) {
                if (last_x > half && x <= half && crossing(last_time, last_x, time, x) >= c_time) {
                    x_time = crossing(last_time, last_x, time, x)
                    x_found = 1
                } else if (last_x < half && x >= half && crossing(last_time, last_x, time, x) >= c_time) {
                    x_wrong = 1
                }
            }
            last_time = time
            last_c = c
            last_x = x
        }

        END {
            if (refused) exit 1
            if (FNR == 0) refuse(name " is empty")
            if (samples == 0) refuse(name " has no samples")
            if (!c_found && c_wrong) refuse(name ": C falls through VDD/2 after the edge start, no rise")
            if (!c_found) refuse(name ": no C rise through VDD/2 after the edge start")
            if (!x_found && x_wrong) refuse(name ": X rises through VDD/2 after the C rise, no fall")
            if (!x_found) refuse(name ": no X fall through VDD/2 after the C rise")
            printf "%.9e\n", x_time - c_time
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
    cp "$deck" "$run/xor3_schematic.sp"
    convert_netlist "$netlist" "$run/be_xor3_1.spice" || stop "netlist $netlist refused"
    {
        echo ".lib $models/cornerMOSlv.lib $section"
        echo ".param vdd=$vdd"
        echo ".temp $temperature"
    } > "$run/corner.inc"

    # simulation
    start=$(date +%s.%N)
    (cd "$run" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 "$ngspice_command" -b xor3_schematic.sp) > "$log" 2>&1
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
    printf '  %-6s  %-8s  %-9s  %-9s  %s\n' vector expected "X min (V)" "X max (V)" check
    for vector in "${vectors[@]}"; do
        ones=${vector//0/}
        expected=$(( ${#ones} % 2 ))
        verdict=pass
        shown=()
        for bound in min max; do
            name="x_${vector}_$bound"
            if value=$(figure "$log" "$name"); then
                shown+=("$(awk -v v="$value" 'BEGIN { printf "%.4f", v }')")
                if [[ $expected -eq 1 ]] && ! compare "$value" ">" "$high"; then
                    fail "$name = $value V, not above $high V"
                    verdict=fail
                elif [[ $expected -eq 0 ]] && ! compare "$value" "<" "$low"; then
                    fail "$name = $value V, not below $low V"
                    verdict=fail
                fi
            else
                shown+=("$value")
                fail "$name $value"
                verdict=fail
            fi
        done
        printf '  %-6s  %-8s  %-9s  %-9s  %s\n' "$vector" "$expected" "${shown[0]}" "${shown[1]}" "$verdict"
    done

    # worst delays
    echo
    printf '  %-6s  %-12s  %s\n' input "X rise (ps)" "X fall (ps)"
    for input in "${inputs[@]}"; do
        shown=()
        for edge in rise fall; do
            name="${input}_to_x_$edge"
            if value=$(figure "$log" "$name"); then
                shown+=("$(awk -v v="$value" 'BEGIN { printf "%.1f", v * 1e12 }')")
                compare "$value" ">" 0 || fail "$name = $value s, not positive"
            else
                shown+=("$value")
                fail "$name $value"
            fi
        done
        printf '  %-6s  %-12s  %s\n' "${input^^}" "${shown[0]}" "${shown[1]}"
    done

    # delay check
    half=$(awk -v v="$vdd" 'BEGIN { printf "%.9g", 0.5 * v }')
    first_shown=-
    check_shown=-
    limit_shown=-
    verdict=fail
    if first=$(figure "$log" c_to_x_fall_first); then
        first_shown=$(awk -v v="$first" 'BEGIN { printf "%.3f", v * 1e12 }')
    else
        fail "c_to_x_fall_first $first"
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
    elif check=$(wave_delay "$run/$wave_file" "$wave_start" "$half"); then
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
            fail "c_to_x_fall_check = $check s, c_to_x_fall_first = $first s, apart by more than $limit s"
        fi
        limit_shown=$(awk -v v="$limit" 'BEGIN { printf "%.3f", v * 1e12 }')
    fi
    echo
    echo "  C rise at 32 ns, X falls: meas against the wave samples"
    echo
    printf '  %-18s  %-12s  %s\n' figure method "delay (ps)"
    printf '  %-18s  %-12s  %s\n' c_to_x_fall_first meas "$first_shown"
    printf '  %-18s  %-12s  %s\n' c_to_x_fall_check "wave, awk" "$check_shown"
    printf '  %-18s  %-12s  %s\n' limit "2 % or 2 ps" "$limit_shown"
    printf '  %-18s  %-12s  %s\n' check "" "$verdict"
    echo
    echo "  ngspice $elapsed s, status $status"
done

# verdict
echo
if [[ ${#failures[@]} -gt 0 ]]; then
    printf 'FAIL %s\n' "${failures[@]}"
    echo "xor3_schematic: ${#failures[@]} failures"
    exit 1
fi
echo "xor3_schematic: pass"
