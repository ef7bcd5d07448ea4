* ------------------------------------------------------------------
* never_stops.spice: switches at every VDDL above 0 V
* ------------------------------------------------------------------

.include threshold_cell.spice

.subckt axlift_lslh_1 A VDDL VGND VPWR X
Xcell A VDDL VGND VPWR X threshold_cell rise=0 fall=0
.ends
