* ------------------------------------------------------------------
* leak_101.spice: stand-in clock gates, gated pulses at 10.1 % of VPWR
* ------------------------------------------------------------------

.include icg_cell.spice

.subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK
Xcell CLK GATE SLEEP VGND VPWR GCLK icg_cell leak=0.101
.ends

.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
Xcell CLK GATE VGND VGND VPWR GCLK icg_cell leak=0.101
.ends
