* ------------------------------------------------------------------
* iso_no_clamp.spice: stand-in iso cell that ignores SLEEP
* ------------------------------------------------------------------

.subckt axlift_iso0_1 A SLEEP VGND VNB VPB VPWR X
Bout    X     VGND  V = v(A,VGND)
.ends
