* ------------------------------------------------------------------
* last_step.spice: stops below 0.32 V, the last step from 1.80 V
* ------------------------------------------------------------------

.include threshold_cell.spice

.subckt axlift_lslh_1 A VDDL VGND VPWR X
Xcell A VDDL VGND VPWR X threshold_cell rise=0.315 fall=0.315
.ends
