* ------------------------------------------------------------------
* lsiso_iq_below_limit.spice: 99 nA from VDDL with A low and SLEEP high
* ------------------------------------------------------------------

.include lsiso_leak_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_leak_cell va=0 vs=1 vcurrent=99n
.ends
