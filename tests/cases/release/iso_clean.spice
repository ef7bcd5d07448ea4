* ------------------------------------------------------------------
* iso_clean.spice: stand-in iso0_1 without a glitch
* ------------------------------------------------------------------

.include clamp_cell.spice

.subckt axlift_iso0_1 A SLEEP VGND VNB VPB VPWR X
Xcell A SLEEP VPWR VGND VPWR X clamp_cell clamp=0 fall=0 rise=0
.ends
