* ------------------------------------------------------------------
* floor_074.spice: stand-in lsdff_1 that captures down to 0.74 V
* ------------------------------------------------------------------

.include flop_cell.spice

.subckt axlift_lsdff_1 CLK D VDDL VGND VPWR Q
Xcell CLK D VDDL VGND VPWR Q flop_cell least=0.735 leak=0
.ends
