* ------------------------------------------------------------------
* no_cell.spice: netlist without axlift_iso0_1
* ------------------------------------------------------------------

.subckt axlift_lslh_1 A VDDL VGND VPWR X
Rout    X     VGND  1k
.ends
