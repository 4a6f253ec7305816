#!/usr/bin/env bash
# ============================================================================
# bench_schematic.sh : tests of benches/schematic.sh
# ============================================================================

set -u -o pipefail

repo_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
runner="$repo_dir/benches/schematic.sh"
cdl_dir=${1:-$repo_dir/build/cdl}
xor3="$cdl_dir/be_xor3_1.cdl"
fa="$cdl_dir/be_fa_1.cdl"
detff="$cdl_dir/be_detff_tg_1.cdl"
xor3_wrong="$repo_dir/tests/cases/be_xor3_1_wrong.cdl"
fa_wrong="$repo_dir/tests/cases/be_fa_1_wrong.cdl"
detff_wrong="$repo_dir/tests/cases/be_detff_tg_1_wrong.cdl"
fa_deck="$repo_dir/benches/be_fa_1_schematic.sp"
detff_deck="$repo_dir/benches/be_detff_tg_1_schematic.sp"
outdir="$repo_dir/build/bench/bench_schematic"
scratch=$(mktemp -d) || exit 2
trap 'rm -rf "$scratch"' EXIT

# shellcheck source=tests/check.sh
source "$repo_dir/tests/check.sh"

# netlist variants
# variants GOOD PREFIX SUBCKT SWAPPED: truncated, .ENDS dropped, each line
# reversed, and the .SUBCKT line SUBCKT with its ports as SWAPPED.
variants() {
    local good=$1 prefix=$2 subckt=$3 swapped=$4
    if [[ -f $good ]]; then
        head -c $(( $(wc -c < "$good") / 2 )) "$good" > "$scratch/${prefix}_truncated.cdl"
        grep -v '^\.ENDS' "$good" > "$scratch/${prefix}_no_ends.cdl"
        rev "$good" > "$scratch/${prefix}_reversed.cdl"
        sed "s/^$subckt\$/$swapped/" "$good" > "$scratch/${prefix}_ports.cdl"
    else
        echo "netlist $good not found, so the cases that need it fail"
        for variant in truncated no_ends reversed ports; do
            : > "$scratch/${prefix}_$variant.cdl"
        done
    fi
}
variants "$xor3" xor3 ".SUBCKT be_xor3_1 X A B C VDD VSS" ".SUBCKT be_xor3_1 A B C X VDD VSS"
variants "$fa" fa ".SUBCKT be_fa_1 CO S A B CI VDD VSS" ".SUBCKT be_fa_1 S CO A B CI VDD VSS"
variants "$detff" detff ".SUBCKT be_detff_tg_1 Q CLK D VDD VSS" ".SUBCKT be_detff_tg_1 CLK D Q VDD VSS"
missing="$scratch/absent/be_xor3_1.cdl"
empty="$scratch/empty.cdl"
: > "$empty"

# deck variants
# deck NAME SED_SCRIPT: the be_fa_1 deck edited by SED_SCRIPT, in its own
# folder for SCHEMATIC_DECKS.
deck() {
    mkdir -p "$scratch/decks/$1"
    sed "$2" "$fa_deck" > "$scratch/decks/$1/be_fa_1_schematic.sp"
}
deck no_ports           '/^\* bench ports/d'
deck no_inputs          '/^\* bench inputs/d'
deck no_check           '/^\* bench check/d'
deck second_ports       '/^\* bench ports/p'
deck second_check       '/^\* bench check/p'
deck unknown_line       's/^\* bench check/* bench load  10f\n&/'
deck port_twice         's/^\* bench ports .*/* bench ports   CO S A B CI CI VDD VSS/'
deck no_vss             's/^\* bench ports .*/* bench ports   CO S A B CI VDD/'
deck input_not_port     's/^\* bench inputs .*/* bench inputs  A B C/'
deck input_is_output    's/^\* bench inputs .*/* bench inputs  A B CI S/'
deck port_left_over     's/^\* bench ports .*/* bench ports   CO S A B CI D VDD VSS/'
deck expect_missing     '/^\* bench expect  S /d'
deck expect_repeated    '/^\* bench expect  CO /p'
deck expect_not_port    's/^\* bench expect  S .*/* bench expect  SUM = A ^ B ^ CI/'
deck expect_no_equals   's/^\* bench expect  S .*/* bench expect  S A ^ B ^ CI/'
deck expect_empty       's/^\* bench expect  S .*/* bench expect  S =/'
deck expect_unknown     's/^\* bench expect  S .*/* bench expect  S = A ^ B ^ C/'
deck expect_character   's/^\* bench expect  S .*/* bench expect  S = A + B + CI/'
deck expect_operators   's/^\* bench expect  S .*/* bench expect  S = A ^ ^ B ^ CI/'
deck expect_operands    's/^\* bench expect  S .*/* bench expect  S = A B ^ CI/'
deck expect_unbalanced  's/^\* bench expect  CO .*/* bench expect  CO = A \& B | CI \& (A | B/'
deck expect_wrong       's/^\* bench expect  S .*/* bench expect  S = A ^ B/'
deck expect_no_paren    's/^\* bench expect  CO .*/* bench expect  CO = A \& B | CI \& A | B/'
deck expect_rewritten   's/^\* bench expect  CO .*/* bench expect  CO = !(!A \& !B | !CI \& (!A | !B))/'
deck check_no_unit      's/^\* bench check .*/* bench check   CI rise 32 CO rise/'
deck check_edge         's/^\* bench check .*/* bench check   CI up 32n CO rise/'
deck check_extra        's/^\* bench check .*/* bench check   CI rise 32n CO rise S/'
deck check_not_output   's/^\* bench check .*/* bench check   CI rise 32n A rise/'
deck check_not_input    's/^\* bench check .*/* bench check   CO rise 32n S rise/'

