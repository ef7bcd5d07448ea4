* ------------------------------------------------------------------
* iso_stuck.spice: stand-in iso cell whose X stays at 0
* ------------------------------------------------------------------

.subckt axlift_iso0_1 A SLEEP VGND VNB VPB VPWR X
Rout    X     VGND  1k
.ends
