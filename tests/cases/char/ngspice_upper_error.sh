#!/bin/sh
# ------------------------------------------------------------------
# ngspice_upper_error.sh: ngspice stand-in that prints a bare ERROR
# ------------------------------------------------------------------

echo "Circuit: * axlift_test_andor at tt_025C_1v80"
echo "ERROR"
echo "@ r1 delay1 1.5E-10"
