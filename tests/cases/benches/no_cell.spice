* ------------------------------------------------------------------
* no_cell.spice: netlist without axlift_lslh_1
* ------------------------------------------------------------------

.subckt axlift_iso0_1 A SLEEP VGND VPWR X
Rout    X     VGND  1k
.ends
