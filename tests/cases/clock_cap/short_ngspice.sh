#!/bin/sh
# ------------------------------------------------------------------
# short_ngspice.sh: ngspice stand-in that stops after two points
# ------------------------------------------------------------------

cat <<'TEXT'
Circuit: * clock_cap: small-signal clock-pin capacitance over the DC bias
No. of Data Rows : 2
point 1 0 2E-15 2E-15
point 2 0 1.5E-15 1.5E-15
No. of Data Rows : 2
point 1 1 2E-15 2E-15
point 2 1 1.5E-15 1.5E-15
TEXT