# flop deck variants
# flop_deck NAME SED_SCRIPT: the be_detff_tg_1 deck edited by SED_SCRIPT.
# Edges of 16 that rise, fall and hold both values at both clock edges; the
# same less the last; and 20 in which Q never holds 1 at a CLK fall.
edges_16="1 0 0 1 1 0 1 1 0 0 1 0 1 1 0 1"
edges_15="1 0 0 1 1 0 1 1 0 0 1 0 1 1 0"
edges_no_hold="1 0 0 1 1 0 1 0 0 0 1 0 1 0 0 1 0 1 1 0"
flop_deck() {
    mkdir -p "$scratch/decks/$1"
    sed "$2" "$detff_deck" > "$scratch/decks/$1/be_detff_tg_1_schematic.sp"
}
flop_deck no_clock         '/^\* bench clock/d'
flop_deck no_edges         '/^\* bench edges/d'
flop_deck no_runs          '/^\* bench runs/d'
flop_deck no_spacing       '/^\* bench spacing/d'
flop_deck second_clock     '/^\* bench clock/p'
flop_deck clock_two        's/^\* bench clock .*/* bench clock   CLK D/'
flop_deck clock_not_port   's/^\* bench clock .*/* bench clock   CK/'
flop_deck clock_is_input   's/^\* bench inputs .*/* bench inputs  D CLK/'
flop_deck edges_16         "s/^\\* bench edges .*/* bench edges   $edges_16/"
flop_deck edges_15         "s/^\\* bench edges .*/* bench edges   $edges_15/"
flop_deck edges_no_hold    "s/^\\* bench edges .*/* bench edges   $edges_no_hold/"
flop_deck edges_garbled    's/^\* bench edges   1 0 0/* bench edges   1 0 2/'
flop_deck runs_twice       's/^\* bench runs .*/* bench runs    sharp sharp/'
flop_deck run_unparsed     's/^\* bench runs .*/* bench runs    sharp 2slow/'
flop_deck spacing_no_unit  's/^\* bench spacing .*/* bench spacing 16/'
flop_deck spacing_zero     's/^\* bench spacing .*/* bench spacing 0.0n/'
flop_deck check_not_clock  's/^\* bench check .*/* bench check   D rise 112n Q rise/'
flop_deck check_between    's/^\* bench check .*/* bench check   CLK rise 120n Q rise/'
flop_deck check_past       's/^\* bench check .*/* bench check   CLK rise 336n Q rise/'
flop_deck check_kind       's/^\* bench check .*/* bench check   CLK fall 112n Q rise/'
flop_deck check_holds      's/^\* bench check .*/* bench check   CLK rise 80n Q rise/'
flop_deck check_q_edge     's/^\* bench check .*/* bench check   CLK rise 112n Q fall/'

# stand-in simulator
# Writes a log and a wave file like the deck's, from corner.inc and the
# cell named by the deck: X = A ^ B ^ C for be_xor3_1, CO the majority and
# S = A ^ B ^ CI for be_fa_1, and for be_detff_tg_1 Q = D at each edge of
# the deck's edges line in each of its runs. FAKE_* variables move one
# figure past a limit or break the log (FAKE_LOG=empty: none at all) or
# the wave file. The wave file has the check input rising from 32 ns over
# 166.67 ps (be_detff_tg_1: CLK from 112 ns over 31 ps) and the check
# output moving in 100 ps, FAKE_WAVE_DELAY after it, sampled every 5 ps
# from 0.1 ns before the input edge for 2 ns.
fake="$scratch/ngspice"
cat > "$fake" << 'EOF'
#!/usr/bin/env bash
[[ ${FAKE_LOG:-} == empty ]] && exit 0
cell=${2%_schematic.sp}
edges=
runs=
check_index=0
wave_begin=32e-9
wave_ramp=0.16667e-9
wave_name=32ns
case $cell in
    be_xor3_1)     inputs="a b c";  outputs="x";    check_input=c;   check_output=x;  check_edge=fall ;;
    be_fa_1)       inputs="a b ci"; outputs="co s"; check_input=ci;  check_output=co; check_edge=rise ;;
    be_detff_tg_1) inputs="d";      outputs="q";    check_input=clk; check_output=q;  check_edge=rise
                   edges=$(sed -n 's/^\* bench edges *//p' "$2")
                   runs=$(sed -n 's/^\* bench runs *//p' "$2")
                   check_index=$(( $(sed -n 's/^\* bench check *CLK rise \([0-9]*\)n.*/\1/p' "$2") / 16 ))
                   wave_begin=112e-9
                   wave_ramp=31e-12
                   wave_name=112ns ;;
    *)             echo "stand-in: no figures for $cell"; exit 1 ;;
