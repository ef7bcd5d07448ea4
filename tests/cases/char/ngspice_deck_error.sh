#!/bin/sh
# ------------------------------------------------------------------
# ngspice_deck_error.sh: ngspice stand-in that cannot find the netlist
# ------------------------------------------------------------------

echo "Circuit: * axlift_test_andor at tt_025C_1v80"
echo "Error: Could not find include file build/extracted/axlift_test_andor.spice"
