* ------------------------------------------------------------------
* negative.spice: clock pin whose capacitance turns negative at 1 V
* ------------------------------------------------------------------

.subckt axlift_lsdff_1 CLK D VDDL VGND VPWR Q
Cclock  CLK  VGND  C='2f - 3f * exp(-((v(CLK, VGND) - 1.0) / 0.05) ** 2)'
Rq      Q    VGND  1meg
.ends

.subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK
Cclock  CLK   VGND  1.5f
Rgclk   GCLK  VGND  1meg
.ends