esac
vdd=$(sed -n 's/^\.param vdd=//p' corner.inc)
temperature=$(sed -n 's/^\.temp //p' corner.inc)
awk -v vdd="$vdd" -v temperature="$temperature" -v inputs="$inputs" -v outputs="$outputs" \
    -v edges="$edges" -v runs="$runs" -v check_index="$check_index" \
    -v first_name="${check_input}_to_${check_output}_${check_edge}_first" \
    -v high="${FAKE_HIGH:-1}" -v low="${FAKE_LOW:-0}" -v delay="${FAKE_DELAY:-3e-10}" \
    -v supply_offset="${FAKE_SUPPLY_OFFSET:-0}" -v temperature_offset="${FAKE_TEMPERATURE_OFFSET:-0}" \
    -v drop="${FAKE_DROP:-}" -v garble="${FAKE_GARBLE:-}" -v repeat="${FAKE_REPEAT:-}" \
    -v flip="${FAKE_FLIP:-}" -v extra="${FAKE_EXTRA:-}" -v first="${FAKE_FIRST:-3e-10}" -v bump="${FAKE_BUMP:-}" '
    function emit(name, value) {
        if (name == drop) return
        if (name == garble) { printf "%s = %s\n", name, "1.2.3e-1"; return }
        printf "%s = %.9e\n", name, value
        if (name == repeat) printf "%s = %.9e\n", name, value
    }
    function bit(vector, i) {
        return substr(vector, i, 1) + 0
    }
    function truth(output, vector) {
        if (output == "co")
            return bit(vector, 1) + bit(vector, 2) + bit(vector, 3) >= 2
        return (bit(vector, 1) + bit(vector, 2) + bit(vector, 3)) % 2
    }
    # levels and delays of each run of the flop, Q = D
    function sequential(    run_count, edge_count, r, k, captured, value, name) {
        run_count = split(runs, run, " ")
        edge_count = split(edges, edge, " ")
        for (r = 1; r <= run_count; r++)
            for (k = 1; k <= edge_count; k++) {
                captured = edge[k] + 0
                value = captured
                if (run[r] "_d_" k == flip) value = !value
                emit(run[r] "_d_" k, value * vdd)
                value = captured
                if (run[r] "_q_" k == flip) value = !value
                emit(run[r] "_q_" k "_min", value ? high * vdd : low * vdd)
                emit(run[r] "_q_" k "_max", value ? high * vdd : low * vdd)
                name = run[r] "_clk_to_q_" k
                if (k > 1 && edge[k] != edge[k - 1])
                    emit(name, name == bump ? 4.5e-10 : r == 1 && k == check_index ? first : delay)
            }
    }
    BEGIN {
        printf "Doing analysis at TEMP = %.6f and TNOM = 27.000000\n", temperature + temperature_offset
        if (extra != "") print extra
        print "figures"
        emit("supply", vdd + supply_offset)
        if (edges != "") {
            sequential()
            exit
        }
        split("000 100 010 110 001 101 011 111", vectors, " ")
        input_count = split(inputs, input, " ")
        output_count = split(outputs, output, " ")
        for (o = 1; o <= output_count; o++)
            for (i = 1; i <= 8; i++) {
                value = truth(output[o], vectors[i])
                if (output[o] "_" vectors[i] == flip) value = !value
                level = value ? high * vdd : low * vdd
                emit(output[o] "_" vectors[i] "_min", level)
                emit(output[o] "_" vectors[i] "_max", level)
            }
        for (o = 1; o <= output_count; o++)
            for (i = 1; i <= input_count; i++) {
                emit(input[i] "_to_" output[o] "_rise", delay)
                emit(input[i] "_to_" output[o] "_fall", delay)
            }
        emit(first_name, first)
    }'
[[ ${FAKE_WAVE:-} == missing ]] && exit "${FAKE_STATUS:-0}"
awk -v vdd="$vdd" -v delay="${FAKE_WAVE_DELAY:-3e-10}" -v shape="${FAKE_WAVE:-}" \
    -v input="$check_input" -v output="$check_output" -v edge="$check_edge" \
    -v begin="$wave_begin" -v ramp_time="$wave_ramp" '
    function ramp(time, begin, end) {
        if (time <= begin) return 0
        if (time >= end) return 1
        return (time - begin) / (end - begin)
    }
    BEGIN {
        if (shape == "empty") exit
        input_begin  = begin
        input_end    = begin + ramp_time
        output_begin = (input_begin + input_end) / 2 + delay - 50e-12
        output_end   = output_begin + 100e-12
        rises     = (edge == "rise")
        if (shape == "reversed") rises = !rises
        print " wave_time           wave_" input "              wave_" output
        for (i = 0; i <= 400; i++) {
            time = begin - 0.1e-9 + i * 5e-12
            if (shape == "late") time += 0.2e-9
            input_value  = (shape == "output_only") ? 0 : vdd * ramp(time, input_begin, input_end)
            output_value = vdd * ramp(time, output_begin, output_end)
            if (!rises) output_value = vdd - output_value
            if (shape == "input_only") output_value = rises ? 0 : vdd
            if (shape == "garbled" && i == 200) { printf " %.12e  %.12e  1.2.3\n", time, input_value; continue }
            printf " %.12e  %.12e  %.12e\n", time, input_value, output_value
        }
    }' > "wave_${check_input}_rise_${wave_name}.txt"
