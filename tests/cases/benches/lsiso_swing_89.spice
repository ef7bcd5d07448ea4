* ------------------------------------------------------------------
* lsiso_swing_89.spice: X swings to 89 % of VPWR
* ------------------------------------------------------------------

.include lsiso_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_cell top=0.89
.ends
