* ------------------------------------------------------------------
* rc_gate.spice: stand-in clock gate whose GCLK is an RC edge
* ------------------------------------------------------------------

* GCLK carries 40 fF of its own and is switched to VPWR through 1 kohm
* while CLK is above 1.2 V, and to VGND through 500 ohm while it is
* below 0.6 V. Each edge is then exponential, with a 20 % to 80 % time
* of R C ln 4 whatever the CLK slew.
.subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK
Sup     VPWR  GCLK  CLK   VGND  up
Sdown   GCLK  VGND  VPWR  CLK   down
Cown    GCLK  VGND  40f
Rgate   GATE  VGND  1T
Rsleep  SLEEP VGND  1T
.model up   sw vt=1.2 vh=0 ron=1k  roff=1T
.model down sw vt=1.2 vh=0 ron=500 roff=1T
.ends
