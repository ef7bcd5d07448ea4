* ------------------------------------------------------------------
* dc_won_at_start.spice: both pair nodes tied near VGND
* ------------------------------------------------------------------

.subckt axlift_lslh_1 A VDDL VGND VPWR X
Rup1    VPWR  N1    1Meg
Rdown1  N1    VGND  1k
Rup2    VPWR  N2    1Meg
Rdown2  N2    VGND  1k
Rout    X     VGND  1k
Rin     A     VGND  1Meg
.ends
