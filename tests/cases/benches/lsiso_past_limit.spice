* ------------------------------------------------------------------
* lsiso_past_limit.spice: both edges stop below 0.91 V
* ------------------------------------------------------------------

.include lsiso_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_cell rise=0.905 fall=0.905
.ends
