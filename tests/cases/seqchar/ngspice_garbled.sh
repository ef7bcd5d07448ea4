#!/bin/sh
# ------------------------------------------------------------------
# ngspice_garbled.sh: ngspice stand-in with an unreadable flop value
# ------------------------------------------------------------------

cat <<'TEXT'
Circuit: * axlift_test_flop at tt_025C_1v80
@ r1 delay3_1 2.9E-1O
TEXT
