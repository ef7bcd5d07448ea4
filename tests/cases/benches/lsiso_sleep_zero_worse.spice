* ------------------------------------------------------------------
* lsiso_sleep_zero_worse.spice: VDDL at 0 V worse, 12 % and 150 nA against 5 % and 101 nA
* ------------------------------------------------------------------

.include lsiso_sleep_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_sleep_cell xzero=0.12 izero=150n xfloat=0.05 ifloat=101n
.ends
