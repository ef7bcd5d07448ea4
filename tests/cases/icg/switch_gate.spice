* ------------------------------------------------------------------
* switch_gate.spice: stand-in clock gate of two switches
* ------------------------------------------------------------------

* GCLK is switched to VPWR while CLK is above 1.2 V and to VGND while
* it is below 0.6 V, so the two switches never conduct together. N is
* switched the same way and carries 5 fF, the gate's own charge.
.subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK
Sup     VPWR  GCLK  CLK   VGND  high
Sdown   GCLK  VGND  VPWR  CLK   high
Sown    VPWR  N     CLK   VGND  high
Sback   N     VGND  VPWR  CLK   high
Cown    N     VGND  5f
Rgate   GATE  VGND  1T
Rsleep  SLEEP VGND  1T
.model high sw vt=1.2 vh=0 ron=10k roff=1T
.ends
