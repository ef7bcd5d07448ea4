* ------------------------------------------------------------------
* leak_099.spice: stand-in lsdff_1 that draws 99 nA from VPWR
* ------------------------------------------------------------------

.include flop_cell.spice

.subckt axlift_lsdff_1 CLK D VDDL VGND VPWR Q
Xcell CLK D VDDL VGND VPWR Q flop_cell least=0.5 leak=99n
.ends
