#!/usr/bin/env bash
# ============================================================================
# bench_detff_tg_constraints.sh : tests of benches/detff_tg_constraints.sh
# ============================================================================

set -u -o pipefail

repo_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
runner="$repo_dir/benches/detff_tg_constraints.sh"
cdl_dir=${1:-$repo_dir/build/cdl}
detff="$cdl_dir/be_detff_tg_1.cdl"
detff_wrong="$repo_dir/tests/cases/be_detff_tg_1_wrong.cdl"
outdir="$repo_dir/build/bench/bench_detff_tg_constraints"
scratch=$(mktemp -d) || exit 2
trap 'rm -rf "$scratch"' EXIT

# shellcheck source=tests/check.sh
source "$repo_dir/tests/check.sh"

# netlist variants
# Truncated, .ENDS dropped, each line reversed, ports reordered, empty.
subckt=".SUBCKT be_detff_tg_1 Q CLK D VDD VSS"
if [[ -f $detff ]]; then
    head -c $(( $(wc -c < "$detff") / 2 )) "$detff" > "$scratch/truncated.cdl"
    grep -v '^\.ENDS' "$detff" > "$scratch/no_ends.cdl"
    rev "$detff" > "$scratch/reversed.cdl"
    sed "s/^$subckt\$/.SUBCKT be_detff_tg_1 CLK D Q VDD VSS/" "$detff" > "$scratch/ports.cdl"
else
    echo "netlist $detff not found, so the cases that need it fail"
    for variant in truncated no_ends reversed ports; do
        : > "$scratch/$variant.cdl"
    done
fi
: > "$scratch/empty.cdl"

# stand-in simulator
# For the constraint deck, writes a log with each case's time: the
# boundaries below, FAKE_AT=NAME:PS moving one (a search end for
# FAKE_END=NAME), FAKE_SHIFT=NAME:PS moving only its printed time,
# FAKE_SWAP=NAME,NAME printing two cases under each other's names, and
# hold and pulse as the worst printed case unless FAKE_HOLD is given.
# FAKE_BUMP=NAME:LOW:HIGH makes the case capture 20% late from LOW to HIGH
# ps; the deck then prints HIGH, or 1000 ps when HIGH is past 1.10 x 250
# ps, unless FAKE_FIRST=1 keeps the boundary below the bump.
# For the check deck, writes check_q.txt: a settled instance captures, and
# another when its time is at or past its case's boundary, Q then moving
# from 4.2 to 4.3 ns to FAKE_SETTLE of the captured level, 250 ps after
# the clock at 50% (FAKE_PUSH=SHARE: later instances that many times
# later; FAKE_LATE=1: instances short of the boundary capture 20% late;
# FAKE_GLITCH=1: back across VDD/2 from 5 to 5.1 ns); FAKE_WAVE breaks the
# file, in the run folder FAKE_WAVE_ROUND only when that is given.
fake="$scratch/ngspice"
cat > "$fake" << 'EOF'
#!/usr/bin/env bash
deck=$2
vdd=$(sed -n 's/^\.param vdd=//p; s/^VDD vdd 0 \([0-9.]*\)$/\1/p' "$deck" | head -n 1)
temperature=$(sed -n 's/^\.temp //p' "$deck" | head -n 1)
boundaries="hold_rise_d_rise -44.3 hold_rise_d_fall -16.6 hold_fall_d_rise 2.5 hold_fall_d_fall -49.6
            pulse_high_d1 86.2 pulse_high_d0 85.5 pulse_low_d1 95.1 pulse_low_d0 103.3"
