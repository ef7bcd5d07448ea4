* ------------------------------------------------------------------
* lsiso_stuck.spice: X held at VGND whatever A and SLEEP do
* ------------------------------------------------------------------

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Rin     A     VGND  1Meg
Rout    X     VGND  1k
.ends
