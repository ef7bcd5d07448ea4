* ------------------------------------------------------------------
* floor_095.spice: stand-in lsdff_1 that captures only above 0.95 V
* ------------------------------------------------------------------

.include flop_cell.spice

.subckt axlift_lsdff_1 CLK D VDDL VGND VPWR Q
Xcell CLK D VDDL VGND VPWR Q flop_cell least=0.95 leak=0
.ends