exit "${FAKE_STATUS:-0}"
EOF
chmod +x "$fake"
stand_in=(env NGSPICE="$fake")

# ----------------------------------------------------------------------------
# be_xor3_1
# ----------------------------------------------------------------------------

xor3_pass="be_xor3_1 schematic: pass"
run_xor3=("$runner" be_xor3_1)

# simulated netlists
check good            pass "$xor3_pass"          "${run_xor3[@]}" "$xor3" "$outdir/good"
check wrong           fail "not above"           "${run_xor3[@]}" "$xor3_wrong" "$outdir/wrong"

# refused inputs
check missing_netlist fail "not found"           "${run_xor3[@]}" "$missing" "$outdir/missing_netlist"
check truncated       fail "refused"             "${run_xor3[@]}" "$scratch/xor3_truncated.cdl" "$outdir/truncated"
check no_ends         fail "no complete .SUBCKT" "${run_xor3[@]}" "$scratch/xor3_no_ends.cdl" "$outdir/no_ends"
check reversed        fail "unparsed line"       "${run_xor3[@]}" "$scratch/xor3_reversed.cdl" "$outdir/reversed"
check empty           fail "no complete .SUBCKT" "${run_xor3[@]}" "$empty" "$outdir/empty"
check port_order      fail "expected .SUBCKT be_xor3_1 X A B C VDD VSS" "${run_xor3[@]}" "$scratch/xor3_ports.cdl" "$outdir/port_order"
check no_arguments    fail "usage"               "$runner"
check one_argument    fail "usage"               "$runner" be_xor3_1
check no_pdk_root     fail "PDK_ROOT is not set" env -u PDK_ROOT "${run_xor3[@]}" "$xor3" "$outdir/no_pdk_root"
check empty_pdk_root  fail "kit file"            env PDK_ROOT="$scratch" "${run_xor3[@]}" "$xor3" "$outdir/empty_pdk_root"
check no_ngspice      fail "not found"           env NGSPICE="$scratch/absent/ngspice" "${run_xor3[@]}" "$xor3" "$outdir/no_ngspice"

# stand-in runs
check fake_nominal     pass "$xor3_pass"   "${stand_in[@]}" "${run_xor3[@]}" "$xor3" "$outdir/fake_nominal"
check high_below       fail "not above"    "${stand_in[@]}" FAKE_HIGH=0.8999991 "${run_xor3[@]}" "$xor3" "$outdir/high_below"
check high_above       pass "$xor3_pass"   "${stand_in[@]}" FAKE_HIGH=0.9000009 "${run_xor3[@]}" "$xor3" "$outdir/high_above"
check low_above        fail "not below"    "${stand_in[@]}" FAKE_LOW=0.1000001 "${run_xor3[@]}" "$xor3" "$outdir/low_above"
check low_below        pass "$xor3_pass"   "${stand_in[@]}" FAKE_LOW=0.0999999 "${run_xor3[@]}" "$xor3" "$outdir/low_below"
check delay_zero       fail "not positive" "${stand_in[@]}" FAKE_DELAY=0 "${run_xor3[@]}" "$xor3" "$outdir/delay_zero"
check delay_positive   pass "$xor3_pass"   "${stand_in[@]}" FAKE_DELAY=1e-15 "${run_xor3[@]}" "$xor3" "$outdir/delay_positive"
check supply_off       fail "supply ="     "${stand_in[@]}" FAKE_SUPPLY_OFFSET=0.00011 "${run_xor3[@]}" "$xor3" "$outdir/supply_off"
check supply_near      pass "$xor3_pass"   "${stand_in[@]}" FAKE_SUPPLY_OFFSET=0.00009 "${run_xor3[@]}" "$xor3" "$outdir/supply_near"
check temperature_off  fail "analysis ran at" "${stand_in[@]}" FAKE_TEMPERATURE_OFFSET=0.0011 "${run_xor3[@]}" "$xor3" "$outdir/temperature_off"
check temperature_near pass "$xor3_pass"   "${stand_in[@]}" FAKE_TEMPERATURE_OFFSET=0.0009 "${run_xor3[@]}" "$xor3" "$outdir/temperature_near"
check level_flipped    fail "x_011_max = 1.2 V, not below" "${stand_in[@]}" FAKE_FLIP=x_011 "${run_xor3[@]}" "$xor3" "$outdir/level_flipped"
check figure_absent    fail "b_to_x_fall absent"   "${stand_in[@]}" FAKE_DROP=b_to_x_fall "${run_xor3[@]}" "$xor3" "$outdir/figure_absent"
check figure_unparsed  fail "x_011_max unparsed"   "${stand_in[@]}" FAKE_GARBLE=x_011_max "${run_xor3[@]}" "$xor3" "$outdir/figure_unparsed"
check figure_repeated  fail "supply repeated"      "${stand_in[@]}" FAKE_REPEAT=supply "${run_xor3[@]}" "$xor3" "$outdir/figure_repeated"
check ngspice_status   fail "exited with status 1" "${stand_in[@]}" FAKE_STATUS=1 "${run_xor3[@]}" "$xor3" "$outdir/ngspice_status"
check ngspice_error    fail "log has errors"       "${stand_in[@]}" "FAKE_EXTRA=Error: measure delay_07 : out of interval" "${run_xor3[@]}" "$xor3" "$outdir/ngspice_error"

