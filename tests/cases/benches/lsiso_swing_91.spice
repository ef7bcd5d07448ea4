* ------------------------------------------------------------------
* lsiso_swing_91.spice: X swings to 91 % of VPWR
* ------------------------------------------------------------------

.include lsiso_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_cell top=0.91
.ends
