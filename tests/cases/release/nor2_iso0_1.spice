* ------------------------------------------------------------------
* nor2_iso0_1.spice: first iso0_1, two NOR2 gates that glitch
* ------------------------------------------------------------------

* AN = NOR(A, SLEEP), X = NOR(AN, SLEEP). When SLEEP falls with A at 0,
* the second gate sees SLEEP low before AN rises, so X pulses high.
.subckt axlift_iso0_1 A SLEEP VGND VNB VPB VPWR X
XMPS1  P1  SLEEP  VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  L=0.15 W=1.0
XMPA   AN  A      P1    VPB  sky130_fd_pr__pfet_01v8_hvt  L=0.15 W=1.0
XMNA   AN  A      VGND  VNB  sky130_fd_pr__nfet_01v8      L=0.15 W=0.65
XMNS1  AN  SLEEP  VGND  VNB  sky130_fd_pr__nfet_01v8      L=0.15 W=0.65
XMPS2  P2  SLEEP  VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  L=0.15 W=1.0
XMPAN  X   AN     P2    VPB  sky130_fd_pr__pfet_01v8_hvt  L=0.15 W=1.0
XMNAN  X   AN     VGND  VNB  sky130_fd_pr__nfet_01v8      L=0.15 W=0.65
XMNS2  X   SLEEP  VGND  VNB  sky130_fd_pr__nfet_01v8      L=0.15 W=0.65
.ends