# delay check
check check_inside     pass "$xor3_pass"         "${stand_in[@]}" FAKE_FIRST=3.0612e-10 "${run_xor3[@]}" "$xor3" "$outdir/check_inside"
check check_outside    fail "apart by more than" "${stand_in[@]}" FAKE_FIRST=3.0613e-10 "${run_xor3[@]}" "$xor3" "$outdir/check_outside"
check check_floor_in   pass "$xor3_pass"         "${stand_in[@]}" FAKE_WAVE_DELAY=5e-11 FAKE_FIRST=4.801e-11 "${run_xor3[@]}" "$xor3" "$outdir/check_floor_in"
check check_floor_out  fail "apart by more than" "${stand_in[@]}" FAKE_WAVE_DELAY=5e-11 FAKE_FIRST=4.799e-11 "${run_xor3[@]}" "$xor3" "$outdir/check_floor_out"
check check_double     fail "apart by more than" "${stand_in[@]}" FAKE_FIRST=6e-10 "${run_xor3[@]}" "$xor3" "$outdir/check_double"
check first_absent     fail "c_to_x_fall_first absent" "${stand_in[@]}" FAKE_DROP=c_to_x_fall_first "${run_xor3[@]}" "$xor3" "$outdir/first_absent"
check wave_missing     fail "wave file wave_c_rise_32ns.txt not found" "${stand_in[@]}" FAKE_WAVE=missing "${run_xor3[@]}" "$xor3" "$outdir/wave_missing"
check wave_empty       fail "wave file wave_c_rise_32ns.txt is empty"  "${stand_in[@]}" FAKE_WAVE=empty "${run_xor3[@]}" "$xor3" "$outdir/wave_empty"
check wave_garbled     fail "wave_c_rise_32ns.txt:202: unparsed line"  "${stand_in[@]}" FAKE_WAVE=garbled "${run_xor3[@]}" "$xor3" "$outdir/wave_garbled"
check wave_late        fail "after the edge at"                        "${stand_in[@]}" FAKE_WAVE=late "${run_xor3[@]}" "$xor3" "$outdir/wave_late"
check wave_c_only      fail "no X fall through VDD/2 after the C rise" "${stand_in[@]}" FAKE_WAVE=input_only "${run_xor3[@]}" "$xor3" "$outdir/wave_c_only"
check wave_x_only      fail "no C rise through VDD/2"                  "${stand_in[@]}" FAKE_WAVE=output_only "${run_xor3[@]}" "$xor3" "$outdir/wave_x_only"
check wave_x_rises     fail "X rises through VDD/2 after the C rise, no fall" "${stand_in[@]}" FAKE_WAVE=reversed "${run_xor3[@]}" "$xor3" "$outdir/wave_x_rises"

# ----------------------------------------------------------------------------
# be_fa_1
# ----------------------------------------------------------------------------

fa_pass="be_fa_1 schematic: pass"
run_fa=("$runner" be_fa_1)

# simulated netlists
check fa_good            pass "$fa_pass"   "${run_fa[@]}" "$fa" "$outdir/fa_good"
check fa_wrong           fail "co_101_min" "${run_fa[@]}" "$fa_wrong" "$outdir/fa_wrong"

# refused inputs
check fa_missing_netlist fail "not found"           "${run_fa[@]}" "$scratch/absent/be_fa_1.cdl" "$outdir/fa_missing_netlist"
check fa_truncated       fail "refused"             "${run_fa[@]}" "$scratch/fa_truncated.cdl" "$outdir/fa_truncated"
check fa_no_ends         fail "no complete .SUBCKT be_fa_1" "${run_fa[@]}" "$scratch/fa_no_ends.cdl" "$outdir/fa_no_ends"
check fa_reversed        fail "unparsed line"       "${run_fa[@]}" "$scratch/fa_reversed.cdl" "$outdir/fa_reversed"
check fa_port_order      fail "expected .SUBCKT be_fa_1 CO S A B CI VDD VSS" "${run_fa[@]}" "$scratch/fa_ports.cdl" "$outdir/fa_port_order"
check fa_other_cell      fail "expected .SUBCKT be_fa_1" "${run_fa[@]}" "$xor3" "$outdir/fa_other_cell"
check unknown_cell       fail "be_none_schematic.sp not found" "$runner" be_none "$fa" "$outdir/unknown_cell"
check unparsed_cell      fail "unparsed cell name"  "$runner" "be fa" "$fa" "$outdir/unparsed_cell"

