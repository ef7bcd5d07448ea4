* ------------------------------------------------------------------
* past_limit.spice: both edges stop below 0.91 V
* ------------------------------------------------------------------

.include threshold_cell.spice

.subckt axlift_lslh_1 A VDDL VGND VPWR X
Xcell A VDDL VGND VPWR X threshold_cell rise=0.905 fall=0.905
.ends
