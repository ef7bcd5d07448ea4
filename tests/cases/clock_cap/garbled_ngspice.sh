#!/bin/sh
# ------------------------------------------------------------------
# garbled_ngspice.sh: ngspice stand-in with an unreadable sweep point
# ------------------------------------------------------------------

cat <<'TEXT'
Circuit: * clock_cap: small-signal clock-pin capacitance over the DC bias
No. of Data Rows : 2
point 1 0 2E-15 2E-15
point 2 0 1.5E-15 1.5E-15
No. of Data Rows : 2
point 1 1 2E-15 2E-1S
point 2 1 1.5E-15 1.5E-15
TEXT
