#!/bin/sh
# ------------------------------------------------------------------
# ngspice_failed_measure.sh: ngspice stand-in whose measure found no crossing
# ------------------------------------------------------------------

cat <<'TEXT'
Circuit: * axlift_test_andor at tt_025C_1v80
Error: measure  mid1  when(WHEN) : out of interval
 meas tran mid1 when v(x)=0.9 rise=1 td=1e-09 failed!
@ r1 delay1 
TEXT
