#!/bin/sh
# ------------------------------------------------------------------
# ngspice_stderr_error.sh: ngspice stand-in with an error on stderr
# ------------------------------------------------------------------

echo "Circuit: * axlift_test_andor at tt_025C_1v80"
echo "@ r1 delay1 1.5E-10"
echo "Error: singular matrix" >&2
