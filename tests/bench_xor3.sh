#!/usr/bin/env bash
# ============================================================================
# bench_xor3.sh : tests of benches/xor3_schematic.sh
# ============================================================================

set -u -o pipefail

repo_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
runner="$repo_dir/benches/xor3_schematic.sh"
good=${1:-$repo_dir/build/cdl/be_xor3_1.cdl}
wrong="$repo_dir/tests/cases/xor3_wrong.cdl"
outdir="$repo_dir/build/bench/bench_xor3"
scratch=$(mktemp -d) || exit 2
trap 'rm -rf "$scratch"' EXIT

passed=0
failed=0

# one case
# check NAME STATUS PATTERN COMMAND...: STATUS is pass (exit 0) or fail
# (non-zero); PATTERN must appear in the runner's output either way.
check() {
    local name=$1 expected=$2 pattern=$3 status
    shift 3
    rm -rf "${outdir:?}/$name"
    mkdir -p "$outdir/$name"
    "$@" > "$outdir/$name/runner.out" 2>&1
    status=$?
    if { [[ $expected == pass && $status -eq 0 ]] || [[ $expected == fail && $status -ne 0 ]]; } &&
       grep -qF -- "$pattern" "$outdir/$name/runner.out"; then
        passed=$((passed + 1))
        printf 'ok      %s\n' "$name"
    else
        failed=$((failed + 1))
        printf 'WRONG   %s (status %d, expected %s with "%s", output in %s)\n' \
            "$name" "$status" "$expected" "$pattern" "$outdir/$name/runner.out"
    fi
}

# netlist variants
missing="$scratch/absent/be_xor3_1.cdl"
truncated="$scratch/truncated.cdl"
no_ends="$scratch/no_ends.cdl"
reversed="$scratch/reversed.cdl"
empty="$scratch/empty.cdl"
ports="$scratch/ports.cdl"
if [[ -f $good ]]; then
    head -c $(( $(wc -c < "$good") / 2 )) "$good" > "$truncated"
    grep -v '^\.ENDS' "$good" > "$no_ends"
    rev "$good" > "$reversed"
    sed 's/^\.SUBCKT be_xor3_1 X A B C VDD VSS/.SUBCKT be_xor3_1 A B C X VDD VSS/' "$good" > "$ports"
else
    echo "netlist $good not found, so the cases that need it fail"
    : > "$truncated"
    : > "$no_ends"
    : > "$reversed"
    : > "$ports"
fi
: > "$empty"

# stand-in simulator
# Writes a log and a wave file like the deck's from corner.inc; FAKE_*
# variables move one figure past a limit or break the log or the wave file.
# The wave file has C rising from 32 to 32.16667 ns and X falling in 100 ps,
# FAKE_WAVE_DELAY after C, sampled every 5 ps from 31.9 to 33.9 ns.
fake="$scratch/ngspice"
cat > "$fake" << 'EOF'
#!/usr/bin/env bash
vdd=$(sed -n 's/^\.param vdd=//p' corner.inc)
temperature=$(sed -n 's/^\.temp //p' corner.inc)
awk -v vdd="$vdd" -v temperature="$temperature" \
    -v high="${FAKE_HIGH:-1}" -v low="${FAKE_LOW:-0}" -v delay="${FAKE_DELAY:-3e-10}" \
    -v supply_offset="${FAKE_SUPPLY_OFFSET:-0}" -v temperature_offset="${FAKE_TEMPERATURE_OFFSET:-0}" \
    -v drop="${FAKE_DROP:-}" -v garble="${FAKE_GARBLE:-}" -v repeat="${FAKE_REPEAT:-}" \
    -v extra="${FAKE_EXTRA:-}" -v first="${FAKE_FIRST:-3e-10}" '
    function emit(name, value) {
        if (name == drop) return
        if (name == garble) { printf "%s = %s\n", name, "1.2.3e-1"; return }
        printf "%s = %.9e\n", name, value
        if (name == repeat) printf "%s = %.9e\n", name, value
    }
    BEGIN {
        printf "Doing analysis at TEMP = %.6f and TNOM = 27.000000\n", temperature + temperature_offset
        if (extra != "") print extra
        print "figures"
        emit("supply", vdd + supply_offset)
        split("000 100 010 110 001 101 011 111", vectors, " ")
        for (i = 1; i <= 8; i++) {
            ones = gsub(/1/, "1", vectors[i])
            level = (ones % 2) ? high * vdd : low * vdd
            emit("x_" vectors[i] "_min", level)
            emit("x_" vectors[i] "_max", level)
        }
        split("a b c", inputs, " ")
        for (i = 1; i <= 3; i++) {
            emit(inputs[i] "_to_x_rise", delay)
            emit(inputs[i] "_to_x_fall", delay)
        }
        emit("c_to_x_fall_first", first)
    }'