# stand-in runs
check fa_fake_nominal    pass "$fa_pass"    "${stand_in[@]}" "${run_fa[@]}" "$fa" "$outdir/fa_fake_nominal"
check fa_high_below      fail "not above"   "${stand_in[@]}" FAKE_HIGH=0.8999991 "${run_fa[@]}" "$fa" "$outdir/fa_high_below"
check fa_low_above       fail "not below"   "${stand_in[@]}" FAKE_LOW=0.1000001 "${run_fa[@]}" "$fa" "$outdir/fa_low_above"
check fa_co_flipped      fail "co_101_min = 0 V, not above" "${stand_in[@]}" FAKE_FLIP=co_101 "${run_fa[@]}" "$fa" "$outdir/fa_co_flipped"
check fa_s_flipped       fail "s_111_min = 0 V, not above"  "${stand_in[@]}" FAKE_FLIP=s_111 "${run_fa[@]}" "$fa" "$outdir/fa_s_flipped"
check fa_delay_absent    fail "ci_to_co_fall absent"  "${stand_in[@]}" FAKE_DROP=ci_to_co_fall "${run_fa[@]}" "$fa" "$outdir/fa_delay_absent"
check fa_level_absent    fail "s_000_max absent"      "${stand_in[@]}" FAKE_DROP=s_000_max "${run_fa[@]}" "$fa" "$outdir/fa_level_absent"

# delay check, CO rising
check fa_check_inside    pass "$fa_pass"            "${stand_in[@]}" FAKE_FIRST=3.0612e-10 "${run_fa[@]}" "$fa" "$outdir/fa_check_inside"
check fa_check_outside   fail "apart by more than"  "${stand_in[@]}" FAKE_FIRST=3.0613e-10 "${run_fa[@]}" "$fa" "$outdir/fa_check_outside"
check fa_check_floor_in  pass "$fa_pass"            "${stand_in[@]}" FAKE_WAVE_DELAY=5e-11 FAKE_FIRST=4.801e-11 "${run_fa[@]}" "$fa" "$outdir/fa_check_floor_in"
check fa_check_floor_out fail "apart by more than"  "${stand_in[@]}" FAKE_WAVE_DELAY=5e-11 FAKE_FIRST=4.799e-11 "${run_fa[@]}" "$fa" "$outdir/fa_check_floor_out"
check fa_check_double    fail "apart by more than"  "${stand_in[@]}" FAKE_FIRST=6e-10 "${run_fa[@]}" "$fa" "$outdir/fa_check_double"
check fa_first_absent    fail "ci_to_co_rise_first absent" "${stand_in[@]}" FAKE_DROP=ci_to_co_rise_first "${run_fa[@]}" "$fa" "$outdir/fa_first_absent"
check fa_wave_missing    fail "wave file wave_ci_rise_32ns.txt not found" "${stand_in[@]}" FAKE_WAVE=missing "${run_fa[@]}" "$fa" "$outdir/fa_wave_missing"
check fa_wave_garbled    fail "wave_ci_rise_32ns.txt:202: unparsed line"  "${stand_in[@]}" FAKE_WAVE=garbled "${run_fa[@]}" "$fa" "$outdir/fa_wave_garbled"
check fa_wave_co_only    fail "no CI rise through VDD/2"                  "${stand_in[@]}" FAKE_WAVE=output_only "${run_fa[@]}" "$fa" "$outdir/fa_wave_co_only"
check fa_wave_ci_only    fail "no CO rise through VDD/2 after the CI rise" "${stand_in[@]}" FAKE_WAVE=input_only "${run_fa[@]}" "$fa" "$outdir/fa_wave_ci_only"
check fa_wave_co_falls   fail "CO falls through VDD/2 after the CI rise, no rise" "${stand_in[@]}" FAKE_WAVE=reversed "${run_fa[@]}" "$fa" "$outdir/fa_wave_co_falls"

# ----------------------------------------------------------------------------
# be_detff_tg_1
# ----------------------------------------------------------------------------

detff_pass="be_detff_tg_1 schematic: pass"
run_detff=("$runner" be_detff_tg_1)

# simulated netlists
check detff_good            pass "$detff_pass"     "${run_detff[@]}" "$detff" "$outdir/detff_good"
check detff_wrong           fail "sharp_q_2_min"   "${run_detff[@]}" "$detff_wrong" "$outdir/detff_wrong"

# refused inputs
check detff_missing_netlist fail "not found"       "${run_detff[@]}" "$scratch/absent/be_detff_tg_1.cdl" "$outdir/detff_missing_netlist"
check detff_truncated       fail "refused"         "${run_detff[@]}" "$scratch/detff_truncated.cdl" "$outdir/detff_truncated"
check detff_no_ends         fail "no complete .SUBCKT be_detff_tg_1" "${run_detff[@]}" "$scratch/detff_no_ends.cdl" "$outdir/detff_no_ends"
check detff_reversed        fail "unparsed line"   "${run_detff[@]}" "$scratch/detff_reversed.cdl" "$outdir/detff_reversed"
check detff_port_order      fail "expected .SUBCKT be_detff_tg_1 Q CLK D VDD VSS" "${run_detff[@]}" "$scratch/detff_ports.cdl" "$outdir/detff_port_order"

