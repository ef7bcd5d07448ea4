* ------------------------------------------------------------------
* iso_fall_101.spice: stand-in iso0_1, 10.1 % glitch after the release
* ------------------------------------------------------------------

.include clamp_cell.spice

.subckt axlift_iso0_1 A SLEEP VGND VNB VPB VPWR X
Xcell A SLEEP VPWR VGND VPWR X clamp_cell clamp=0 fall=0.101 rise=0
.ends
