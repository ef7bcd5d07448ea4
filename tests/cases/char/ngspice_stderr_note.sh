#!/bin/sh
# ------------------------------------------------------------------
# ngspice_stderr_note.sh: ngspice stand-in with a note on stderr
# ------------------------------------------------------------------

echo "Circuit: * axlift_test_andor at tt_025C_1v80"
echo "Note: Starting dynamic gmin stepping" >&2
echo "@ r1 delay1 1.5E-10"
