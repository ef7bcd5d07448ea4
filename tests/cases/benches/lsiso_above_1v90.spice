* ------------------------------------------------------------------
* lsiso_above_1v90.spice: switches only with VDDL above 1.90 V
* ------------------------------------------------------------------

.include lsiso_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_cell rise=1.9 fall=1.9
.ends
