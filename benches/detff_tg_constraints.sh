#!/usr/bin/env bash
# ============================================================================
# detff_tg_constraints.sh : be_detff_tg_1 hold and pulse, checked twice
# ============================================================================

set -u -o pipefail

usage="usage: benches/detff_tg_constraints.sh NETLIST [OUTDIR]"
bench_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
repo_dir=$(dirname "$bench_dir")
# shellcheck source=benches/netlist.sh
source "$bench_dir/netlist.sh"
deck="$bench_dir/detff_tg_constraints.sp"
ngspice_command="${NGSPICE:-ngspice}"
cell=be_detff_tg_1
ports="Q CLK D VDD VSS"

# corner  model section  VDD (V)  temperature (C)
corners=(
    "typ_1p20V_25C    mos_tt  1.20  25"
    "slow_1p08V_125C  mos_ss  1.08  125"
)
check_corner=typ_1p20V_25C

# cases
# name  figure  test edge rises  value captured; the deck's search ends
cases=(
    "hold_rise_d_rise   hold   1  0"
    "hold_rise_d_fall   hold   1  1"
    "hold_fall_d_rise   hold   0  0"
    "hold_fall_d_fall   hold   0  1"
    "pulse_high_d1      pulse  1  1"
    "pulse_high_d0      pulse  1  0"
    "pulse_low_d1       pulse  0  1"
    "pulse_low_d0       pulse  0  0"
)
declare -A search_low=([hold]=-400 [pulse]=40)
declare -A search_high=([hold]=1000 [pulse]=1000)

# second method
# At the check corner, in transients of many instances: first one with D
# held and the phase long per case for its settled delay d0, then the
# case's time margin ps earlier and later and scan points every scan_step
# ps above the later one up to push_out x d0. On the deck's criterion the
# earlier must fail and the others pass. When the earlier passes, a third
# transient tries fine_steps points between it and the figure, one of
# which must fail, because the failing side below a bump's upper edge can
# be narrower than the margin.
margin=2
scan_step=20
fine_steps="1.5 1.0 0.5"
push_out=1.10
ramp=31e-12
load=23.4e-15

# log lines that void a run
log_errors='error|warning from checkvalid'

stop() {
    echo "constraints: $*" >&2
    exit 2
}

