#!/bin/sh
# ------------------------------------------------------------------
# ngspice_fatal.sh: ngspice stand-in that prints Fatal with no colon
# ------------------------------------------------------------------

echo "Circuit: * axlift_test_andor at tt_025C_1v80"
echo "Fatal internal error in the solver"
echo "@ r1 delay1 1.5E-10"