case $deck in
    detff_tg_constraints.sp)
        awk -v boundaries="$boundaries" -v temperature="$temperature" \
            -v temperature_offset="${FAKE_TEMPERATURE_OFFSET:-0}" -v extra="${FAKE_EXTRA:-}" \
            -v at="${FAKE_AT:-}" -v end="${FAKE_END:-}" -v shift="${FAKE_SHIFT:-}" -v swap="${FAKE_SWAP:-}" \
            -v hold_given="${FAKE_HOLD:-}" -v drop="${FAKE_DROP:-}" -v garble="${FAKE_GARBLE:-}" \
            -v repeat="${FAKE_REPEAT:-}" -v bump="${FAKE_BUMP:-}" -v first="${FAKE_FIRST:-0}" '
            function emit(name, value) {
                if (name == drop) return
                if (name == garble) { printf "%s = %s\n", name, "1.2.3e-1"; return }
                printf "%s = %.6e\n", name, value
                if (name == repeat) printf "%s = %.6e\n", name, value
            }
            BEGIN {
                printf "Doing analysis at TEMP = %.6f and TNOM = 27.000000\n", temperature + temperature_offset
                if (extra != "") print extra
                count = split(boundaries, word, " ")
                split(at, at_part, ":")
                split(shift, shift_part, ":")
                split(swap, swap_part, ",")
                split(bump, bump_part, ":")
                for (i = 1; i < count; i += 2) {
                    name = word[i]
                    time[name] = word[i + 1]
                    if (name == at_part[1]) time[name] = at_part[2]
                    if (name == end) time[name] = 1000
                    if (name == bump_part[1] && !first && bump_part[3] + 0 > time[name] + 0)
                        time[name] = bump_part[3] + 0 > 275 ? 1000 : bump_part[3]
                    if (name == shift_part[1]) time[name] += shift_part[2]
                    order[++names] = name
                }
                if (swap != "") {
                    kept = time[swap_part[1]]
                    time[swap_part[1]] = time[swap_part[2]]
                    time[swap_part[2]] = kept
                }
                hold = -1e9
                pulse = -1e9
                for (i = 1; i <= names; i++) {
                    name = order[i]
                    emit(name, time[name])
                    if (name ~ /^hold/ && time[name] > hold) hold = time[name]
                    if (name ~ /^pulse/ && time[name] > pulse) pulse = time[name]
                }
                if (hold_given != "") hold = hold_given
                emit("hold", hold)
                emit("pulse", pulse)
            }'
        ;;
    constraint_check.sp)
        shape=${FAKE_WAVE:-}
        [[ -n ${FAKE_WAVE_ROUND:-} && ${FAKE_WAVE_ROUND:-} != "$(basename "$PWD")" ]] && shape=
        [[ $shape == missing ]] && exit "${FAKE_STATUS:-0}"
        awk -v boundaries="$boundaries" -v vdd="$vdd" -v at="${FAKE_AT:-}" -v end="${FAKE_END:-}" \
            -v settle="${FAKE_SETTLE:-1}" -v glitch="${FAKE_GLITCH:-0}" -v shape="$shape" \
            -v push="${FAKE_PUSH:-1}" -v late="${FAKE_LATE:-0}" -v bump="${FAKE_BUMP:-}" '
            function level(i, time) {
                old = captured[i] ? 0 : vdd
                start = 4.2e-9 + 0.25e-9 * (share[i] - 1)
                if (!captures[i] || time < start) return old
                target = captured[i] ? settle * vdd : (1 - settle) * vdd
                if (glitch && time >= 5e-9 && time < 5.1e-9) return old
                if (time >= start + 0.1e-9) return target
                return old + (target - old) * (time - start) / 0.1e-9
            }
            FNR == NR {
                if ($1 == "*" && $2 == "instance") {
                    count++
                    captured[count] = $7
                    instance_time[count] = $9
                    instance_case[count] = $4
                    instance_side[count] = $8
                }
                next
            }
            END {
                words = split(boundaries, word, " ")
                split(at, at_part, ":")
                split(bump, bump_part, ":")
                for (i = 1; i < words; i += 2) {
                    boundary[word[i]] = word[i + 1]
                    if (word[i] == at_part[1]) boundary[word[i]] = at_part[2]
                    if (word[i] == end) boundary[word[i]] = 1e9
                }
                for (i = 1; i <= count; i++) {
                    share[i] = 1
                    captures[i] = instance_side[i] == "settled" || instance_time[i] + 0 >= boundary[instance_case[i]] + 0
                    if (instance_side[i] == "later") share[i] = push
                    if (captures[i] && instance_side[i] != "settled" && instance_case[i] == bump_part[1] &&
                        instance_time[i] + 0 >= bump_part[2] + 0 && instance_time[i] + 0 < bump_part[3] + 0)
                        share[i] = 1.2
                    if (!captures[i] && late) {
                        captures[i] = 1
                        share[i] = 1.2
                    }
                }
                if (shape == "empty") exit
                header = " time"
                for (i = 1; i <= count; i++) header = header "  v(q" i ")"
                if (shape == "columns") header = header "  v(q" count + 1 ")"
                print header
                last = shape == "short" ? 650 : 700
                for (sample = 0; sample <= last; sample++) {
                    time = sample * 1e-11
                    line = sprintf(" %.7e", time)
                    for (i = 1; i <= count; i++) line = line sprintf("  %.7e", level(i, time))
                    if (shape == "garbled" && sample == 98) line = line "  1.2.3"
                    print line
                }
            }' "$deck" /dev/null > check_q.txt
        ;;
    *)
        echo "stand-in: no figures for $deck"
        exit 1
        ;;
