* ------------------------------------------------------------------
* lsiso_iq_past_limit.spice: 101 nA from VPWR with A low and SLEEP high
* ------------------------------------------------------------------

.include lsiso_leak_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_leak_cell pa=0 ps=1 pcurrent=101n
.ends
