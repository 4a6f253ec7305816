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
# Writes a log like the deck's from corner.inc; FAKE_* variables move one
# figure past a limit or break the log.
fake="$scratch/ngspice"
cat > "$fake" << 'EOF'
#!/usr/bin/env bash
vdd=$(sed -n 's/^\.param vdd=//p' corner.inc)
temperature=$(sed -n 's/^\.temp //p' corner.inc)
awk -v vdd="$vdd" -v temperature="$temperature" \
    -v high="${FAKE_HIGH:-1}" -v low="${FAKE_LOW:-0}" -v delay="${FAKE_DELAY:-3e-10}" \
    -v supply_offset="${FAKE_SUPPLY_OFFSET:-0}" -v temperature_offset="${FAKE_TEMPERATURE_OFFSET:-0}" \
    -v drop="${FAKE_DROP:-}" -v garble="${FAKE_GARBLE:-}" -v repeat="${FAKE_REPEAT:-}" \
    -v extra="${FAKE_EXTRA:-}" '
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
    }'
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

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
