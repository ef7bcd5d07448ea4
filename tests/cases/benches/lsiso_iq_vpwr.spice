* ------------------------------------------------------------------
* lsiso_iq_vpwr.spice: 150 nA from VPWR with A and SLEEP high, 101 nA from VDDL with both low
* ------------------------------------------------------------------

.include lsiso_leak_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_leak_cell pa=1 ps=1 pcurrent=150n va=0 vs=0 vcurrent=101n
.ends
