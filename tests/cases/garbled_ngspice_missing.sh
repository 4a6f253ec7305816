#!/bin/sh
# ============================================================================
# garbled_ngspice_missing.sh : ngspice whose first measured line lacks a value
# ============================================================================
ngspice "$@" || exit
sed -i '1s/ [^ ]*$//' measured.txt
