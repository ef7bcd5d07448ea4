* ------------------------------------------------------------------
* lsiso_sleep_float_worse.spice: floating VDDL worse, 12 % and 150 nA against 5 % and 101 nA
* ------------------------------------------------------------------

.include lsiso_sleep_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_sleep_cell xzero=0.05 izero=101n xfloat=0.12 ifloat=150n
.ends
