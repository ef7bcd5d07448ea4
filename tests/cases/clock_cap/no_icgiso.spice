* ------------------------------------------------------------------
* no_icgiso.spice: lsdff_1 stand-in alone
* ------------------------------------------------------------------

.subckt axlift_lsdff_1 CLK D VDDL VGND VPWR Q
Cclock  CLK  VGND  2f
Rq      Q    VGND  1meg
.ends
