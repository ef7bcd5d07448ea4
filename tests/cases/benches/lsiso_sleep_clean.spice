* ------------------------------------------------------------------
* lsiso_sleep_clean.spice: X clamped and no VPWR current in sleep
* ------------------------------------------------------------------

.include lsiso_sleep_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_sleep_cell
.ends
