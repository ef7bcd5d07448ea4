* ------------------------------------------------------------------
* iso_fall_099.spice: stand-in iso0_1, 9.9 % glitch after the release
* ------------------------------------------------------------------

.include clamp_cell.spice

.subckt axlift_iso0_1 A SLEEP VGND VNB VPB VPWR X
Xcell A SLEEP VPWR VGND VPWR X clamp_cell clamp=0 fall=0.099 rise=0
.ends
