#!/bin/sh
# ------------------------------------------------------------------
# garbled_ngspice.sh: ngspice stand-in with unreadable figures
# ------------------------------------------------------------------

cat <<'TEXT'
Circuit: * lslh bench
steps = 1
vddl_0 = 1
low_0 = 4.58376E-09
high_0 = 1.8E+0O
current_vpwr_a1 = -1.01605E-11
current_vddl_a1 = -3.83634E-11
current_vpwr_a0 = -1.15089E-11
current_vddl_a0 = -1.02293E-1Z
x_a1 = 1.8
x_a0 = 4.58376E-09
TEXT