esac
exit "${FAKE_STATUS:-0}"
EOF
chmod +x "$fake"
stand_in=(env NGSPICE="$fake")
pass_line="be_detff_tg_1 constraints: pass"

# simulated netlists
check good             pass "$pass_line"          "$runner" "$detff" "$outdir/good"
check wrong            fail "no boundary inside"  "$runner" "$detff_wrong" "$outdir/wrong"

# refused inputs
check missing_netlist  fail "not found"           "$runner" "$scratch/absent/be_detff_tg_1.cdl" "$outdir/missing_netlist"
check truncated        fail "refused"             "$runner" "$scratch/truncated.cdl" "$outdir/truncated"
check no_ends          fail "no complete .SUBCKT" "$runner" "$scratch/no_ends.cdl" "$outdir/no_ends"
check reversed         fail "unparsed line"       "$runner" "$scratch/reversed.cdl" "$outdir/reversed"
check port_order       fail "expected $subckt"    "$runner" "$scratch/ports.cdl" "$outdir/port_order"
check empty            fail "no complete .SUBCKT" "$runner" "$scratch/empty.cdl" "$outdir/empty"
check no_arguments     fail "usage"               "$runner"
check no_pdk_root      fail "PDK_ROOT is not set" env -u PDK_ROOT "$runner" "$detff" "$outdir/no_pdk_root"
check empty_pdk_root   fail "kit file"            env PDK_ROOT="$scratch" "$runner" "$detff" "$outdir/empty_pdk_root"
check no_ngspice       fail "not found"           env NGSPICE="$scratch/absent/ngspice" "$runner" "$detff" "$outdir/no_ngspice"

# stand-in runs
run=("$runner" "$detff")
check fake_nominal     pass "$pass_line"                "${stand_in[@]}" "${run[@]}" "$outdir/fake_nominal"
check case_absent      fail "pulse_low_d0 absent"       "${stand_in[@]}" FAKE_DROP=pulse_low_d0 "${run[@]}" "$outdir/case_absent"
check hold_absent      fail "hold absent"               "${stand_in[@]}" FAKE_DROP=hold "${run[@]}" "$outdir/hold_absent"
check case_unparsed    fail "hold_rise_d_fall unparsed" "${stand_in[@]}" FAKE_GARBLE=hold_rise_d_fall "${run[@]}" "$outdir/case_unparsed"
check pulse_repeated   fail "pulse repeated"            "${stand_in[@]}" FAKE_REPEAT=pulse "${run[@]}" "$outdir/pulse_repeated"
check ngspice_status   fail "exited with status 1"      "${stand_in[@]}" FAKE_STATUS=1 "${run[@]}" "$outdir/ngspice_status"
check ngspice_error    fail "log has errors"            "${stand_in[@]}" "FAKE_EXTRA=Error: no such vector q" "${run[@]}" "$outdir/ngspice_error"
check vector_missing   fail "log has errors"            "${stand_in[@]}" "FAKE_EXTRA=Warning from checkvalid: vector settled is not available" "${run[@]}" "$outdir/vector_missing"
check temperature_off  fail "analysis ran at"           "${stand_in[@]}" FAKE_TEMPERATURE_OFFSET=0.0011 "${run[@]}" "$outdir/temperature_off"
check temperature_near pass "$pass_line"                "${stand_in[@]}" FAKE_TEMPERATURE_OFFSET=0.0009 "${run[@]}" "$outdir/temperature_near"

