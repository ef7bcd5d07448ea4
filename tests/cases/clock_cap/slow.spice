* ------------------------------------------------------------------
* slow.spice: clock pin behind a resistor, pole at 1 kHz
* ------------------------------------------------------------------

* 2 fF behind 80 Gohm reads 1.0 fF at 1 kHz and 1.98 fF at 100 Hz
.subckt axlift_lsdff_1 CLK D VDDL VGND VPWR Q
Rclock  CLK    inner  8e10
Cclock  inner  VGND   2f
Rq      Q      VGND   1meg
.ends

.subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK
Cclock  CLK   VGND  1.5f
Rgclk   GCLK  VGND  1meg
.ends