[[ ${FAKE_WAVE:-} == missing ]] && exit "${FAKE_STATUS:-0}"
awk -v vdd="$vdd" -v delay="${FAKE_WAVE_DELAY:-3e-10}" -v shape="${FAKE_WAVE:-}" '
    function ramp(time, begin, end) {
        if (time <= begin) return 0
        if (time >= end) return 1
        return (time - begin) / (end - begin)
    }
    BEGIN {
        if (shape == "empty") exit
        c_begin = 32e-9
        c_end   = 32.16667e-9
        x_begin = (c_begin + c_end) / 2 + delay - 50e-12
        x_end   = x_begin + 100e-12
        print " wave_time           wave_c              wave_x"
        for (i = 0; i <= 400; i++) {
            time = 31.9e-9 + i * 5e-12
            if (shape == "late") time += 0.2e-9
            c = (shape == "x_only") ? 0 : vdd * ramp(time, c_begin, c_end)
            x = vdd * (1 - ramp(time, x_begin, x_end))
            if (shape == "c_only") x = vdd
            if (shape == "x_rises") x = vdd - x
            if (shape == "garbled" && i == 200) { printf " %.12e  %.12e  1.2.3\n", time, c; continue }
            printf " %.12e  %.12e  %.12e\n", time, c, x
        }
    }' > wave_c_rise_32ns.txt
exit "${FAKE_STATUS:-0}"
EOF
chmod +x "$fake"
stand_in=(env NGSPICE="$fake")

# simulated netlists
check good            pass "xor3_schematic: pass" "$runner" "$good" "$outdir/good"
check wrong           fail "not above"            "$runner" "$wrong" "$outdir/wrong"

# refused inputs
check missing_netlist fail "not found"           "$runner" "$missing" "$outdir/missing_netlist"
check truncated       fail "refused"             "$runner" "$truncated" "$outdir/truncated"
check no_ends         fail "no complete .SUBCKT" "$runner" "$no_ends" "$outdir/no_ends"
check reversed        fail "unparsed line"       "$runner" "$reversed" "$outdir/reversed"
check empty           fail "no complete .SUBCKT" "$runner" "$empty" "$outdir/empty"
check port_order      fail "expected .SUBCKT"    "$runner" "$ports" "$outdir/port_order"
check no_arguments    fail "usage"               "$runner"
check no_pdk_root     fail "PDK_ROOT is not set" env -u PDK_ROOT "$runner" "$good" "$outdir/no_pdk_root"
check empty_pdk_root  fail "kit file"            env PDK_ROOT="$scratch" "$runner" "$good" "$outdir/empty_pdk_root"
check no_ngspice      fail "not found"           env NGSPICE="$scratch/absent/ngspice" "$runner" "$good" "$outdir/no_ngspice"

