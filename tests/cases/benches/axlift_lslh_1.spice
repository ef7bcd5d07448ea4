* ------------------------------------------------------------------
* axlift_lslh_1.spice: transistor stand-in of the DCVS shifter
* ------------------------------------------------------------------

.subckt axlift_lslh_1 A VDDL VGND VPWR X
XMPI AB A VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XMNI AB A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN1 N1 A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=3
XMN2 N2 AB VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=3
XMP1 N1 N2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.8
XMP2 N2 N1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.8
XMNO X N1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMPO X N1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.79 L=0.15
.ends
