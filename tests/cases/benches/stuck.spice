* ------------------------------------------------------------------
* stuck.spice: X held at VGND whatever A does
* ------------------------------------------------------------------

.subckt axlift_lslh_1 A VDDL VGND VPWR X
Rin     A     VGND  1Meg
Rout    X     VGND  1k
.ends
