* ------------------------------------------------------------------
* iso1_fall_under.spice: stand-in clamp-to-1 cell, 12 % below 0 after release
* ------------------------------------------------------------------

.include clamp_cell.spice

.subckt axlift_test_iso1 A SLEEP VGND VNB VPB VPWR X
Xcell A SLEEP VPWR VGND VPWR X clamp_cell clamp=1 fall=-0.12 rise=0
.ends
