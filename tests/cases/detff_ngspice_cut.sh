#!/bin/sh
# ============================================================================
# detff_ngspice_cut.sh : ngspice whose log stops before its figures
# ============================================================================
ngspice "$@" > ngspice.raw 2>&1
status=$?
sed '/^figures$/,$d' ngspice.raw
exit $status
