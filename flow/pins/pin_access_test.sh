#!/usr/bin/env bash
# ============================================================================
# pin_access_test.sh : tests of the pin-access check
# ============================================================================
# usage: flow/pins/pin_access_test.sh
#
# Cells of the two test LEF files must pass or fail as drawn; each garbled
# input, tool, track grid or table must stop the check with its message.
# Tools are garbled by wrappers around the real openroad, and track grids by
# edited copies of the platform's make_tracks.tcl in a scratch FLOW_HOME.

set -u -o pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
repo_dir=$(cd "$flow_dir/../.." && pwd)
runner="$flow_dir/pin_access.sh"
good_lef="$repo_dir/tests/cases/pins_good.lef"
bad_lef="$repo_dir/tests/cases/pins_bad.lef"
outdir="$repo_dir/build/pins/test"
scratch=$(mktemp -d) || exit 2
trap 'rm -rf "$scratch"' EXIT

real_openroad=$(command -v "${OPENROAD:-openroad}") || { echo "pin_access_test: openroad not found"; exit 2; }
unset OPENROAD PINS_THREADS

# shellcheck source=tests/check.sh
source "$repo_dir/tests/check.sh"

# ----------------------------------------------------------------------------
# Garbled inputs and tools
# ----------------------------------------------------------------------------

# LEF variants of pins_good.lef
lef_variant() {
    sed "$2" "$good_lef" > "$scratch/$1.lef"
}
lef_variant syntax     's/SIZE 1.92 BY 3.78 ;/SIZE 1.92 BY ;/'
lef_variant class      's/CLASS CORE ;/CLASS BLOCK ;/'
lef_variant no_site    '/SITE CoreSite ;/d'
lef_variant odd_width  's/SIZE 1.92 BY 3.78 ;/SIZE 1.90 BY 3.78 ;/'
lef_variant header     '/^MACRO/,$d'
head -n 70 "$good_lef" > "$scratch/truncated.lef"
rev "$good_lef" > "$scratch/reversed.lef"
: > "$scratch/empty.lef"

# wrapper NAME AFTER: runs the real openroad, then the shell text AFTER
wrapper() {
    cat > "$scratch/$1" << EOF
#!/usr/bin/env bash
"$real_openroad" "\$@"
status=\$?
$2
exit \$status
EOF
    chmod +x "$scratch/$1"
}
wrapper crash          'kill -SEGV $$'
wrapper table_missing  'rm -f "$PINS_TABLE"'
wrapper row_dropped    'sed -i "/^A  *FS  *0.36  *0.42 /d" "$PINS_TABLE"'
wrapper x_moved        'sed -i "s/^\(A  *FS  *\)0.36\(  *0.42 \)/\10.40\2/" "$PINS_TABLE"'
wrapper y_moved        'sed -i "s/^\(A  *N  *0.36  *\)0.42 /\10.45 /" "$PINS_TABLE"'
wrapper y_garbled      'sed -i "s/^\(A  *N  *0.36  *\)0.42 /\1.42 /" "$PINS_TABLE"'
wrapper field_dropped  'sed -i "s/^\(A  *N  *0.06  *0.18  *[0-9]*  *[0-9.]*\)  *[0-9.]*/\1/" "$PINS_TABLE"'
wrapper count_garbled  'sed -i "s/^\(A  *N  *0.12  *0.00  *\)1 /\1x /" "$PINS_TABLE"'
wrapper count_zeroed   'sed -i "s/^\(Y  *N  *0.24  *0.30  *\)1  *[0-9.]*  *[0-9.]*/\10 - -/" "$PINS_TABLE"'
wrapper point_kept     'sed -i "s/^\(Y  *N  *0.24  *0.30  *\)1 /\10 /" "$PINS_TABLE"'
wrapper no_end         'sed -i "/^# end/d" "$PINS_TABLE"'
wrapper row_repeated   'sed -i "/^A  *N  *0.06  *0.18 /p" "$PINS_TABLE"'
wrapper pin_foreign    'sed -i "s/^Y /Z /" "$PINS_TABLE"'
wrapper header_garbled 'sed -i "2s/access_points/points/" "$PINS_TABLE"'

