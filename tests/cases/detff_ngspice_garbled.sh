#!/bin/sh
# ============================================================================
# detff_ngspice_garbled.sh : ngspice whose figure values are no numbers
# ============================================================================
ngspice "$@" > ngspice.raw 2>&1
status=$?
sed '/^figures$/,$ s/^\([a-z_0-9]* *= *[-+.0-9e]*\)$/\1x/' ngspice.raw
exit $status
