#!/usr/bin/env bash
# ============================================================================
# bench_detff_tg_sweep.sh : tests of benches/detff_tg_sweep.sh
# ============================================================================

set -u -o pipefail

repo_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
runner="$repo_dir/benches/detff_tg_sweep.sh"
fixture="$repo_dir/tests/cases/detff_tg_sweep.lib"
netlist="$repo_dir/tests/cases/detff_tg_sweep.spice"
outdir="$repo_dir/build/bench/bench_detff_tg_sweep"
scratch=$(mktemp -d) || exit 2
trap 'rm -rf "$scratch"' EXIT

passed=0
failed=0

# one case
# check NAME STATUS PATTERN LAST COMMAND...: STATUS is pass (exit 0) or
# fail (non-zero); PATTERN must appear in the runner's output, and LAST,
# unless -, must be its last line.
check() {
    local name=$1 expected=$2 pattern=$3 last=$4 status last_line
    shift 4
    rm -rf "${outdir:?}/$name"
    mkdir -p "$outdir/$name"
    "$@" > "$outdir/$name/runner.out" 2>&1
    status=$?
    last_line=$(tail -n 1 "$outdir/$name/runner.out")
    if { [[ $expected == pass && $status -eq 0 ]] || [[ $expected == fail && $status -ne 0 ]]; } &&
       grep -qF -- "$pattern" "$outdir/$name/runner.out" &&
       { [[ $last == - ]] || [[ $last_line == "$last" ]]; }; then
        passed=$((passed + 1))
        printf 'ok      %s\n' "$name"
    else
        failed=$((failed + 1))
        printf 'WRONG   %s (status %d, expected %s with "%s", last line "%s", output in %s)\n' \
            "$name" "$status" "$expected" "$pattern" "$last_line" "$outdir/$name/runner.out"
    fi
}

# a fixture that could not be made fails its case
broken_fixture() {
    failed=$((failed + 1))
    printf 'WRONG   %s (fixture: %s)\n' "$1" "$2"
}

# ----------------------------------------------------------------------------
# Liberty variants
# ----------------------------------------------------------------------------

# doctored NAME FROM TO: the fixture with the one line that holds FROM
# changed to hold TO, as NAME.lib in the scratch folder
doctored() {
    local name=$1 from=$2 to=$3 lines
    lines=$(grep -cF -- "$from" "$fixture")
    if [[ $lines -ne 1 ]]; then
        broken_fixture "$name" "\"$from\" on $lines lines, not one"
    fi
    awk -v from="$from" -v to="$to" '{
        at = index($0, from)
        if (at) $0 = substr($0, 1, at - 1) to substr($0, at + length(from))
        print
    }' "$fixture" > "$scratch/$name.lib"
}

# edited NAME TYPE ACTION [GROUP FROM TO]: the fixture with the timing
# group of TYPE on be_detff_tg_1 dropped (drop), repeated (repeat), or
# with FROM changed to TO in its GROUP (change), as NAME.lib
edited() {
    local name=$1 type=$2 action=$3 group=${4:-} from=${5:-} to=${6:-}
    awk -v type="$type" -v action="$action" -v group="$group" -v from="$from" -v to="$to" '
        function flush(    i, inside, text, at) {
            if (held !~ "timing_type : " type ";") {
                printf "%s", held
                return
            }
            edits++
            if (action == "drop") return
            if (action == "repeat") {
                printf "%s%s", held, held
                return
            }
            count = split(held, line, "\n")
            for (i = 1; i < count; i++) {
                text = line[i]
                if (text ~ "^[ \t]*" group " \\(") inside = 1
                at = index(text, from)
                if (inside && at && !changed) {
                    text = substr(text, 1, at - 1) to substr(text, at + length(from))
                    changed++
                }
                if (inside && text ~ /^[ \t]*\}[ \t]*$/) inside = 0
                print text
            }
        }
        /^  cell \(/ { in_cell = $0 ~ /be_detff_tg_1/ }
        in_cell && /^      timing \(\) \{/ { holding = 1; held = "" }
        holding {
            held = held $0 "\n"
            if ($0 ~ /^      \}[ \t]*$/) {
                holding = 0
                flush()
            }
            next
        }
        { print }
        END { exit !(edits == 1 && (action != "change" || changed == 1)) }
    ' "$fixture" > "$scratch/$name.lib" || broken_fixture "$name" "no single $type group to $action"
}

