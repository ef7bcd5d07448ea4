#!/bin/sh
# ------------------------------------------------------------------
# ngspice_garbled.sh: ngspice stand-in with an unreadable value
# ------------------------------------------------------------------

cat <<'TEXT'
Circuit: * axlift_test_andor at tt_025C_1v80
@ r1 delay1 1.2E-1O
TEXT
