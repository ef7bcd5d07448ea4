#!/bin/sh
# ------------------------------------------------------------------
# ngspice_bare_error.sh: ngspice stand-in whose error line has no colon
# ------------------------------------------------------------------

echo "Circuit: * axlift_test_andor at tt_025C_1v80"
echo "Error on line 12"
echo "@ r1 delay1 1.5E-10"
