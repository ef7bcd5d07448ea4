* lsdff_probe: axlift_lsdff_1 schematic with its sweep sizes as parameters
* ------------------------------------------------------------------
* lsdff_probe.cir: sense-amplifier flip-flop for the sizing sweeps
* ------------------------------------------------------------------

* The devices of xschem/axlift_lsdff_1.sch, with the input pair (win),
* the tail (wt) and the island pfet finger (wpi) as parameters.  1 fF
* on each inner node stands in for wiring.
.subckt lsdff_probe CLK D VDDL VGND VPWR Q win=1.5 wt=0.65 wpi=1.5

* island inverter
XMPI  DB D    VDDL VDDL sky130_fd_pr__pfet_01v8     L=0.15 W={wpi} m=2
XMNI  DB D    VGND VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.65

* master, precharged while CLK is low
XMPC1 S  CLK  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMPC2 R  CLK  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMP1  S  R    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMP2  R  S    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMN1  S  R    X    VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.65
XMN2  R  S    Y    VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.65
XMSH  X  VPWR Y    VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.42
XMI1  X  D    T    VGND sky130_fd_pr__nfet_01v8     L=0.15 W={win}
XMI2  Y  DB   T    VGND sky130_fd_pr__nfet_01v8     L=0.15 W={win}
XMT   T  CLK  VGND VGND sky130_fd_pr__nfet_01v8     L=0.15 W={wt}

* NAND2 SR slave: S low sets Q, R low resets it
XMA1  Q  S    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.57
XMA2  Q  QB   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.57
XMA3  Q  S    NA   VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.65
XMA4  NA QB   VGND VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.65
XMB1  QB R    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.57
XMB2  QB Q    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.57
XMB3  QB R    NB   VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.65
XMB4  NB Q    VGND VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.65

CS  S  VGND 1f
CR  R  VGND 1f
CX  X  VGND 1f
CY  Y  VGND 1f
CT  T  VGND 1f
CDB DB VGND 1f
CQB QB VGND 1f
.ends
