* ------------------------------------------------------------------
* top_091.spice: stand-in clock gates, full pulses at 91 % of VPWR
* ------------------------------------------------------------------

.include icg_cell.spice

.subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK
Xcell CLK GATE SLEEP VGND VPWR GCLK icg_cell top=0.91
.ends

.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
Xcell CLK GATE VGND VGND VPWR GCLK icg_cell top=0.91
.ends
