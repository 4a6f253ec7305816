#!/usr/bin/env bash
# ============================================================================
# netlist.sh : CDL conversion and figures shared by the benches
# ============================================================================
# Sourced by the bench runners; it defines functions only.

# CDL to ngspice
# convert_netlist NETLIST OUT CELL PORTS
# The kit's sg13_lv models are subcircuits, so each M device becomes an X
# instance, as in libs.ref/sg13g2_stdcell/spice. Any line that is not a
# comment, the cell's .SUBCKT and .ENDS, or a device line is refused.
convert_netlist() {
    awk -v out="$2" -v cell="$3" -v ports="$4" '
        function refuse(message) {
            printf "%s:%d: %s\n", FILENAME, FNR, message > "/dev/stderr"
            refused = 1
            exit 1
        }

        /^[ \t]*$/ || /^\*/ { print > out; next }

        toupper($1) == ".SUBCKT" {
            if (state != 0) refuse("second .SUBCKT")
            count = split(ports, port, " ")
            matched = $1 ~ /^\.(SUBCKT|subckt)$/ && $2 == cell && NF == count + 2
            for (i = 1; matched && i <= count; i++)
                matched = $(i + 2) == port[i]
            if (!matched) refuse("expected .SUBCKT " cell " " ports)
            state = 1
            print > out
            next
        }

        toupper($1) == ".ENDS" {
            if (state != 1) refuse(".ENDS without .SUBCKT")
            if (NF > 2 || (NF == 2 && $2 != cell)) refuse("unparsed .ENDS line")
            if (devices == 0) refuse(cell " has no devices")
            state = 2
            print > out
            next
        }

        $1 ~ /^[Mm][A-Za-z0-9_]*$/ {
            if (state != 1) refuse("device outside .SUBCKT")
            if (NF < 8) refuse("device line needs four nodes, a model, w and l")
            for (i = 2; i <= 5; i++)
                if ($i !~ /^[A-Za-z_][A-Za-z0-9_]*$/) refuse("unparsed node " $i)
            if ($6 != "sg13_lv_nmos" && $6 != "sg13_lv_pmos") refuse("unknown model " $6)
            has_w = 0
            has_l = 0
            for (i = 7; i <= NF; i++) {
                if ($i !~ /^[a-z]+=[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?[a-z]*$/)
                    refuse("unparsed parameter " $i)
                if ($i ~ /^w=/) has_w = 1
                if ($i ~ /^l=/) has_l = 1
            }
            if (!has_w || !has_l) refuse("device without w or l")
            if ($1 in seen) refuse("second device named " $1)
            seen[$1] = 1
            devices++
            print "X" $0 > out
            next
        }

        { refuse("unparsed line") }

        END {
            if (refused) exit 1
            if (state != 2) {
                printf "%s: no complete .SUBCKT %s ... .ENDS\n", FILENAME, cell > "/dev/stderr"
                exit 1
            }
        }
    ' "$1"
}

# figure from the log
# Prints the value of one `name = number` line; fails when the line is
# absent, repeated or not a number.
figure() {
    local log=$1 name=$2 lines
    lines=$(grep -E "^$name[[:space:]]*=" "$log")
    if [[ -z $lines ]]; then
        echo absent
        return 1
    fi
    if [[ $(printf '%s\n' "$lines" | wc -l) -ne 1 ]]; then
        echo repeated
        return 1
    fi
    awk -v line="$lines" 'BEGIN {
        sub(/^[^=]*=[ \t]*/, "", line)
        sub(/[ \t]*$/, "", line)
        if (line !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) { print "unparsed"; exit 1 }
        printf "%.9g\n", line
    }'
}
