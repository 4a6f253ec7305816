#!/usr/bin/env bash
# ============================================================================
# pin_access.sh : pin access of cells at every track offset
# ============================================================================
# usage: flow/pins/pin_access.sh [-c CELL]... OUTDIR LEF...
#
# Every MACRO of the LEF files, or only the cells named with -c. OUTDIR gets
# a table (CELL.txt) and the OpenROAD log (CELL.log) of each cell.

set -u -o pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
script="$flow_dir/pin_access.tcl"
openroad=${OPENROAD:-openroad}
threads=${PINS_THREADS:-2}

usage() {
    echo "usage: pin_access.sh [-c CELL]... OUTDIR LEF..."
    exit 2
}

fail() {
    echo "pin_access: $*"
    echo "pin_access: FAIL"
    exit 1
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

named=()
while getopts c: option; do
    case $option in
        c) named+=("$OPTARG") ;;
        *) usage ;;
    esac
done
shift $((OPTIND - 1))
[[ $# -ge 2 ]] || usage
outdir=$1
shift
lefs=("$@")

[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is not set"
command -v "$openroad" > /dev/null || fail "openroad ($openroad) not found"
[[ $threads =~ ^[1-9][0-9]*$ ]] || fail "PINS_THREADS '$threads' is not a count"

# ----------------------------------------------------------------------------
# Cells of the LEF files
# ----------------------------------------------------------------------------

declare -A lef_of
order=()
for lef in "${lefs[@]}"; do
    [[ -f $lef && -r $lef ]] || fail "LEF $lef not found"
    [[ -s $lef ]] || fail "LEF $lef is empty"
    macros=$(awk '$1 == "MACRO" { print $2 }' "$lef")
    [[ -n $macros ]] || fail "LEF $lef has no MACRO"
    for cell in $macros; do
        [[ -z ${lef_of[$cell]:-} ]] || fail "cell $cell is in both ${lef_of[$cell]} and $lef"
        lef_of[$cell]=$lef
        order+=("$cell")
    done
done

if [[ ${#named[@]} -gt 0 ]]; then
    for cell in "${named[@]}"; do
        [[ -n ${lef_of[$cell]:-} ]] || fail "cell $cell is not in ${lefs[*]}"
    done
    order=("${named[@]}")
fi

# lef_pins LEF CELL: the cell's signal pins, one a line, in the LEF's order,
# or status 1 when the MACRO is not closed by END CELL
lef_pins() {
    awk -v cell="$2" '
        $1 == "MACRO" && $2 == cell { inside = 1; next }
        !inside { next }
        $1 == "END" && $2 == cell { closed = 1; inside = 0; next }
        $1 == "PIN" { pin = $2; names[++count] = pin; use[pin] = "SIGNAL"; next }
        pin != "" && $1 == "USE" { sub(/;$/, "", $2); use[pin] = $2; next }
        pin != "" && $1 == "END" && $2 == pin { pin = "" }
        END {
            if (!closed) exit 1
            for (i = 1; i <= count; i++)
                if (use[names[i]] != "POWER" && use[names[i]] != "GROUND")
                    print names[i]
        }' "$1"
}

# ----------------------------------------------------------------------------
# Pin access of each cell
# ----------------------------------------------------------------------------

mkdir -p "$outdir" || fail "cannot make $outdir"
failed_cells=0
checked_pins=0

for cell in "${order[@]}"; do
    lef=${lef_of[$cell]}
    table="$outdir/$cell.txt"
    log="$outdir/$cell.log"
    rm -f "$table" "$log"

    if ! pins=$(lef_pins "$lef" "$cell"); then
        echo "$cell: MACRO $cell in $lef is not closed by END $cell"
        failed_cells=$((failed_cells + 1))
        continue
    fi
    if [[ -z $pins ]]; then
        echo "$cell: no signal pins in $lef"
        failed_cells=$((failed_cells + 1))
        continue
    fi

    start=$SECONDS
    env PINS_LEF="$lef" PINS_CELL="$cell" PINS_TABLE="$table" \
        "$openroad" -exit -no_init -threads "$threads" "$script" > "$log" 2>&1
    status=$?
    seconds=$((SECONDS - start))
    if [[ $status -ne 0 ]]; then
        grep '^pin_access.tcl: ' "$log"
        echo "$cell: openroad stopped with status $status after $seconds s (log in $log)"
        failed_cells=$((failed_cells + 1))
        continue
    fi
    if [[ ! -s $table ]]; then
        echo "$cell: openroad wrote no table (log in $log)"
        failed_cells=$((failed_cells + 1))
        continue
    fi

    # Judge the table: every signal pin of the LEF at 7 x offsets and 8 y
    # offsets in N and in FS, each row whole, and at least one access point
    # in each.
    awk -v cell="$cell" -v pins="$pins" -v seconds="$seconds" -v table="$table" '
        function garbled(why) {
            printf "%s: %s line %d unparsed (%s): %s\n", cell, table, FNR, why, $0
            bad = 1
            exit 1
        }
        BEGIN {
            pin_count = split(pins, pin_list, "\n")
            for (i = 1; i <= pin_count; i++) wanted[pin_list[i]] = 1
            number = "^-?[0-9]+[.][0-9]+$"
            offset = "^0[.][0-9][0-9]$"
            x_offsets = 7
            y_offsets = 8
            placed = 2 * x_offsets * y_offsets
        }
        FNR == 1 { if ($0 !~ ("^# pin_access of " cell " from ")) garbled("title"); next }
        FNR == 2 { if ($0 !~ /^pin +orient +x_offset_um +y_offset_um +access_points +x_um +y_um *$/) garbled("header"); next }
        $0 == "# end" { ended = 1; next }
        {
            if (ended) garbled("after the end line")
            if (NF != 7) garbled("not seven fields")
            if (!($1 in wanted)) garbled("pin " $1 " is not a signal pin of the LEF")
            if ($2 != "N" && $2 != "FS") garbled("orientation " $2)
            if ($3 !~ offset) garbled("x offset " $3)
            if ($4 !~ offset) garbled("y offset " $4)
            if ($5 !~ /^[0-9]+$/) garbled("access points " $5)
            if ($5 > 0 && ($6 !~ number || $7 !~ number)) garbled("point " $6 " " $7)
            if ($5 == 0 && ($6 != "-" || $7 != "-")) garbled("point without access")
            key = $1 SUBSEP $2 SUBSEP $3 SUBSEP $4
            if (key in seen) garbled("repeated row")
            seen[key] = 1

            group = $1 SUBSEP $2
            rows[group]++
            if (!((group, "x", $3) in seen_offset)) { seen_offset[group, "x", $3] = 1; x_count[group]++ }
            if (!((group, "y", $4) in seen_offset)) { seen_offset[group, "y", $4] = 1; y_count[group]++ }

            # misses gathered by row, in the order of the table
            if ($5 == 0) {
                row = $1 SUBSEP $2 SUBSEP $4
                if (row in missed_x)
                    missed_x[row] = missed_x[row] ", " $3
                else {
                    miss_order[++miss_rows] = row
                    missed_x[row] = $3
                }
                misses[$1]++
            }
        }
        END {
            if (bad) exit 1
            if (!ended) { printf "%s: %s has no end line\n", cell, table; exit 1 }
            for (i = 1; i <= pin_count; i++)
                for (o = 1; o <= 2; o++) {
                    orient = o == 1 ? "N" : "FS"
                    group = pin_list[i] SUBSEP orient
                    if (rows[group] != x_offsets * y_offsets) {
                        printf "%s: %s has %d rows of pin %s in %s, not %d\n", cell, table, rows[group], pin_list[i], orient, x_offsets * y_offsets
                        exit 1
                    }
                    if (x_count[group] != x_offsets || y_count[group] != y_offsets) {
                        printf "%s: %s has pin %s in %s at %d x and %d y offsets, not %d and %d\n", cell, table, pin_list[i], orient, x_count[group], y_count[group], x_offsets, y_offsets
                        exit 1
                    }
                }

            for (i = 1; i <= miss_rows; i++) {
                split(miss_order[i], part, SUBSEP)
                printf "%s %s %s y %s um: no access point at x %s um\n", cell, part[1], part[2], part[3], missed_x[miss_order[i]]
            }
            missed = 0
            for (i = 1; i <= pin_count; i++)
                if (misses[pin_list[i]] > 0)
                    listed = listed sprintf("%s%s at %d of %d", missed++ ? ", " : "", pin_list[i], misses[pin_list[i]], placed)
            noun = pin_count == 1 ? "pin" : "pins"
            if (missed)
                printf "%s: %d %s, %d without an access point (%s), %d s\n", cell, pin_count, noun, missed, listed, seconds
            else
                printf "%s: %d %s, each reached at %d x and %d y offsets in N and FS (%d placements), %d s\n", cell, pin_count, noun, x_offsets, y_offsets, placed, seconds
            exit missed > 0
        }' "$table" || failed_cells=$((failed_cells + 1))
    checked_pins=$((checked_pins + $(wc -l <<< "$pins")))
done

if [[ $failed_cells -gt 0 ]]; then
    echo "pin_access: $failed_cells of ${#order[@]} cells fail"
    echo "pin_access: FAIL"
    exit 1
fi
echo "pin_access: $checked_pins pins of ${#order[@]} cells, every pin reached at 7 x and 8 y offsets in N and FS (112 placements)"
echo "pin_access: pass"