# arguments
if [[ $# -lt 1 || $# -gt 2 ]]; then
    stop "$usage"
fi
netlist=$1
outdir=${2:-$repo_dir/build/bench/constraints/$cell}
[[ -f $netlist ]] || stop "netlist $netlist not found"
[[ -r $netlist ]] || stop "netlist $netlist not readable"
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")
[[ -f $deck ]] || stop "deck $deck not found"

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

# run deck
# As signoff builds it: the deck's title, the corner, the cell, the deck's
# body and the corner's vdd again.
compose() {
    local section=$1 vdd=$2 temperature=$3
    head -n 1 "$deck"
    echo ".lib $models/cornerMOSlv.lib $section"
    echo ".temp $temperature"
    echo ".param vdd=$vdd"
    echo ".include $cell.spice"
    tail -n +2 "$deck" | grep -v -i '^\.end[[:space:]]*$'
    echo ".param vdd=$vdd"
    echo ".end"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


near() {
    awk -v a="$1" -v b="$2" -v tolerance="$3" 'BEGIN {
        difference = a - b
        exit !(difference <= tolerance && -difference <= tolerance)
    }'
}

# 0 when A > B
above() {
    awk -v a="$1" -v b="$2" 'BEGIN { exit !(a + 0 > b + 0) }'
}

# ----------------------------------------------------------------------------
# Second method
# ----------------------------------------------------------------------------

# check deck
# Reads "name figure rising captured time_ps side" lines and writes a deck
# with one instance per line, its CLK and D built here from the stimulus
# that detff_tg_constraints.sp states: CLK edges at 1, 2 and 4 ns (and at
# 4 ns + the pulse width), D at the old value, the captured one from 3 ns,
# and the old again from 4 ns + the hold time. A settled instance has
# neither the fourth edge nor D's return.
check_deck() {
    local section=$1 vdd=$2 temperature=$3
    awk -v vdd="$vdd" -v ramp="$ramp" -v section="$section" -v temperature="$temperature" \
        -v models="$models" -v cell="$cell" -v load="$load" '
        function point(time, level) {
            return sprintf(" %.6e %.6g", time, level)
        }
        function edge(time, from, to) {
            return point(time - ramp / 2, from) point(time + ramp / 2, to)
        }
        BEGIN {
            print "be_detff_tg_1 constraint check, one instance per case and side"
            print ".lib " models "/cornerMOSlv.lib " section
            print ".temp " temperature
            print ".include " cell ".spice"
            print "VDD vdd 0 " vdd
            print "VSS vss 0 0"
        }
        {
            instance++
            name = $1; kind = $2; rising = $3; captured = $4; time = $5 * 1e-12; side = $6
            before = rising ? 0 : vdd
            after = vdd - before
            old = captured ? 0 : vdd
            new = vdd - old
            clock = point(0, before) edge(1e-9, before, after) edge(2e-9, after, before) edge(4e-9, before, after)
            if (kind == "pulse" && side != "settled") clock = clock edge(4e-9 + time, after, before)
            data = point(0, old) edge(3e-9, old, new)
            if (kind == "hold" && side != "settled") data = data edge(4e-9 + time, new, old)
            printf "* instance %d %s %s %s %s %s %.4f %s\n", instance, name, kind, rising, captured, side, $5, "ps"
            printf "VCLK%d clk%d 0 PWL(%s)\n", instance, instance, clock
            printf "VD%d d%d 0 PWL(%s)\n", instance, instance, data
            printf "X%d q%d clk%d d%d vdd vss %s\n", instance, instance, instance, instance, cell
            printf "CQ%d q%d 0 %.6g\n", instance, instance, load
            saved = saved " v(q" instance ")"
        }
        END {
            print ".control"
            print "set num_threads=1"
            print "set rndseed=1"
            print "tran 1p 7n 0 10p"
            print "set wr_singlescale"
            print "set wr_vecnames"
            print "set numdgt=7"
            print "wrdata check_q.txt" saved
            print ".endc"
            print ".end"
        }'
}

# crossings in the check wave
# Prints one line a column of check_q.txt: 1 and CLK to Q (s) when from
# 4 ns on Q crosses VDD/2 once, to the captured value, then enters the band
# within 10% of VDD of the captured rail and stays there to the end; else
# 0 and -. Fails with the reason when the file is empty, garbled or short
# of the run.
crossings() {
    local file=$1 vdd=$2 captured_list=$3
    awk -v vdd="$vdd" -v captured_list="$captured_list" -v name="$(basename "$file")" '
        function refuse(message) {
            print message
            refused = 1
            exit 1
        }
        BEGIN {
            count = split(captured_list, captured, " ")
            half = 0.5 * vdd
        }
        FNR == 1 {
            if (NF != count + 1 || $1 != "time") refuse(name ":1: expected time and " count " columns")
            next
        }
        {
            if (NF != count + 1) refuse(name ":" FNR ": unparsed line")
            for (i = 1; i <= NF; i++)
                if ($i !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) refuse(name ":" FNR ": unparsed line")
            time = $1 + 0
            if (samples > 0 && time <= last_time) refuse(name ":" FNR ": time not increasing")
            for (i = 1; i <= count; i++) {
                value = $(i + 1) + 0
                side = value > half
                if (samples > 0 && time >= 4e-9 && side != last_side[i]) {
                    crossings[i]++
                    if (crossings[i] == 1) {
                        crossed[i] = last_time + (half - last_value[i]) * (time - last_time) / (value - last_value[i])
                        upward[i] = side
                    }
                }
                inside = captured[i] ? value >= 0.9 * vdd : value <= 0.1 * vdd
                if (crossings[i] >= 1 && time > crossed[i]) {
                    if (inside) entered[i] = 1
                    else if (entered[i]) left[i] = 1
                }
                last_side[i] = side
                last_value[i] = value
            }
            samples++
            last_time = time
        }
        END {
            if (refused) exit 1
            if (samples == 0) refuse(name " has no samples")
            if (last_time < 7e-9 * (1 - 1e-6)) refuse(name " ends at " last_time " s, before 7 ns")
            for (i = 1; i <= count; i++) {
                if (crossings[i] == 1 && upward[i] == captured[i] && entered[i] && !left[i])
                    printf "1 %.6e\n", crossed[i] - 4e-9
                else
                    print "0 -"
            }
        }
    ' "$file"
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

failures=()
fail() {
    failures+=("$*")
}

# runs, both corners at once, one thread each
declare -A status_of=()
declare -A elapsed_of=()
pids=()
for row in "${corners[@]}"; do
    read -r corner section vdd temperature <<< "$row"
    run="$outdir/$corner"
    rm -rf "$run"
    mkdir -p "$run" || stop "cannot create $run"
    cp "$spiceinit" "$run/.spiceinit"
    convert_netlist "$netlist" "$run/$cell.spice" "$cell" "$ports" || stop "netlist $netlist refused"
    compose "$section" "$vdd" "$temperature" > "$run/detff_tg_constraints.sp"
    (
        start=$(date +%s.%N)
        cd "$run" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 "$ngspice_command" -b detff_tg_constraints.sp > ngspice.log 2>&1
        status=$?
        awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f\n", b - a }' > elapsed.txt
        echo "$status" > status.txt
    ) &
    pids+=($!)
done
for pid in "${pids[@]}"; do
    wait "$pid"
done

declare -A figure_at=()
for row in "${corners[@]}"; do
    read -r corner section vdd temperature <<< "$row"
    run="$outdir/$corner"
    log="$run/ngspice.log"
    status=$(cat "$run/status.txt" 2> /dev/null || echo unknown)
    elapsed=$(cat "$run/elapsed.txt" 2> /dev/null || echo unknown)

    # run health
    [[ $status == 0 ]] || fail "$corner: ngspice exited with status $status"
    grep -qiE "$log_errors" "$log" && fail "$corner: ngspice log has errors: $(grep -iE -m 1 "$log_errors" "$log")"
    analysis_temperature=$(sed -n 's/^Doing analysis at TEMP = \([-+0-9.eE]*\).*/\1/p' "$log" | head -n 1)
    if [[ -z $analysis_temperature ]]; then
        fail "$corner: no analysis temperature in the log"
    elif ! near "$analysis_temperature" "$temperature" 0.001; then
        fail "$corner: analysis ran at $analysis_temperature C, not $temperature C"
    fi

    # cases
    echo
    echo "$corner ($section, $vdd V, $temperature C), run folder $run"
    echo
    printf '  %-18s  %-10s  %s\n' case "time (ps)" search
    declare -A worst=()
    for entry in "${cases[@]}"; do
        read -r name kind rising captured <<< "$entry"
        shown=-
        verdict=found
        if value=$(figure "$log" "$name"); then
            shown=$(awk -v v="$value" 'BEGIN { printf "%.1f", v }')
            figure_at[$corner,$name]=$value
            if ! above "$value" "${search_low[$kind]}" || ! above "${search_high[$kind]}" "$value"; then
                fail "$corner: $name = $value ps, an end of the search from ${search_low[$kind]} to ${search_high[$kind]} ps: no boundary inside"
                verdict="no boundary"
            fi
            if [[ -z ${worst[$kind]+set} ]] || above "$value" "${worst[$kind]}"; then
                worst[$kind]=$value
            fi
        else
            shown=$value
            verdict=$value
            fail "$corner: $name $value"
        fi
        printf '  %-18s  %-10s  %s\n' "$name" "$shown" "$verdict"
    done

    # worst cases
    echo
    printf '  %-18s  %-10s  %s\n' figure "time (ps)" "worst case (ps)"
    for kind in hold pulse; do
        worst_shown=-
        [[ -z ${worst[$kind]+set} ]] || worst_shown=$(awk -v v="${worst[$kind]}" 'BEGIN { printf "%.1f", v }')
        if value=$(figure "$log" "$kind"); then
            printf '  %-18s  %-10s  %s\n' "$kind" "$(awk -v v="$value" 'BEGIN { printf "%.1f", v }')" "$worst_shown"
            if [[ -n ${worst[$kind]+set} ]] && ! near "$value" "${worst[$kind]}" 0.001; then
                fail "$corner: $kind = $value ps, not the worst case, ${worst[$kind]} ps"
            fi
        else
            printf '  %-18s  %-10s  %s\n' "$kind" "$value" "$worst_shown"
            fail "$corner: $kind $value"
        fi
    done
    unset worst
    echo
    echo "  ngspice $elapsed s, status $status"
done

# ----------------------------------------------------------------------------
# Second method at the check corner
# ----------------------------------------------------------------------------

for row in "${corners[@]}"; do
    read -r corner section vdd temperature <<< "$row"
    [[ $corner == "$check_corner" ]] && break
done
check_dir="$outdir/check"
rm -rf "$check_dir"
mkdir -p "$check_dir" || stop "cannot create $check_dir"
convert_netlist "$netlist" "$check_dir/$cell.spice" "$cell" "$ports" || stop "netlist $netlist refused"

# one transient
# Runs the lines of instances in check_dir/ROUND and sets verdict_of to
# one "passes delay" line each; a trial passes when it captures with CLK to
# Q at most push_out times its case's settled delay (settled_of), or, for
# a settled instance, when it captures at all.
check_round() {
    local round=$1 folder="$check_dir/$1" status verdicts captured_list index
    local name kind rising captured time side ok delay passes
    verdict_of=()
    mkdir -p "$folder" || stop "cannot create $folder"
    cp "$spiceinit" "$folder/.spiceinit"
    cp "$check_dir/$cell.spice" "$folder/$cell.spice"
    printf '%s\n' "${instances[@]}" | check_deck "$section" "$vdd" "$temperature" > "$folder/constraint_check.sp"
    (cd "$folder" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 "$ngspice_command" -b constraint_check.sp) > "$folder/ngspice.log" 2>&1
    status=$?
    if [[ $status -ne 0 ]]; then
        fail "check $round: ngspice exited with status $status"
        return 1
    fi
    if grep -qiE "$log_errors" "$folder/ngspice.log"; then
        fail "check $round: ngspice log has errors: $(grep -iE -m 1 "$log_errors" "$folder/ngspice.log")"
        return 1
    fi
    if [[ ! -f $folder/check_q.txt ]]; then
        fail "check $round: wave file check_q.txt not found"
        return 1
    fi
    if [[ ! -s $folder/check_q.txt ]]; then
        fail "check $round: wave file check_q.txt is empty"
        return 1
    fi
    captured_list=$(printf '%s\n' "${instances[@]}" | awk '{ printf "%s ", $4 }')
    if ! verdicts=$(crossings "$folder/check_q.txt" "$vdd" "$captured_list"); then
        fail "check $round: $verdicts"
        return 1
    fi
    mapfile -t verdict_of < <(printf '%s\n' "$verdicts")
    for index in "${!instances[@]}"; do
        read -r name kind rising captured time side <<< "${instances[index]}"
        read -r ok delay <<< "${verdict_of[index]:-0 -}"
        passes=0
        if [[ $side == settled ]]; then
            passes=$ok
        elif [[ $ok == 1 && -n ${settled_of[$name]+set} ]] &&
             awk -v d="$delay" -v s="${settled_of[$name]}" -v p="$push_out" 'BEGIN { exit !(d <= p * s) }'; then
            passes=1
        fi
        verdict_of[index]="$passes $delay"
    done
}

# table rows
row() {
    printf '  %-18s  %-10s  %-8s  %-19s  %-13s  %s\n' "$@"
}
in_ps() {
    awk -v v="$1" -v scale="${2:-1}" 'BEGIN { printf "%.1f", v * scale }'
}

echo
echo "second method at $corner: each case's time $margin ps earlier must fail, and $margin ps later and every"
echo "$scan_step ps above that up to $push_out x d0 must pass, CLK to Q at most $push_out x d0 (stimulus and judgement"
echo "built here), run folder $check_dir"
echo

# settled delays
declare -A settled_of=()
instances=()
for entry in "${cases[@]}"; do
    read -r name kind rising captured <<< "$entry"
    [[ -n ${figure_at[$corner,$name]+set} ]] || continue
    instances+=("$name $kind $rising $captured 0.0000 settled")
done
if [[ ${#instances[@]} -eq 0 ]]; then
    fail "check: no case figure at $corner to check"
elif check_round settled; then
    settled_instances=("${instances[@]}")
    for index in "${!settled_instances[@]}"; do
        read -r name kind rising captured time side <<< "${settled_instances[index]}"
        read -r passes delay <<< "${verdict_of[index]}"
        if [[ $passes == 1 ]]; then
            settled_of[$name]=$delay
        else
            fail "check: $name settled instance does not capture"
        fi
    done

    # either side of each figure, and the scan above it
    instances=()
    for entry in "${cases[@]}"; do
        read -r name kind rising captured <<< "$entry"
        [[ -n ${settled_of[$name]+set} ]] || continue
        while read -r time side; do
            instances+=("$name $kind $rising $captured $time $side")
        done < <(awk -v figure="${figure_at[$corner,$name]}" -v margin="$margin" -v step="$scan_step" \
                     -v top="$(awk -v d="${settled_of[$name]}" -v p="$push_out" 'BEGIN { printf "%.4f", p * d * 1e12 }')" '
            BEGIN {
                later = figure + margin
                printf "%.4f earlier\n%.4f later\n", figure - margin, later
                for (time = later + step; time < top; time += step) printf "%.4f scan\n", time
                if (later < top) printf "%.4f scan\n", top
            }')
    done
    declare -A narrow=()
    if [[ ${#instances[@]} -gt 0 ]] && check_round sides; then
        row case "time (ps)" side "at (ps)" "CLK to Q (ps)" passes
        previous=
        for index in "${!instances[@]}"; do
            read -r name kind rising captured time side <<< "${instances[index]}"
            read -r passes delay <<< "${verdict_of[index]}"
            figure=${figure_at[$corner,$name]}
            shown_delay=-
            [[ $delay == - ]] || shown_delay=$(in_ps "$delay" 1e12)
            if [[ $name != "$previous" ]]; then
                row "$name" - settled - "$(in_ps "${settled_of[$name]}" 1e12)" -
                previous=$name
            fi
            row "$name" "$(in_ps "$figure")" "$side" "$time" "$shown_delay" "$([[ $passes == 1 ]] && echo yes || echo no)"
            if [[ $side == earlier && $passes == 1 ]]; then
                narrow[$name]=$time
            elif [[ $side == later && $passes != 1 ]]; then
                fail "check: $name = $figure ps, yet Q does not pass at $time ps, $margin ps later"
            elif [[ $side == scan && $passes != 1 ]]; then
                fail "check: $name = $figure ps, yet Q does not pass at $time ps, a scan point up to $push_out x d0"
            fi
        done

        # fine points below a figure whose earlier instance passes
        instances=()
        for entry in "${cases[@]}"; do
            read -r name kind rising captured <<< "$entry"
            [[ -n ${narrow[$name]+set} ]] || continue
            for fine in $fine_steps; do
                time=$(awk -v v="${figure_at[$corner,$name]}" -v d="$fine" 'BEGIN { printf "%.4f", v - d }')
                instances+=("$name $kind $rising $captured $time below")
            done
        done
        if [[ ${#instances[@]} -gt 0 ]] && check_round below; then
            declare -A shown_below=()
            for index in "${!instances[@]}"; do
                read -r name kind rising captured time side <<< "${instances[index]}"
                read -r passes delay <<< "${verdict_of[index]}"
                shown_delay=-
                [[ $delay == - ]] || shown_delay=$(in_ps "$delay" 1e12)
                row "$name" "$(in_ps "${figure_at[$corner,$name]}")" "$side" "$time" "$shown_delay" \
                    "$([[ $passes == 1 ]] && echo yes || echo no)"
                [[ $passes == 1 ]] || shown_below[$name]=1
            done
            for name in "${!narrow[@]}"; do
                [[ -n ${shown_below[$name]+set} ]] ||
                    fail "check: $name = ${figure_at[$corner,$name]} ps, yet Q passes at ${narrow[$name]} ps, $margin ps earlier, and at each point up to ${fine_steps##* } ps below"
            done
        fi
    fi
fi

# verdict
echo
if [[ ${#failures[@]} -gt 0 ]]; then
    printf 'FAIL %s\n' "${failures[@]}"
    echo "$cell constraints: ${#failures[@]} failures"
    exit 1
fi
echo "$cell constraints: pass"