# preluded NAME TCL: runs the real openroad on a script that first puts TCL
# in place of the router's pin_access
preluded() {
    printf 'rename pin_access {}\nproc pin_access {args} {\n%s\n}\n' "$2" > "$scratch/$1.tcl"
    cat > "$scratch/$1" << EOF
#!/usr/bin/env bash
echo "source $scratch/$1.tcl" > "$scratch/$1.run.tcl"
echo "source \${!#}" >> "$scratch/$1.run.tcl"
exec "$real_openroad" "\${@:1:\$#-1}" "$scratch/$1.run.tcl"
EOF
    chmod +x "$scratch/$1"
}
unique='utl::report {[INFO DRT-0164] Number of unique instances = 112.}'
preluded zero_pins     "$unique; utl::report {#stdCellPinNoAp        = 0}; utl::report {#stdCellPinCnt         = 0}"
preluded no_counts     "$unique"
preluded merged        "utl::report {[INFO DRT-0164] Number of unique instances = 111.}"
preluded other_error   "$unique; error DRT-0999"
preluded no_names      "$unique; error DRT-0073"
preluded unknown_pin   "$unique; utl::report {[ERROR DRT-0073] No access point for p_N_0_9/A (pins_open).}; error DRT-0073"
preluded same_pin      "$unique; utl::report {[ERROR DRT-0073] No access point for p_N_0_0/A (pins_open).}; error DRT-0073"
preluded endless       "$unique; incr ::stand_in_runs
utl::report \"\\[ERROR DRT-0073\\] No access point for p_N_0_\$::stand_in_runs/A (pins_open).\"
error DRT-0073"

# tracks NAME SED: a FLOW_HOME whose make_tracks.tcl is the platform's, edited
# by SED, beside the platform's own LEF folder
platform="$FLOW_HOME/platforms/ihp-sg13g2"
tracks() {
    mkdir -p "$scratch/$1/platforms/ihp-sg13g2"
    ln -s "$platform/lef" "$scratch/$1/platforms/ihp-sg13g2/lef"
    sed "$2" "$platform/make_tracks.tcl" > "$scratch/$1/platforms/ihp-sg13g2/make_tracks.tcl"
}

# die_while HEIGHT: sed text that lays the Metal1 tracks over a die HEIGHT um
# tall and then restores the die
die_while() {
    printf '/^make_tracks Metal1 /{
i\\
set die_box [[ord::get_db_block] getDieArea]\\
set die_top [$die_box yMax]\\
set die_cut [expr {round(%s * [[ord::get_db_tech] getDbUnitsPerMicron])}]\\
[ord::get_db_block] setDieArea [odb::new_Rect 0 0 [$die_box xMax] $die_cut]
a\\
[ord::get_db_block] setDieArea [odb::new_Rect 0 0 [$die_box xMax] $die_top]
}' "$1"
}
tracks m2_absent  '/^make_tracks Metal2 /d'
tracks m2_pitch   '/^make_tracks Metal2 /s/-x_pitch 0.42/-x_pitch 0.48/'
tracks m1_absent  '/^make_tracks Metal1 /d'
tracks m1_pitch   '/^make_tracks Metal1 /s/-y_pitch 0.48/-y_pitch 0.42/'
tracks m1_wide    '/^make_tracks Metal1 /s/-y_pitch 0.48/-y_pitch 0.50/'
tracks m1_uneven  '/^make_tracks Metal1 /{p;s/-y_offset 0.0/-y_offset 0.1/;}'
tracks m1_short   "$(die_while 30)"
tracks m1_single  "$(die_while 0.7)"

# run_open CASE [VAR=VALUE...]: the check of pins_open alone, with the settings
run_open() {
    local name=$1
    shift
    env "$@" bash "$runner" -c pins_open "$outdir/$name/run" "$good_lef"
}

# earlier CASE: the output of a case already run, and its verdict, so that
# one slow run serves the messages of several cells
earlier() {
    cat "$outdir/$1/runner.out" && [[ $(tail -n 1 "$outdir/$1/runner.out") == "pin_access: pass" ]]
}

# ----------------------------------------------------------------------------
# Cells as drawn
# ----------------------------------------------------------------------------

each="each reached at 7 x and 8 y offsets in N and FS (112 placements)"
every_x="x 0.00, 0.06, 0.12, 0.18, 0.24, 0.30, 0.36 um"

