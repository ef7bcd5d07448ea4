#!/bin/sh
# ------------------------------------------------------------------
# garbled_stall_ngspice.sh: ngspice stand-in with an unreadable current
# ------------------------------------------------------------------

cat <<'TEXT'
Circuit: * lslh_stall
rise_current = -5.80912E-O6
fall_current = -5.60624E-06
rise_before = 3.30461E-09
fall_before = 1.6
TEXT
