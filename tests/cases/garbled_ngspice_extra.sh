#!/bin/sh
# ============================================================================
# garbled_ngspice_extra.sh : ngspice that adds an unknown measured line
# ============================================================================
ngspice "$@" || exit
echo 'note 1' >> measured.txt
