* ------------------------------------------------------------------
* lsiso_fall_fast.spice: X rises in about 2 ns and falls in about 1 ns
* ------------------------------------------------------------------

.include lsiso_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_cell up=4n down=2n
.ends
