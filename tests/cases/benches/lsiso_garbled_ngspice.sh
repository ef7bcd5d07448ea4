#!/bin/sh
# ------------------------------------------------------------------
# lsiso_garbled_ngspice.sh: ngspice stand-in with unreadable figures
# ------------------------------------------------------------------

cat <<'TEXT'
Circuit: * lsiso bench
current_vpwr_a1_s0_by_a = -1.01605E-1I
zero_before = 1.8
zero_top = 8.8227E-O4
low = 4.58376E-09
high = 1.8E+0O
TEXT
