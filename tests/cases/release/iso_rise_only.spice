* ------------------------------------------------------------------
* iso_rise_only.spice: stand-in iso0_1, 30 % glitch after SLEEP rises only
* ------------------------------------------------------------------

.include clamp_cell.spice

.subckt axlift_iso0_1 A SLEEP VGND VNB VPB VPWR X
Xcell A SLEEP VPWR VGND VPWR X clamp_cell clamp=0 fall=0 rise=0.3
.ends