# stand-in runs
check detff_fake_nominal    pass "$detff_pass"     "${stand_in[@]}" "${run_detff[@]}" "$detff" "$outdir/detff_fake_nominal"
check detff_high_below      fail "not above"       "${stand_in[@]}" FAKE_HIGH=0.8999991 "${run_detff[@]}" "$detff" "$outdir/detff_high_below"
check detff_high_above      pass "$detff_pass"     "${stand_in[@]}" FAKE_HIGH=0.9000009 "${run_detff[@]}" "$detff" "$outdir/detff_high_above"
check detff_low_above       fail "not below"       "${stand_in[@]}" FAKE_LOW=0.1000001 "${run_detff[@]}" "$detff" "$outdir/detff_low_above"
check detff_low_below       pass "$detff_pass"     "${stand_in[@]}" FAKE_LOW=0.0999999 "${run_detff[@]}" "$detff" "$outdir/detff_low_below"
check detff_d_flipped       fail "sharp_d_5 = 0 V, not above 1.08 V"        "${stand_in[@]}" FAKE_FLIP=sharp_d_5 "${run_detff[@]}" "$detff" "$outdir/detff_d_flipped"
check detff_q_flipped       fail "slow_q_9_min = 1.2 V, not below 0.12 V"   "${stand_in[@]}" FAKE_FLIP=slow_q_9 "${run_detff[@]}" "$detff" "$outdir/detff_q_flipped"
check detff_delay_zero      fail "sharp_clk_to_q_2 = 0 s, not positive"     "${stand_in[@]}" FAKE_DELAY=0 "${run_detff[@]}" "$detff" "$outdir/detff_delay_zero"
check detff_delay_positive  pass "$detff_pass"     "${stand_in[@]}" FAKE_DELAY=1e-15 "${run_detff[@]}" "$detff" "$outdir/detff_delay_positive"
check detff_delay_absent    fail "slow_clk_to_q_20 absent" "${stand_in[@]}" FAKE_DROP=slow_clk_to_q_20 "${run_detff[@]}" "$detff" "$outdir/detff_delay_absent"
check detff_level_absent    fail "sharp_q_13_max absent"   "${stand_in[@]}" FAKE_DROP=sharp_q_13_max "${run_detff[@]}" "$detff" "$outdir/detff_level_absent"
check detff_input_absent    fail "slow_d_1 absent"         "${stand_in[@]}" FAKE_DROP=slow_d_1 "${run_detff[@]}" "$detff" "$outdir/detff_input_absent"
check detff_unparsed        fail "sharp_q_3_min unparsed"  "${stand_in[@]}" FAKE_GARBLE=sharp_q_3_min "${run_detff[@]}" "$detff" "$outdir/detff_unparsed"
check detff_repeated        fail "slow_clk_to_q_4 repeated" "${stand_in[@]}" FAKE_REPEAT=slow_clk_to_q_4 "${run_detff[@]}" "$detff" "$outdir/detff_repeated"
check detff_log_empty      fail "sharp_d_1 absent" "${stand_in[@]}" FAKE_LOG=empty "${run_detff[@]}" "$detff" "$outdir/detff_log_empty"
check detff_vector_missing  fail "log has errors"  "${stand_in[@]}" "FAKE_EXTRA=Warning from checkvalid: vector sharp_d_at_2 is not available or has zero length." "${run_detff[@]}" "$detff" "$outdir/detff_vector_missing"

# worst delay, CLK fall to Q fall at edges 2 6 8 14 20, the largest first or last
check detff_worst_first     pass "CLK fall to Q     300.0       450.0" "${stand_in[@]}" FAKE_BUMP=sharp_clk_to_q_2 "${run_detff[@]}" "$detff" "$outdir/detff_worst_first"
check detff_worst_last      pass "CLK fall to Q     300.0       450.0" "${stand_in[@]}" FAKE_BUMP=sharp_clk_to_q_20 "${run_detff[@]}" "$detff" "$outdir/detff_worst_last"

# delay check, edge 7, CLK and Q rising
check detff_check_inside    pass "$detff_pass"         "${stand_in[@]}" FAKE_FIRST=3.0612e-10 "${run_detff[@]}" "$detff" "$outdir/detff_check_inside"
check detff_check_outside   fail "apart by more than"  "${stand_in[@]}" FAKE_FIRST=3.0613e-10 "${run_detff[@]}" "$detff" "$outdir/detff_check_outside"
check detff_check_floor_in  pass "$detff_pass"         "${stand_in[@]}" FAKE_WAVE_DELAY=5e-11 FAKE_FIRST=4.801e-11 "${run_detff[@]}" "$detff" "$outdir/detff_check_floor_in"
check detff_check_floor_out fail "apart by more than"  "${stand_in[@]}" FAKE_WAVE_DELAY=5e-11 FAKE_FIRST=4.799e-11 "${run_detff[@]}" "$detff" "$outdir/detff_check_floor_out"
check detff_check_double    fail "apart by more than"  "${stand_in[@]}" FAKE_FIRST=6e-10 "${run_detff[@]}" "$detff" "$outdir/detff_check_double"
check detff_first_absent    fail "sharp_clk_to_q_7 absent" "${stand_in[@]}" FAKE_DROP=sharp_clk_to_q_7 "${run_detff[@]}" "$detff" "$outdir/detff_first_absent"
check detff_wave_missing    fail "wave file wave_clk_rise_112ns.txt not found" "${stand_in[@]}" FAKE_WAVE=missing "${run_detff[@]}" "$detff" "$outdir/detff_wave_missing"
check detff_wave_empty      fail "wave file wave_clk_rise_112ns.txt is empty"  "${stand_in[@]}" FAKE_WAVE=empty "${run_detff[@]}" "$detff" "$outdir/detff_wave_empty"
check detff_wave_garbled    fail "wave_clk_rise_112ns.txt:202: unparsed line"  "${stand_in[@]}" FAKE_WAVE=garbled "${run_detff[@]}" "$detff" "$outdir/detff_wave_garbled"
check detff_wave_late       fail "after the edge at"                           "${stand_in[@]}" FAKE_WAVE=late "${run_detff[@]}" "$detff" "$outdir/detff_wave_late"
check detff_wave_clk_only   fail "no Q rise through VDD/2 after the CLK rise"  "${stand_in[@]}" FAKE_WAVE=input_only "${run_detff[@]}" "$detff" "$outdir/detff_wave_clk_only"
check detff_wave_q_only     fail "no CLK rise through VDD/2"                   "${stand_in[@]}" FAKE_WAVE=output_only "${run_detff[@]}" "$detff" "$outdir/detff_wave_q_only"
check detff_wave_q_falls    fail "Q falls through VDD/2 after the CLK rise, no rise" "${stand_in[@]}" FAKE_WAVE=reversed "${run_detff[@]}" "$detff" "$outdir/detff_wave_q_falls"

