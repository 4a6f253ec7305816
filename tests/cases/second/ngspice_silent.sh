#!/usr/bin/env bash
# ============================================================================
# ngspice_silent.sh : ngspice stand-in that runs and measures nothing
# ============================================================================
# Answers each echo as pipe mode does, and each tran with the analysis
# line, but writes no waveform and prints no value.
while read -r line; do
    case $line in
        echo\ *) echo "${line#echo }" ;;
        tran\ *) echo "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000" ;;
        quit) exit 0 ;;
    esac
done
