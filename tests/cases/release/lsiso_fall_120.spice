* ------------------------------------------------------------------
* lsiso_fall_120.spice: stand-in lsiso, 12 % of VPWR after the SLEEP fall
* ------------------------------------------------------------------

.include clamp_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X clamp_cell clamp=0 fall=0.12 rise=0
.ends
