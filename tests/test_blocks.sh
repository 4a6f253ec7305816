#!/usr/bin/env bash
# ============================================================================
# test_blocks.sh : tests of flow/liberty_reads.sh
# ============================================================================

set -u -o pipefail

repo_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
runner="$repo_dir/flow/liberty_reads.sh"
cases="$repo_dir/tests/cases/blocks/good"
outdir="$repo_dir/build/test/test_blocks"
scratch=$(mktemp -d) || exit 2
trap 'rm -rf "$scratch"' EXIT

# The cases are kept as text files, since logs are never committed; each
# becomes the step log of its name in a scratch log folder.
good="$scratch/good"
mkdir -p "$good"
for case in "$cases"/*.txt; do
    cp "$case" "$good/$(basename "$case" .txt).log"
done

# shellcheck source=tests/check.sh
source "$repo_dir/tests/check.sh"

slow_read="read_liberty -corner slow build/views/bedge_slow_1p08V_125C.lib"
typ_read="read_liberty -corner typ build/views/bedge_typ_1p20V_25C.lib"

# log folder variants
# variant NAME: a copy of the good folder, to be edited
variant() {
    cp -r "$good" "$scratch/$1"
    echo "$scratch/$1"
}

# drop every line holding TEXT from FILE
drop() {
    grep -vF -- "$2" "$1" > "$1.new"
    mv "$1.new" "$1"
}

missing_log=$(variant missing_log)
rm "$missing_log/4_1_cts.log"

kit_only=$(variant kit_only)
for log in "$kit_only"/*.log; do
    drop "$log" bedge_
done

slow_only=$(variant slow_only)
drop "$slow_only/5_1_grt.log" "$typ_read"

typ_only=$(variant typ_only)
drop "$typ_only/3_3_place_gp.log" "$slow_read"

swapped=$(variant swapped)
sed -i -e 's/corner slow build\/views\/bedge_slow/corner typ build\/views\/bedge_slow/' \
       -e 's/corner typ build\/views\/bedge_typ/corner slow build\/views\/bedge_typ/' "$swapped/2_1_floorplan.log"

slow_twice=$(variant slow_twice)
echo "$slow_read" >> "$slow_twice/6_report.log"

synthesis_slow=$(variant synthesis_slow)
sed -i 's/bedge_typ_1p20V_25C/bedge_slow_1p08V_125C/' "$synthesis_slow/1_1_yosys_canonicalize.log"

synthesis_once=$(variant synthesis_once)
sed -i '/^4\. Executing Liberty frontend/d' "$synthesis_once/1_1_yosys_canonicalize.log"

synthesis_thrice=$(variant synthesis_thrice)
sed -i 's/^5\. Executing Verilog-2005 frontend: .*/5. Executing Liberty frontend: build\/views\/bedge_typ_1p20V_25C.lib/' \
    "$synthesis_thrice/1_1_yosys_canonicalize.log"

# Yosys's second read of a Liberty whose Q had function "IQ"
yosys_error=$(variant yosys_error)
sed -i "/^4\. Executing Liberty frontend/a ERROR: Can't resolve wire name IQ in be_detff_tg_1." \
    "$yosys_error/1_1_yosys_canonicalize.log"

sta_warning=$(variant sta_warning)
sed -i "/bedge_typ_1p20V_25C.lib\$/a [WARNING STA-1140] build/views/bedge_typ_1p20V_25C.lib line 104, library bedge_typ_1p20V_25C already exists." \
    "$sta_warning/4_1_cts.log"

garbled=$(variant garbled)
sed -i 's/^read_liberty -corner slow build\/views\/bedge_slow_1p08V_125C.lib$/read_liberty -corner slow build\/views\/bedge_slow_1p0/' \
    "$garbled/5_2_route.log"

empty_log=$(variant empty_log)
: > "$empty_log/6_report.log"

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

check good             pass "liberty reads: pass"                                         bash "$runner" "$good"
check missing_folder   fail "no log folder"                                               bash "$runner" "$scratch/absent"
check no_argument      fail "usage:"                                                      bash "$runner"
check missing_log      fail "4_1_cts.log: missing"                                        bash "$runner" "$missing_log"
check kit_only         fail "0 reads of bedge_typ_1p20V_25C.lib, expected 2"              bash "$runner" "$kit_only"
check slow_only        fail "5_1_grt.log: 0 reads of bedge_typ_1p20V_25C.lib for corner typ" bash "$runner" "$slow_only"
check typ_only         fail "3_3_place_gp.log: 0 reads of bedge_slow_1p08V_125C.lib for corner slow" bash "$runner" "$typ_only"
check swapped          fail "bedge_slow_1p08V_125C.lib read for corner typ"               bash "$runner" "$swapped"
check slow_twice       fail "6_report.log: 2 reads of bedge_slow_1p08V_125C.lib"          bash "$runner" "$slow_twice"
check synthesis_slow   fail "not the typ corner's file"                                   bash "$runner" "$synthesis_slow"
check synthesis_once   fail "1 reads of bedge_typ_1p20V_25C.lib, expected 2"              bash "$runner" "$synthesis_once"
check synthesis_thrice fail "3 reads of bedge_typ_1p20V_25C.lib, expected 2"              bash "$runner" "$synthesis_thrice"
check yosys_error      fail "ERROR: Can't resolve wire name IQ"                           bash "$runner" "$yosys_error"
check sta_warning      fail "[WARNING STA-1140] build/views/bedge_typ_1p20V_25C.lib"      bash "$runner" "$sta_warning"
check garbled          fail "5_2_route.log: 0 reads of bedge_slow_1p08V_125C.lib"         bash "$runner" "$garbled"
check empty_log        fail "6_report.log: 0 reads"                                       bash "$runner" "$empty_log"

printf '%d passed, %d failed\n' "$passed" "$failed"
[[ $failed -eq 0 ]]
