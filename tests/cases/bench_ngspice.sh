#!/bin/sh
# ============================================================================
# bench_ngspice.sh : stand-in ngspice that prints what a bench deck asks
# ============================================================================
# Called as ngspice -b DECK. Prints the analysis temperature from the
# deck's .temp, then the text of each "*> KEY TEXT" line whose KEY is any,
# the deck's first vdd, seedN of its seed or VDD/seedN, after a line "figures" unless
# the deck holds "*bare"; "*exit N" ends with status N.
awk '
    $1 == ".temp" { temp = $2 }
    $1 == ".param" && $2 ~ /^vdd=/ && vdd == "" { vdd = substr($2, 5) }
    $1 == ".option" && $2 ~ /^seed=/ { seed = "seed" substr($2, 6) }
    $1 == "*>" { said[++count] = $0 }
    $1 == "*exit" { status = $2 }
    $1 == "*bare" { bare = 1 }
    END {
        printf "Doing analysis at TEMP = %f and TNOM = 27.000000\n", temp
        if (!bare) print "figures"
        for (k = 1; k <= count; k++) {
            split(said[k], word, " ")
            text = said[k]
            sub(/^\*> [^ ]+ /, "", text)
            if (word[2] == "any" || word[2] == vdd || word[2] == seed || word[2] == vdd "/" seed) print text
        }
        exit status
    }
' "$2"