# stand-in runs
check fake_nominal    pass "xor3_schematic: pass" "${stand_in[@]}" "$runner" "$good" "$outdir/fake_nominal"
check high_below      fail "not above"  "${stand_in[@]}" FAKE_HIGH=0.8999991 "$runner" "$good" "$outdir/high_below"
check high_above      pass "xor3_schematic: pass" "${stand_in[@]}" FAKE_HIGH=0.9000009 "$runner" "$good" "$outdir/high_above"
check low_above       fail "not below"  "${stand_in[@]}" FAKE_LOW=0.1000001 "$runner" "$good" "$outdir/low_above"
check low_below       pass "xor3_schematic: pass" "${stand_in[@]}" FAKE_LOW=0.0999999 "$runner" "$good" "$outdir/low_below"
check delay_zero      fail "not positive" "${stand_in[@]}" FAKE_DELAY=0 "$runner" "$good" "$outdir/delay_zero"
check delay_positive  pass "xor3_schematic: pass" "${stand_in[@]}" FAKE_DELAY=1e-15 "$runner" "$good" "$outdir/delay_positive"
check supply_off      fail "supply ="   "${stand_in[@]}" FAKE_SUPPLY_OFFSET=0.00011 "$runner" "$good" "$outdir/supply_off"
check supply_near     pass "xor3_schematic: pass" "${stand_in[@]}" FAKE_SUPPLY_OFFSET=0.00009 "$runner" "$good" "$outdir/supply_near"
check temperature_off fail "analysis ran at" "${stand_in[@]}" FAKE_TEMPERATURE_OFFSET=0.0011 "$runner" "$good" "$outdir/temperature_off"
check temperature_near pass "xor3_schematic: pass" "${stand_in[@]}" FAKE_TEMPERATURE_OFFSET=0.0009 "$runner" "$good" "$outdir/temperature_near"
check figure_absent   fail "b_to_x_fall absent"   "${stand_in[@]}" FAKE_DROP=b_to_x_fall "$runner" "$good" "$outdir/figure_absent"
check figure_unparsed fail "x_011_max unparsed"   "${stand_in[@]}" FAKE_GARBLE=x_011_max "$runner" "$good" "$outdir/figure_unparsed"
check figure_repeated fail "supply repeated"      "${stand_in[@]}" FAKE_REPEAT=supply "$runner" "$good" "$outdir/figure_repeated"
check ngspice_status  fail "exited with status 1" "${stand_in[@]}" FAKE_STATUS=1 "$runner" "$good" "$outdir/ngspice_status"
check ngspice_error   fail "log has errors"       "${stand_in[@]}" "FAKE_EXTRA=Error: measure delay_07 : out of interval" "$runner" "$good" "$outdir/ngspice_error"

# delay check
check check_inside     pass "xor3_schematic: pass" "${stand_in[@]}" FAKE_FIRST=3.0612e-10 "$runner" "$good" "$outdir/check_inside"
check check_outside    fail "apart by more than"   "${stand_in[@]}" FAKE_FIRST=3.0613e-10 "$runner" "$good" "$outdir/check_outside"
check check_floor_in   pass "xor3_schematic: pass" "${stand_in[@]}" FAKE_WAVE_DELAY=5e-11 FAKE_FIRST=4.801e-11 "$runner" "$good" "$outdir/check_floor_in"
check check_floor_out  fail "apart by more than"   "${stand_in[@]}" FAKE_WAVE_DELAY=5e-11 FAKE_FIRST=4.799e-11 "$runner" "$good" "$outdir/check_floor_out"
check check_double     fail "apart by more than"   "${stand_in[@]}" FAKE_FIRST=6e-10 "$runner" "$good" "$outdir/check_double"
check first_absent     fail "c_to_x_fall_first absent" "${stand_in[@]}" FAKE_DROP=c_to_x_fall_first "$runner" "$good" "$outdir/first_absent"
check wave_missing     fail "wave file wave_c_rise_32ns.txt not found" "${stand_in[@]}" FAKE_WAVE=missing "$runner" "$good" "$outdir/wave_missing"
check wave_empty       fail "wave file wave_c_rise_32ns.txt is empty"  "${stand_in[@]}" FAKE_WAVE=empty "$runner" "$good" "$outdir/wave_empty"
check wave_garbled     fail "wave_c_rise_32ns.txt:202: unparsed line"  "${stand_in[@]}" FAKE_WAVE=garbled "$runner" "$good" "$outdir/wave_garbled"
check wave_late        fail "after the edge at"                        "${stand_in[@]}" FAKE_WAVE=late "$runner" "$good" "$outdir/wave_late"
check wave_c_only      fail "no X fall through VDD/2 after the C rise" "${stand_in[@]}" FAKE_WAVE=c_only "$runner" "$good" "$outdir/wave_c_only"
check wave_x_only      fail "no C rise through VDD/2"                  "${stand_in[@]}" FAKE_WAVE=x_only "$runner" "$good" "$outdir/wave_x_only"
check wave_x_rises     fail "X rises through VDD/2 after the C rise, no fall" "${stand_in[@]}" FAKE_WAVE=x_rises "$runner" "$good" "$outdir/wave_x_rises"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
