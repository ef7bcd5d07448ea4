* ------------------------------------------------------------------
* past_last_step.spice: stops below 0.31 V, one step past the count
* ------------------------------------------------------------------

.include threshold_cell.spice

.subckt axlift_lslh_1 A VDDL VGND VPWR X
Xcell A VDDL VGND VPWR X threshold_cell rise=0.305 fall=0.305
.ends