check good              pass "pin_access: pass"                                  bash "$runner" "$outdir/good/run" "$good_lef"
check channel_wide      pass "pins_channel_wide: 1 pin, $each"                   earlier good
check window_wide       pass "pins_window_wide: 1 pin, $each"                    earlier good
check every_macro       fail "pin_access: 6 of 9 cells fail"                     bash "$runner" "$outdir/every_macro/run" "$good_lef" "$bad_lef"
check channel_narrow    fail "pins_channel_narrow: 1 pin, 1 without an access point (A at 16 of 112)" \
                                                                                 earlier every_macro
check channel_offset    fail "pins_channel_narrow A FS y 0.42 um: no access point at x 0.18 um" \
                                                                                 earlier every_macro
check window_narrow     fail "pins_window_narrow: 1 pin, 1 without an access point (A at 28 of 112)" \
                                                                                 earlier every_macro
check window_n          fail "pins_window_narrow A N y 0.42 um: no access point at $every_x" \
                                                                                 earlier every_macro
check window_fs         fail "pins_window_narrow A FS y 0.12 um: no access point at $every_x" \
                                                                                 earlier every_macro
check blocked           fail "pins_blocked: 2 pins, 1 without an access point (A at 112 of 112)" \
                                                                                 earlier every_macro
check blocked_first     fail "pins_blocked_first: 2 pins, 1 without an access point (A at 112 of 112)" \
                                                                                 earlier every_macro
check blocked_twice     fail "pins_blocked_twice: 3 pins, 2 without an access point (A at 112 of 112, B at 112 of 112)" \
                                                                                 earlier every_macro
check rails_only        fail "pins_rails_only: no signal pins"                   bash "$runner" -c pins_rails_only "$outdir/rails_only/run" "$bad_lef"

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

check missing_lef       fail "LEF $scratch/absent.lef not found"                 bash "$runner" "$outdir/missing_lef/run" "$scratch/absent.lef"
check empty_lef         fail "LEF $scratch/empty.lef is empty"                   bash "$runner" "$outdir/empty_lef/run" "$scratch/empty.lef"
check header_only       fail "LEF $scratch/header.lef has no MACRO"              bash "$runner" "$outdir/header_only/run" "$scratch/header.lef"
check reversed          fail "LEF $scratch/reversed.lef has no MACRO"            bash "$runner" "$outdir/reversed/run" "$scratch/reversed.lef"
check truncated         fail "MACRO pins_channel_wide in $scratch/truncated.lef is not closed" \
                                                                                 bash "$runner" "$outdir/truncated/run" "$scratch/truncated.lef"
check syntax            fail "refused by read_lef"                               bash "$runner" -c pins_open "$outdir/syntax/run" "$scratch/syntax.lef"
check cell_absent       fail "cell pins_nokit is not in $good_lef"               bash "$runner" -c pins_nokit "$outdir/cell_absent/run" "$good_lef"
check cell_twice        fail "cell pins_open is in both"                         bash "$runner" "$outdir/cell_twice/run" "$good_lef" "$good_lef"
check class_block       fail "pins_open is of class BLOCK, not CORE"             bash "$runner" -c pins_open "$outdir/class_block/run" "$scratch/class.lef"
check no_site           fail "pins_open has no site"                             bash "$runner" -c pins_open "$outdir/no_site/run" "$scratch/no_site.lef"
check odd_width         fail "pins_open is not a whole number of CoreSite sites" bash "$runner" -c pins_open "$outdir/odd_width/run" "$scratch/odd_width.lef"
check no_arguments      fail "usage"                                             bash "$runner"
check one_argument      fail "usage"                                             bash "$runner" "$outdir/one_argument/run"

# ----------------------------------------------------------------------------
# Tools and settings
# ----------------------------------------------------------------------------

check no_openroad       fail "openroad ($scratch/absent) not found"              run_open no_openroad OPENROAD="$scratch/absent"
check no_flow_home      fail "FLOW_HOME is not set"                              run_open no_flow_home -u FLOW_HOME
check empty_flow_home   fail "sg13g2_tech.lef not found"                         run_open empty_flow_home FLOW_HOME="$scratch"
check threads_zero      fail "PINS_THREADS '0' is not a count"                   run_open threads_zero PINS_THREADS=0
check crash             fail "openroad stopped with status 139"                  run_open crash OPENROAD="$scratch/crash"

