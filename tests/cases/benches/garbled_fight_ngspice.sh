#!/bin/sh
# ------------------------------------------------------------------
# garbled_fight_ngspice.sh: ngspice stand-in with an unreadable level
# ------------------------------------------------------------------

cat <<'TEXT'
Circuit: * lslh_vmin_dc
vddl_0 = 0
rise_0 = 1.8
fall_0 = 1.8
vddl_1 = 0.005
rise_1 = 1.7999E+0O
fall_1 = 1.8
points = 361
TEXT
