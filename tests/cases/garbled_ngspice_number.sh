#!/bin/sh
# ============================================================================
# garbled_ngspice_number.sh : ngspice whose first measured value is no number
# ============================================================================
ngspice "$@" || exit
sed -i '1s/ [^ ]*$/ 1.2x/' measured.txt
