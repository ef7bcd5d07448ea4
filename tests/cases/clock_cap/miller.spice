* ------------------------------------------------------------------
* miller.spice: clock pin with a peak of 4 fF at 0.80 V over 1 fF
* ------------------------------------------------------------------

* The peak is a Gaussian of 0.1 V width, so over 0 V to 1.8 V the pin
* holds 1 fF + 4 fF * 0.1 V * sqrt(pi) / 1.8 V = 1.3939 fF on average,
* and 2.4715 fF at mid-rail.
.subckt axlift_lsdff_1 CLK D VDDL VGND VPWR Q
Cclock  CLK  VGND  C='1f + 4f * exp(-((v(CLK, VGND) - 0.8) / 0.1) ** 2)'
Rq      Q    VGND  1meg
.ends

.subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK
Cclock  CLK   VGND  1.5f
Rgclk   GCLK  VGND  1meg
.ends