# platforms whose tracks differ from those the check is built on
check m2_absent         fail "make_tracks laid no Metal2 tracks"                 run_open m2_absent FLOW_HOME="$scratch/m2_absent"
check m2_pitch          fail "Metal2 tracks are not 0.42 um apart"               run_open m2_pitch FLOW_HOME="$scratch/m2_pitch"
check m1_absent         fail "make_tracks laid no Metal1 tracks"                 run_open m1_absent FLOW_HOME="$scratch/m1_absent"
check m1_pitch          fail "the N rows meet the Metal1 tracks at 1 distinct y offsets, not 8" \
                                                                                 run_open m1_pitch FLOW_HOME="$scratch/m1_pitch"
check m1_wide           fail "Metal1 tracks 0.500 um apart give rows 25 y offsets, not 8" \
                                                                                 run_open m1_wide FLOW_HOME="$scratch/m1_wide"
check m1_uneven         fail "Metal1 tracks are not evenly spaced in y"          run_open m1_uneven FLOW_HOME="$scratch/m1_uneven"
check m1_short          fail "Metal1 tracks end before the die"                  run_open m1_short FLOW_HOME="$scratch/m1_short"
check m1_single         fail "make_tracks laid fewer than two Metal1 tracks in y" \
                                                                                 run_open m1_single FLOW_HOME="$scratch/m1_single"

# stand-ins for pin_access
check zero_pins         fail "analysed 0 pins (0 without access), expected 224"  run_open zero_pins OPENROAD="$scratch/zero_pins"
check no_counts         fail "printed no pin counts"                             run_open no_counts OPENROAD="$scratch/no_counts"
check merged            fail "did not analyse 112 distinct placements"           run_open merged OPENROAD="$scratch/merged"
check other_error       fail "pin_access run 1 stopped: DRT-0999"                run_open other_error OPENROAD="$scratch/other_error"
check no_names          fail "stopped with DRT-0073 but named no pin"            run_open no_names OPENROAD="$scratch/no_names"
check unknown_pin       fail "named an unknown pin"                              run_open unknown_pin OPENROAD="$scratch/unknown_pin"
check same_pin          fail "named p_N_0_0/A, which is on no net"               run_open same_pin OPENROAD="$scratch/same_pin"
check endless           fail "pin_access did not complete in 3 runs"             run_open endless OPENROAD="$scratch/endless"

# garbled tables
check table_missing     fail "pins_open: openroad wrote no table"                run_open table_missing OPENROAD="$scratch/table_missing"
check row_dropped       fail "has 55 rows of pin A in FS, not 56"                run_open row_dropped OPENROAD="$scratch/row_dropped"
check x_moved           fail "has pin A in FS at 8 x and 8 y offsets, not 7 and 8" \
                                                                                 run_open x_moved OPENROAD="$scratch/x_moved"
check y_moved           fail "has pin A in N at 7 x and 9 y offsets, not 7 and 8" \
                                                                                 run_open y_moved OPENROAD="$scratch/y_moved"
check y_garbled         fail "unparsed (y offset .42)"                           run_open y_garbled OPENROAD="$scratch/y_garbled"
check field_dropped     fail "unparsed (not seven fields)"                       run_open field_dropped OPENROAD="$scratch/field_dropped"
check count_garbled     fail "unparsed (access points x)"                        run_open count_garbled OPENROAD="$scratch/count_garbled"
check count_zeroed      fail "pins_open Y N y 0.30 um: no access point at x 0.24 um" \
                                                                                 run_open count_zeroed OPENROAD="$scratch/count_zeroed"
check point_kept        fail "unparsed (point without access)"                   run_open point_kept OPENROAD="$scratch/point_kept"
check no_end            fail "has no end line"                                   run_open no_end OPENROAD="$scratch/no_end"
check row_repeated      fail "unparsed (repeated row)"                           run_open row_repeated OPENROAD="$scratch/row_repeated"
check pin_foreign       fail "unparsed (pin Z is not a signal pin of the LEF)"   run_open pin_foreign OPENROAD="$scratch/pin_foreign"
check header_garbled    fail "unparsed (header)"                                 run_open header_garbled OPENROAD="$scratch/header_garbled"

printf '%d passed, %d failed\n' "$passed" "$failed"
[[ $failed -eq 0 ]]