# ----------------------------------------------------------------------------
# Cell description, on be_fa_1
# ----------------------------------------------------------------------------

describe() {
    local name=$1 expected=$2 pattern=$3
    check "deck_$name" "$expected" "$pattern" env SCHEMATIC_DECKS="$scratch/decks/$name" "${stand_in[@]}" "${run_fa[@]}" "$fa" "$outdir/deck_$name"
}
describe no_ports          fail "no '* bench ports' line"
describe no_inputs         fail "no '* bench inputs' line"
describe no_check          fail "no '* bench check' line"
describe second_ports      fail "second ports line"
describe second_check      fail "second check line"
describe unknown_line      fail "unknown bench line 'load'"
describe port_twice        fail "port CI named twice"
describe no_vss            fail "no VSS port"
describe input_not_port    fail "input C is not a port"
describe input_is_output   fail "output S is already an input"
describe port_left_over    fail "port D is neither an input"
describe expect_missing    fail "port S is neither an input"
describe expect_repeated   fail "second expectation for CO"
describe expect_not_port   fail "output SUM is not a port"
describe expect_no_equals  fail "unparsed expectation 'S A ^ B ^ CI'"
describe expect_empty      fail "unparsed expectation 'S ='"
describe expect_unknown    fail "unknown input C"
describe expect_character  fail "unexpected character '+'"
describe expect_operators  fail "unparsed expression"
describe expect_operands   fail "unparsed expression"
describe expect_unbalanced fail "unparsed expression"
describe expect_wrong      fail "s_001_max = 1.2 V, not below"
describe expect_no_paren   fail "co_010_max = 0 V, not above"
describe expect_rewritten  pass "$fa_pass"
describe check_no_unit     fail "unparsed check 'CI rise 32 CO rise'"
describe check_edge        fail "unparsed check 'CI up 32n CO rise'"
describe check_extra       fail "unparsed check"
describe check_not_output  fail "check output A is not an output"
describe check_not_input   fail "check input CO is not an input"

# ----------------------------------------------------------------------------
# Flop description, on be_detff_tg_1
# ----------------------------------------------------------------------------

describe_flop() {
    local name=$1 expected=$2 pattern=$3
    check "flop_$name" "$expected" "$pattern" env SCHEMATIC_DECKS="$scratch/decks/$name" "${stand_in[@]}" "${run_detff[@]}" "$detff" "$outdir/flop_$name"
}
describe_flop no_clock         fail "edges, runs and spacing lines need a clock line"
describe_flop no_edges         fail "no '* bench edges' line"
describe_flop no_runs          fail "no '* bench runs' line"
describe_flop no_spacing       fail "no '* bench spacing' line"
describe_flop second_clock     fail "second clock line"
describe_flop clock_two        fail "clock line names no clock or more than one"
describe_flop clock_not_port   fail "clock CK is not a port"
describe_flop clock_is_input   fail "input CLK is already a clock"
describe_flop edges_16         pass "$detff_pass"
describe_flop edges_15         fail "15 edges, fewer than 16"
describe_flop edges_no_hold    fail "no CLK fall at which Q holds 1"
describe_flop edges_garbled    fail "edge 3 vector '2' is not one digit 0 or 1 per input"
describe_flop runs_twice       fail "a run is named twice"
describe_flop run_unparsed     fail "unparsed run name '2slow'"
describe_flop spacing_no_unit  fail "unparsed spacing '16'"
describe_flop spacing_zero     fail "unparsed spacing '0.0n'"
describe_flop check_not_clock  fail "check input D is not the clock CLK"
describe_flop check_between    fail "check at 120n is not the start of one of the 20 edges, 16n apart"
describe_flop check_past       fail "check at 336n is not the start of one of the 20 edges, 16n apart"
describe_flop check_kind       fail "edge 7 at 112n is a CLK rise, not a fall"
describe_flop check_holds      fail "Q does not rise at edge 5"
describe_flop check_q_edge     fail "Q does not fall at edge 7"

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
