* icgiso_probe: axlift_icgiso_1 schematic with its sweep sizes as parameters
* ------------------------------------------------------------------
* icgiso_probe.cir: latch clock gate for the sizing sweeps
* ------------------------------------------------------------------

* The devices of xschem/axlift_icgiso_1.sch, with the output pfet (wpo),
* the output nfet (wno), the NAND2 nfets (wnn), the three pfets that
* pull M up (wpt), the nfet of the enable inverter (wne) and the pfet
* of the SLEEP inverter (wps) as parameters.  1 fF on each inner node
* stands in for wiring.
.subckt icgiso_probe CLK GATE SLEEP VGND VPWR GCLK wpo=1.0 wno=0.42 wnn=0.42 wpt=0.84 wne=0.42 wps=0.42

* inverters of CLK and SLEEP
XMPK  CLKB CLK   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMNK  CLKB CLK   VGND VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.42
XMPS  SB   SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wps}
XMNS  SB   SLEEP VGND VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.42

* clocked NAND2 into M, on while CLK is low
XMPB  PT   SB    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wpt}
XMPG  PT   GATE  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wpt}
XMPT  M    CLK   PT   VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wpt}
XMNB  NB   SB    VGND VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.42
XMNG  NG   GATE  NB   VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.42
XMNT  M    CLKB  NG   VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.42

* latched enable and its clocked feedback, on while CLK is high
XMPE  E    M     VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMNE  E    M     VGND VGND sky130_fd_pr__nfet_01v8     L=0.15 W={wne}
XMPFC M    CLKB  PF   VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMPF  PF   E     VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMNFC M    CLK   NF   VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.42
XMNF  NF   E     VGND VGND sky130_fd_pr__nfet_01v8     L=0.15 W=0.42

* NAND2 of CLK and E, and the output inverter
XMPN1 N    CLK   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMPN2 N    E     VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMNN2 N    E     NN   VGND sky130_fd_pr__nfet_01v8     L=0.15 W={wnn}
XMNN1 NN   CLK   VGND VGND sky130_fd_pr__nfet_01v8     L=0.15 W={wnn}
XMPO  GCLK N     VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W={wpo}
XMNO  GCLK N     VGND VGND sky130_fd_pr__nfet_01v8     L=0.15 W={wno}

CSB SB   VGND 1f
CCB CLKB VGND 1f
CPT PT   VGND 1f
CNG NG   VGND 1f
CNB NB   VGND 1f
CM  M    VGND 1f
CE  E    VGND 1f
CPF PF   VGND 1f
CNF NF   VGND 1f
CN  N    VGND 1f
CNN NN   VGND 1f
.ends