# bound of agreement
# The stand-in puts hold_falling_D_fall at -47 ps and min_pulse_width_low
# at 117 ps: with the 2 ps margin, -45 and 119 ps. Around -45 ps the
# 3 ps floor applies, around 119 ps 5 % of the Liberty value.
doctored floor_inside_above  '"-0.045, ' '"-0.0421, '
doctored floor_past_above    '"-0.045, ' '"-0.0419, '
doctored floor_inside_below  '"-0.045, ' '"-0.0479, '
doctored floor_past_below    '"-0.045, ' '"-0.0481, '
doctored share_inside_above  '"0.119, '  '"0.1252, '
doctored share_past_above    '"0.119, '  '"0.1254, '
doctored share_inside_below  '"0.119, '  '"0.1134, '
doctored share_past_below    '"0.119, '  '"0.1132, '

# refused Liberties
doctored garbled_value       '"0.052, '  '"0.05.2, '
doctored empty_row           '"0.102, 0.3436, 0.7101"' '""'
edited   no_setup_group      setup_rising  drop
edited   no_rise_constraint  setup_rising  change rise_constraint "rise_constraint (" "rise_transition ("
edited   no_values           hold_falling  change fall_constraint "values ( \\" "value ( \\"
edited   wrong_index         hold_falling  change rise_constraint 'index_2 ("0.0186, ' 'index_2 ("0.0966, '
edited   setup_twice         setup_rising  repeat
sed 's/related_pin : "CLK";/related_pin : "D";/' "$fixture" > "$scratch/wrong_related.lib"
grep -v '^  }$' "$fixture" > "$scratch/unclosed.lib"
sed 's/^\(        timing_type : setup_rising\);$/\1/' "$fixture" > "$scratch/unparsed.lib"

# ----------------------------------------------------------------------------
# Stand-ins
# ----------------------------------------------------------------------------

# kit
# The files the runner looks for, empty: the stand-in simulates nothing.
kit="$scratch/pdk/ihp-sg13g2/libs.tech/ngspice"
mkdir -p "$kit/models" "$kit/osdi"
for file in .spiceinit models/cornerMOSlv.lib models/cornerMOShv.lib models/cornerRES.lib \
            models/cornerCAP.lib models/cornerHBT.lib models/cornerDIO.lib \
            models/sg13g2_bondpad.lib osdi/psp103.osdi; do
    : > "$kit/$file"
done

# simulator
# Writes sweep.txt as the deck would: each step of the deck's parameters,
# each swept level of Q, passing from its boundary on. Boundaries (ps) as
# below, FAKE_AT="NAME:LEVEL:PS ..." moving some (LEVEL - for setup and
# hold); FAKE_BREAK=NAME:HOW breaks one run: status, log, temperature,
# missing, empty, garbled, short, twice, time, pass, broken or again.
fake="$scratch/ngspice"
cat > "$fake" << 'EOF'
#!/usr/bin/env bash
deck=$2
name=$(head -n 1 "$deck" | awk '{ print $2 }')
parameter() {
    sed -n "s/^\.param $1 *= *//p" "$deck" | head -n 1
}
boundaries="setup_rising_D_rise:-:49 setup_rising_D_fall:-:16 hold_falling_D_rise:-:12
            hold_falling_D_fall:-:-47 min_pulse_width_high:1:100 min_pulse_width_high:0:80
            min_pulse_width_low:1:90 min_pulse_width_low:0:117"