# search ends: hold -400 to 1000 ps, pulse 40 to 1000 ps
check hold_top         fail "hold_fall_d_rise = 1000 ps, an end of the search" "${stand_in[@]}" FAKE_END=hold_fall_d_rise "${run[@]}" "$outdir/hold_top"
check hold_below_top   pass "$pass_line"                "${stand_in[@]}" FAKE_AT=hold_fall_d_rise:999.9 "${run[@]}" "$outdir/hold_below_top"
check hold_bottom      fail "hold_rise_d_rise = -400 ps, an end of the search" "${stand_in[@]}" FAKE_AT=hold_rise_d_rise:-400 "${run[@]}" "$outdir/hold_bottom"
check hold_above_bottom pass "$pass_line"               "${stand_in[@]}" FAKE_AT=hold_rise_d_rise:-399.9 "${run[@]}" "$outdir/hold_above_bottom"
check pulse_bottom     fail "pulse_high_d0 = 40 ps, an end of the search" "${stand_in[@]}" FAKE_AT=pulse_high_d0:40 "${run[@]}" "$outdir/pulse_bottom"
check pulse_above_bottom pass "$pass_line"              "${stand_in[@]}" FAKE_AT=pulse_high_d0:40.1 "${run[@]}" "$outdir/pulse_above_bottom"
check pulse_top        fail "pulse_low_d1 = 1000 ps, an end of the search" "${stand_in[@]}" FAKE_END=pulse_low_d1 "${run[@]}" "$outdir/pulse_top"

# worst case, first and last of each figure's cases
check hold_worst_first  pass "hold                50.0        50.0"   "${stand_in[@]}" FAKE_AT=hold_rise_d_rise:50 "${run[@]}" "$outdir/hold_worst_first"
check hold_worst_last   pass "hold                50.0        50.0"   "${stand_in[@]}" FAKE_AT=hold_fall_d_fall:50 "${run[@]}" "$outdir/hold_worst_last"
check pulse_worst_first pass "pulse               250.0       250.0"  "${stand_in[@]}" FAKE_AT=pulse_high_d1:250 "${run[@]}" "$outdir/pulse_worst_first"
check pulse_worst_last  pass "pulse               250.0       250.0"  "${stand_in[@]}" FAKE_AT=pulse_low_d0:250 "${run[@]}" "$outdir/pulse_worst_last"
check hold_not_worst    fail "hold = 2.5011 ps, not the worst case, 2.5 ps" "${stand_in[@]}" FAKE_HOLD=2.5011 "${run[@]}" "$outdir/hold_not_worst"
check hold_near_worst   pass "$pass_line"               "${stand_in[@]}" FAKE_HOLD=2.5009 "${run[@]}" "$outdir/hold_near_worst"
check hold_least        fail "hold = -49.6 ps, not the worst case, 2.5 ps" "${stand_in[@]}" FAKE_HOLD=-49.6 "${run[@]}" "$outdir/hold_least"

