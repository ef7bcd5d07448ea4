* ------------------------------------------------------------------
* linear.spice: clock pins of plain capacitors, 2 fF and 1.5 fF
* ------------------------------------------------------------------

.subckt axlift_lsdff_1 CLK D VDDL VGND VPWR Q
Cclock  CLK  VGND  2f
Rq      Q    VGND  1meg
.ends

.subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK
Cclock  CLK   VGND  1.5f
Rgclk   GCLK  VGND  1meg
.ends
