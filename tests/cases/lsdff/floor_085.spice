* ------------------------------------------------------------------
* floor_085.spice: stand-in lsdff_1 that captures above 0.85 V
* ------------------------------------------------------------------

.include flop_cell.spice

.subckt axlift_lsdff_1 CLK D VDDL VGND VPWR Q
Xcell CLK D VDDL VGND VPWR Q flop_cell least=0.85 leak=0
.ends
