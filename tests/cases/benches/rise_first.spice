* ------------------------------------------------------------------
* rise_first.spice: rising edge stops first, below 0.74 V
* ------------------------------------------------------------------

.include threshold_cell.spice

.subckt axlift_lslh_1 A VDDL VGND VPWR X
Xcell A VDDL VGND VPWR X threshold_cell rise=0.735 fall=0.615
.ends
