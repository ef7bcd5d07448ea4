#!/bin/sh
# ------------------------------------------------------------------
# ngspice_silent.sh: ngspice stand-in that prints no values
# ------------------------------------------------------------------

echo "Circuit: * axlift_test_flop at tt_025C_1v80"
echo "Note: Simulation executed from .control section"
