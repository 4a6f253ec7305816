#!/usr/bin/env bash
# ============================================================================
# liberty_reads.sh : a block's flow logs read bedge's Liberty
# ============================================================================
# usage: flow/liberty_reads.sh LOG_DIR
#
# Passes only if synthesis read bedge's typical Liberty in both of Yosys's
# reads, and every OpenROAD step of the flow read bedge's file of each
# corner under that corner's name. A log that is missing, a read of the
# wrong file or corner, and a warning or error that names one of bedge's
# files fail.

set -u -o pipefail

usage="usage: flow/liberty_reads.sh LOG_DIR"

# ----------------------------------------------------------------------------
# Corners, files and steps
# ----------------------------------------------------------------------------

corners=(slow typ)
declare -A liberty=(
    [slow]=bedge_slow_1p08V_125C.lib
    [typ]=bedge_typ_1p20V_25C.lib
)
synthesis_corner=typ
synthesis_log=1_1_yosys_canonicalize.log
synthesis_reads=2

steps=(
    1_synth
    2_1_floorplan 2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn
    3_1_place_gp_skip_io 3_2_place_iop 3_3_place_gp 3_4_place_resized 3_5_place_dp
    4_1_cts
    5_1_grt 5_2_route 5_3_fillcell
    6_1_fill
    6_report
)

[[ $# -eq 1 ]] || { echo "$usage" >&2; exit 2; }
log_dir=$1
failures=0

miss() {
    echo "FAIL    $*"
    failures=$((failures + 1))
}

if [[ ! -d $log_dir ]]; then
    echo "liberty_reads: no log folder $log_dir"
    echo "liberty reads: FAIL"
    exit 1
fi

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

# Yosys logs each read as "N. Executing Liberty frontend: FILE", and every
# message of that read before the next numbered step.
log=$log_dir/$synthesis_log
if [[ ! -f $log ]]; then
    miss "$synthesis_log: missing"
else
    wanted=${liberty[$synthesis_corner]}
    report=$(awk -v wanted="$wanted" -v names="${liberty[*]}" '
        BEGIN { count = split(names, list, " ") }
        /^[0-9]+(\.[0-9]+)*\. / {
            current = ""
            if ($0 ~ /Executing Liberty frontend: /) {
                file = $0
                sub(/.*Executing Liberty frontend: /, "", file)
                base = file
                sub(/.*\//, "", base)
                for (i = 1; i <= count; i++) {
                    if (base == list[i]) current = base
                }
                if (current == wanted) reads++
                else if (current != "") print "wrong " current
            }
            next
        }
        current != "" && (/^[Ww]arning/ || /^ERROR/) { print "message " current ": " $0 }
        END { print "reads " reads + 0 }
    ' "$log")
    reads=$(sed -n 's/^reads //p' <<< "$report")
    if [[ $reads -ne $synthesis_reads ]]; then
        miss "$synthesis_log: $reads reads of $wanted, expected $synthesis_reads"
    fi
    while read -r kind rest; do
        case $kind in
            wrong)   miss "$synthesis_log: synthesis read $rest, not the $synthesis_corner corner's file" ;;
            message) miss "$synthesis_log: $rest" ;;
        esac
    done <<< "$report"
    if [[ $reads -eq $synthesis_reads ]] && ! grep -q '^wrong\|^message' <<< "$report"; then
        echo "ok      $synthesis_log: $synthesis_reads reads of $wanted"
    fi
fi

# ----------------------------------------------------------------------------
# OpenROAD steps
# ----------------------------------------------------------------------------

# ORFS echoes each read as "read_liberty -corner CORNER FILE" before it runs.
for step in "${steps[@]}"; do
    log=$log_dir/$step.log
    if [[ ! -f $log ]]; then
        miss "$step.log: missing"
        continue
    fi
    step_failures=$failures

    for corner in "${corners[@]}"; do
        wanted=${liberty[$corner]}
        found=$(awk -v corner="$corner" -v wanted="$wanted" '
            $1 == "read_liberty" && $2 == "-corner" && $3 == corner && NF == 4 {
                base = $4
                sub(/.*\//, "", base)
                if (base == wanted) found++
            }
            END { print found + 0 }
        ' "$log")
        if [[ $found -ne 1 ]]; then
            miss "$step.log: $found reads of $wanted for corner $corner, expected 1"
        fi
    done

    # a bedge file read under another corner's name
    for corner in "${corners[@]}"; do
        for other in "${corners[@]}"; do
            [[ $other == "$corner" ]] && continue
            if awk -v corner="$corner" -v wanted="${liberty[$other]}" '
                $1 == "read_liberty" && $2 == "-corner" && $3 == corner {
                    base = $NF
                    sub(/.*\//, "", base)
                    if (base == wanted) bad = 1
                }
                END { exit !bad }
            ' "$log"; then
                miss "$step.log: ${liberty[$other]} read for corner $corner"
            fi
        done
    done

    # messages about bedge's files
    for corner in "${corners[@]}"; do
        while IFS= read -r line; do
            miss "$step.log: $line"
        done < <(grep -F -- "${liberty[$corner]}" "$log" | grep -E '^\[(WARNING|ERROR)|^(Error|Warning)')
    done

    if [[ $failures -eq $step_failures ]]; then
        echo "ok      $step.log: ${corners[*]} from ${liberty[*]}"
    fi
done

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

if [[ $failures -ne 0 ]]; then
    echo "liberty reads: FAIL ($failures)"
    exit 1
fi
echo "liberty reads: pass"
