* ------------------------------------------------------------------
* lsiso_rise_first.spice: rising edge stops first, below 0.74 V
* ------------------------------------------------------------------

.include lsiso_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_cell rise=0.735 fall=0.615
.ends
