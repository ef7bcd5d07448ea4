* ------------------------------------------------------------------
* lsiso_sleep_a_high.spice: 20 % and 200 nA with VDDL at 0 V, only while A is high
* ------------------------------------------------------------------

.include lsiso_sleep_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_sleep_cell xzero=0.2 izero=200n ahigh=1
.ends
