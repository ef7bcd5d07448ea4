* ------------------------------------------------------------------
* lsiso_iq_vddl.spice: 101 nA from VPWR with SLEEP high, 150 nA from VDDL with A high
* ------------------------------------------------------------------

.include lsiso_leak_cell.spice

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Xcell A SLEEP VDDL VGND VPWR X lsiso_leak_cell pa=0 ps=1 pcurrent=101n va=1 vs=0 vcurrent=150n
.ends
