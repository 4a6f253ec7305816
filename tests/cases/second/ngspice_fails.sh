#!/usr/bin/env bash
# ============================================================================
# ngspice_fails.sh : ngspice stand-in that stops on its deck
# ============================================================================
echo "Error: unknown subckt: xdut"
exit 3
