* ------------------------------------------------------------------
* lsiso_sleep_past_limit.spice: 10.1 % and 101 nA with VDDL at 0 V
* ------------------------------------------------------------------

.include lsiso_sleep_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_sleep_cell xzero=0.101 izero=101n
.ends
