#!/bin/sh
# ------------------------------------------------------------------
# ngspice_exit.sh: ngspice stand-in that stops with a failed exit
# ------------------------------------------------------------------

echo "Circuit: * axlift_test_andor at tt_025C_1v80"
exit 3