how=
[[ ${FAKE_BREAK:-} == "$name":* ]] && how=${FAKE_BREAK#*:}
temperature=$(sed -n 's/^\.temp //p' "$deck")
[[ $how == temperature ]] && temperature=27
echo "Doing analysis at TEMP = $temperature.000000 and TNOM = 27.000000"
[[ $how == log ]] && echo "Error: no convergence in transient"
[[ $how == missing ]] && exit 0
awk -v name="$name" -v boundaries="$boundaries ${FAKE_AT:-}" -v how="$how" \
    -v kind="$(parameter sweep_kind)" -v data_new="$(parameter data_new)" \
    -v first="$(parameter sweep_first)" -v step="$(parameter sweep_step)" -v count="$(parameter sweep_count)" '
    BEGIN {
        if (how == "empty") exit
        entries = split(boundaries, entry, " ")
        for (i = 1; i <= entries; i++) {
            split(entry[i], part, ":")
            if (part[1] == name) boundary[part[2]] = part[3]
        }
        if (kind == 3) { levels = 2; level[1] = 1; level[2] = 0 }
        else { levels = 1; level[1] = kind == 1 ? data_new : 1 - data_new }
        for (k = 0; k < count; k++) {
            time = first + k * step
            for (l = 1; l <= levels; l++) {
                key = kind == 3 ? level[l] : "-"
                pass = time >= boundary[key] + 0
                if (how == "again" && time == boundary[key] + 3) pass = 0
                if (how == "broken" && k == 150) pass = -1
                if (how == "pass" && k == 150) pass = 2
                if (how == "short" && k == 150) continue
                shown = how == "time" && k == 150 ? time + 0.5 : time
                line = k " " shown " " level[l] " " pass
                if (how == "garbled" && k == 150) line = k " " shown " " level[l] " 1x"
                print line
                if (how == "twice" && k == 150) print line
            }
        }
    }' > sweep.txt
[[ $how == status ]] && exit 3
exit 0
EOF
chmod +x "$fake"
stand_in=(env PDK_ROOT="$scratch/pdk" NGSPICE="$fake")
run() {
    local name=$1 liberty=$2
    shift 2
    "${stand_in[@]}" "$@" "$runner" "$netlist" "$liberty" "$outdir/$name/runs"
}
all_pass="6 passed, 0 failed"
one_fails="5 passed, 1 failed"
two_fail="4 passed, 2 failed"

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# agreement
check nominal            pass "D 1: 100, D 0: 80"      "$all_pass"   run nominal "$fixture"
check worst_both_orders  pass "D 1: 80, D 0: 100"      "$all_pass"   run worst_both_orders "$fixture" \
    FAKE_AT="min_pulse_width_high:1:80 min_pulse_width_high:0:100 min_pulse_width_low:1:117 min_pulse_width_low:0:90"
check pulse_both_early   fail "min_pulse_width_high: the sweep's 82.0 ps" "$one_fails" \
    run pulse_both_early "$fixture" FAKE_AT="min_pulse_width_high:1:80 min_pulse_width_high:0:80"
check floor_inside_above pass "-2.90"                  "$all_pass"   run floor_inside_above "$scratch/floor_inside_above.lib"
check floor_past_above   fail "differ by more than 3.00 ps" "$one_fails" run floor_past_above "$scratch/floor_past_above.lib"
check floor_inside_below pass "+2.90"                  "$all_pass"   run floor_inside_below "$scratch/floor_inside_below.lib"
check floor_past_below   fail "differ by more than 3.00 ps" "$one_fails" run floor_past_below "$scratch/floor_past_below.lib"
check share_inside_above pass "-6.20"                  "$all_pass"   run share_inside_above "$scratch/share_inside_above.lib"
check share_past_above   fail "differ by more than 6.27 ps" "$one_fails" run share_past_above "$scratch/share_past_above.lib"
check share_inside_below pass "+5.60"                  "$all_pass"   run share_inside_below "$scratch/share_inside_below.lib"
check share_past_below   fail "differ by more than 5.66 ps" "$one_fails" run share_past_below "$scratch/share_past_below.lib"
check sweep_late         fail "setup_rising_D_rise: the sweep's 56.0 ps" "$one_fails" \
    run sweep_late "$fixture" FAKE_AT="setup_rising_D_rise:-:54"
check sweep_early        fail "setup_rising_D_rise: the sweep's 47.0 ps" "$one_fails" \
    run sweep_early "$fixture" FAKE_AT="setup_rising_D_rise:-:45"

# sweeps without a boundary
check never_passes       fail "Q to 0 never passes from -120 to 120 ps" "$one_fails" \
    run never_passes "$fixture" FAKE_AT="hold_falling_D_rise:-:1000"
check pulse_never_passes fail "Q to 1 never passes from 0 to 240 ps" "$one_fails" \
    run pulse_never_passes "$fixture" FAKE_AT="min_pulse_width_low:1:1000"
check first_step_passes  fail "Q to 0 passes at the first step, -120 ps" "$one_fails" \
    run first_step_passes "$fixture" FAKE_AT="setup_rising_D_fall:-:-1000"
check fails_again        fail "Q to 1 fails again at 52 ps after passing at 49 ps" "$one_fails" \
    run fails_again "$fixture" FAKE_BREAK=setup_rising_D_rise:again

# failed runs
check status             fail "ngspice exited with status 3"     "$one_fails" run status "$fixture" FAKE_BREAK=hold_falling_D_fall:status
check log_error          fail "ngspice log: Error: no convergence" "$one_fails" run log_error "$fixture" FAKE_BREAK=setup_rising_D_fall:log
check temperature        fail "analysis ran at 27.000000 C, not 25 C" "$one_fails" run temperature "$fixture" FAKE_BREAK=min_pulse_width_high:temperature
check sweep_missing      fail "no sweep.txt"                     "$one_fails" run sweep_missing "$fixture" FAKE_BREAK=min_pulse_width_low:missing
check sweep_empty        fail "sweep.txt is empty"               "$one_fails" run sweep_empty "$fixture" FAKE_BREAK=hold_falling_D_rise:empty
check sweep_garbled      fail "\"1x\" is not a number"           "$one_fails" run sweep_garbled "$fixture" FAKE_BREAK=setup_rising_D_rise:garbled
check step_missing       fail "step 150 of Q to 1 is missing"    "$one_fails" run step_missing "$fixture" FAKE_BREAK=min_pulse_width_high:short
check step_twice         fail "step 150 of Q to 1 appears twice" "$one_fails" run step_twice "$fixture" FAKE_BREAK=hold_falling_D_fall:twice
check step_time          fail "step 150 at 30.5 ps, not 30 ps"   "$one_fails" run step_time "$fixture" FAKE_BREAK=setup_rising_D_fall:time
check step_pass          fail "pass \"2\" is not 0 or 1"         "$one_fails" run step_pass "$fixture" FAKE_BREAK=hold_falling_D_rise:pass
check step_broken        fail "ends before the stop"             "$one_fails" run step_broken "$fixture" FAKE_BREAK=min_pulse_width_low:broken

# refused Liberties
check liberty_missing    fail "liberty $scratch/absent.lib not found" - run liberty_missing "$scratch/absent.lib"
check no_setup_group     fail "no setup_rising timing group on pin D of be_detff_tg_1" "$two_fail" \
    run no_setup_group "$scratch/no_setup_group.lib"
check no_rise_constraint fail "no rise_constraint in setup_rising on pin D of be_detff_tg_1" "$one_fails" \
    run no_rise_constraint "$scratch/no_rise_constraint.lib"
check garbled_value      fail "first value \"0.05.2\" is not a number" "$one_fails" run garbled_value "$scratch/garbled_value.lib"
check empty_row          fail "first value \"\" is not a number" "$one_fails" run empty_row "$scratch/empty_row.lib"
check no_values          fail "fall_constraint of hold_falling on pin D of be_detff_tg_1: no values" "$one_fails" \
    run no_values "$scratch/no_values.lib"
check wrong_index        fail "index_2 does not start at 0.0186" "$one_fails" run wrong_index "$scratch/wrong_index.lib"
check setup_twice        fail "setup_rising appears 2 times on pin D" "$two_fail" run setup_twice "$scratch/setup_twice.lib"
check wrong_related      fail "is related to \"D\", not CLK"     "0 passed, 6 failed" run wrong_related "$scratch/wrong_related.lib"
check unclosed           fail "groups left open"                 "0 passed, 6 failed" run unclosed "$scratch/unclosed.lib"
check unparsed           fail "unparsed line"                    "0 passed, 6 failed" run unparsed "$scratch/unparsed.lib"

# refused inputs
check no_arguments       fail "usage"                - "$runner"
check missing_netlist    fail "netlist $scratch/absent.spice not found" - \
    "${stand_in[@]}" "$runner" "$scratch/absent.spice" "$fixture" "$outdir/missing_netlist/runs"
check netlist_ports      fail "has no .subckt be_detff_tg_1 Q CLK D VDD VSS" - \
    "${stand_in[@]}" "$runner" "$fixture" "$fixture" "$outdir/netlist_ports/runs"
check no_pdk_root        fail "PDK_ROOT is not set"  - env -u PDK_ROOT NGSPICE="$fake" "$runner" "$netlist" "$fixture" "$outdir/no_pdk_root/runs"
check empty_pdk_root     fail "kit file"             - env PDK_ROOT="$scratch/absent" NGSPICE="$fake" "$runner" "$netlist" "$fixture" "$outdir/empty_pdk_root/runs"
check no_ngspice         fail "not found"            - env PDK_ROOT="$scratch/pdk" NGSPICE="$scratch/absent/ngspice" "$runner" "$netlist" "$fixture" "$outdir/no_ngspice/runs"

echo
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