# second method, 2 ps either side
check late_inside       pass "$pass_line"               "${stand_in[@]}" FAKE_SHIFT=hold_fall_d_rise:1.9 "${run[@]}" "$outdir/late_inside"
check late_outside      fail "yet Q passes at 2.6000 ps, 2 ps earlier" "${stand_in[@]}" FAKE_SHIFT=hold_fall_d_rise:2.1 "${run[@]}" "$outdir/late_outside"
check early_inside      pass "$pass_line"               "${stand_in[@]}" FAKE_SHIFT=pulse_low_d1:-1.9 "${run[@]}" "$outdir/early_inside"
check early_outside     fail "yet Q does not pass at 95.0000 ps, 2 ps later" "${stand_in[@]}" FAKE_SHIFT=pulse_low_d1:-2.1 "${run[@]}" "$outdir/early_outside"
check pulse_doubled     fail "pulse_low_d0 = 206.6 ps, yet Q passes" "${stand_in[@]}" FAKE_SHIFT=pulse_low_d0:103.3 "${run[@]}" "$outdir/pulse_doubled"
check edges_swapped     fail "hold_rise_d_rise = 2.5 ps, yet Q passes" "${stand_in[@]}" FAKE_SWAP=hold_rise_d_rise,hold_fall_d_rise "${run[@]}" "$outdir/edges_swapped"
check settle_below      fail "settled instance does not capture" "${stand_in[@]}" FAKE_SETTLE=0.8999 "${run[@]}" "$outdir/settle_below"
check settle_above      pass "$pass_line"               "${stand_in[@]}" FAKE_SETTLE=0.9001 "${run[@]}" "$outdir/settle_above"
check glitch            fail "settled instance does not capture" "${stand_in[@]}" FAKE_GLITCH=1 "${run[@]}" "$outdir/glitch"
check push_inside       pass "$pass_line"               "${stand_in[@]}" FAKE_PUSH=1.099 "${run[@]}" "$outdir/push_inside"
check push_outside      fail "yet Q does not pass"      "${stand_in[@]}" FAKE_PUSH=1.101 "${run[@]}" "$outdir/push_outside"
check late_before       pass "$pass_line"               "${stand_in[@]}" FAKE_LATE=1 "${run[@]}" "$outdir/late_before"
check wave_missing      fail "check settled: wave file check_q.txt not found" "${stand_in[@]}" FAKE_WAVE=missing "${run[@]}" "$outdir/wave_missing"
check wave_empty        fail "check settled: wave file check_q.txt is empty"  "${stand_in[@]}" FAKE_WAVE=empty "${run[@]}" "$outdir/wave_empty"
check wave_garbled      fail "check settled: check_q.txt:100: unparsed line"  "${stand_in[@]}" FAKE_WAVE=garbled "${run[@]}" "$outdir/wave_garbled"
check wave_short        fail "check settled: check_q.txt ends at"              "${stand_in[@]}" FAKE_WAVE=short "${run[@]}" "$outdir/wave_short"
check wave_columns      fail "check settled: check_q.txt:1: expected time and 8 columns" "${stand_in[@]}" FAKE_WAVE=columns "${run[@]}" "$outdir/wave_columns"
check sides_missing     fail "check sides: wave file check_q.txt not found" "${stand_in[@]}" FAKE_WAVE=missing FAKE_WAVE_ROUND=sides "${run[@]}" "$outdir/sides_missing"
check sides_garbled     fail "check sides: check_q.txt:100: unparsed line"  "${stand_in[@]}" FAKE_WAVE=garbled FAKE_WAVE_ROUND=sides "${run[@]}" "$outdir/sides_garbled"
check below_short       fail "check below: check_q.txt ends at" "${stand_in[@]}" FAKE_BUMP=hold_fall_d_rise:149:150 FAKE_WAVE=short FAKE_WAVE_ROUND=below "${run[@]}" "$outdir/below_short"

# bumps above the boundary; d0 is 250 ps, so the scan ends at 275 ps
check bump_taken        pass "hold                150.0       150.0" "${stand_in[@]}" FAKE_BUMP=hold_fall_d_rise:100:150 "${run[@]}" "$outdir/bump_taken"
check bump_missed       fail "hold_fall_d_rise = 2.5 ps, yet Q does not pass at 104.5000 ps, a scan point" "${stand_in[@]}" FAKE_BUMP=hold_fall_d_rise:100:150 FAKE_FIRST=1 "${run[@]}" "$outdir/bump_missed"
check bump_pulse        pass "pulse               200.0       200.0" "${stand_in[@]}" FAKE_BUMP=pulse_high_d1:150:200 "${run[@]}" "$outdir/bump_pulse"
check bump_pulse_missed fail "pulse_high_d1 = 86.2 ps, yet Q does not pass at 168.2000 ps, a scan point" "${stand_in[@]}" FAKE_BUMP=pulse_high_d1:150:200 FAKE_FIRST=1 "${run[@]}" "$outdir/bump_pulse_missed"
check bump_past_top     fail "hold_fall_d_rise = 1000 ps, an end of the search" "${stand_in[@]}" FAKE_BUMP=hold_fall_d_rise:100:275.1 "${run[@]}" "$outdir/bump_past_top"
check scan_top_inside   pass "$pass_line"               "${stand_in[@]}" FAKE_BUMP=hold_fall_d_rise:265:274.9 FAKE_FIRST=1 "${run[@]}" "$outdir/scan_top_inside"
check scan_top_past     fail "yet Q does not pass at 275.0000 ps, a scan point" "${stand_in[@]}" FAKE_BUMP=hold_fall_d_rise:265:275.1 FAKE_FIRST=1 "${run[@]}" "$outdir/scan_top_past"
check narrow_inside     pass "$pass_line"               "${stand_in[@]}" FAKE_BUMP=hold_fall_d_rise:149.4:150 "${run[@]}" "$outdir/narrow_inside"
check narrow_outside    fail "yet Q passes at 148.0000 ps, 2 ps earlier, and at each point up to 0.5 ps below" "${stand_in[@]}" FAKE_BUMP=hold_fall_d_rise:149.6:150 "${run[@]}" "$outdir/narrow_outside"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
