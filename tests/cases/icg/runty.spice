* ------------------------------------------------------------------
* runty.spice: stand-in clock gates, a clock gate whose held enable scales GCLK
* ------------------------------------------------------------------

.include icg_cell.spice

.subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK
Xcell CLK GATE SLEEP VGND VPWR GCLK icg_cell linear=1
.ends

.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
Xcell CLK GATE VGND VGND VPWR GCLK icg_cell linear=1
.ends
