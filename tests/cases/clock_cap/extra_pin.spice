* ------------------------------------------------------------------
* extra_pin.spice: lsdff_1 stand-in with a pin the bench does not know
* ------------------------------------------------------------------

.subckt axlift_lsdff_1 CLK D RESET_B VDDL VGND VPWR Q
Cclock  CLK  VGND  2f
Rq      Q    VGND  1meg
.ends

.subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK
Cclock  CLK   VGND  1.5f
Rgclk   GCLK  VGND  1meg
.ends
