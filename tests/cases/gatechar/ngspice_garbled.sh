#!/bin/sh
# ------------------------------------------------------------------
# ngspice_garbled.sh: ngspice stand-in with an unreadable gate value
# ------------------------------------------------------------------

cat <<'TEXT'
Circuit: * axlift_test_icg at tt_025C_1v80
@ r1 delay1_1 1.2E-1O
TEXT
