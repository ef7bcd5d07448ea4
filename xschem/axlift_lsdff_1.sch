v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* axlift_lsdff_1.sch: sense-amplifier flip-flop with NAND2 SR slave
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 220 -730 220 -750 {lab=VPWR}
N 220 -670 220 -650 {lab=S}
N 180 -700 160 -700 {lab=CLK}
N 220 -700 250 -700 {lab=VPWR}
N 420 -730 420 -750 {lab=VPWR}
N 420 -670 420 -650 {lab=S}
N 380 -700 360 -700 {lab=R}
N 420 -700 450 -700 {lab=VPWR}
N 620 -730 620 -750 {lab=VPWR}
N 620 -670 620 -650 {lab=R}
N 580 -700 560 -700 {lab=S}
N 620 -700 650 -700 {lab=VPWR}
N 820 -730 820 -750 {lab=VPWR}
N 820 -670 820 -650 {lab=R}
N 780 -700 760 -700 {lab=CLK}
N 820 -700 850 -700 {lab=VPWR}
N 420 -550 420 -570 {lab=S}
N 420 -490 420 -470 {lab=X}
N 380 -520 360 -520 {lab=R}
N 420 -520 450 -520 {lab=VGND}
N 620 -550 620 -570 {lab=R}
N 620 -490 620 -470 {lab=Y}
N 580 -520 560 -520 {lab=S}
N 620 -520 650 -520 {lab=VGND}
N 520 -450 520 -470 {lab=X}
N 520 -390 520 -370 {lab=Y}
N 480 -420 460 -420 {lab=VPWR}
N 520 -420 550 -420 {lab=VGND}
N 420 -350 420 -370 {lab=X}
N 420 -290 420 -270 {lab=T}
N 380 -320 360 -320 {lab=D}
N 420 -320 450 -320 {lab=VGND}
N 620 -350 620 -370 {lab=Y}
N 620 -290 620 -270 {lab=T}
N 580 -320 560 -320 {lab=DB}
N 620 -320 650 -320 {lab=VGND}
N 520 -210 520 -230 {lab=T}
N 520 -150 520 -130 {lab=VGND}
N 480 -180 460 -180 {lab=CLK}
N 520 -180 550 -180 {lab=VGND}
N 220 -410 220 -430 {lab=VDDL}
N 220 -350 220 -330 {lab=DB}
N 180 -380 160 -380 {lab=D}
N 220 -380 250 -380 {lab=VDDL}
N 220 -250 220 -270 {lab=DB}
N 220 -190 220 -170 {lab=VGND}
N 180 -220 160 -220 {lab=D}
N 220 -220 250 -220 {lab=VGND}
N 1020 -730 1020 -750 {lab=VPWR}
N 1020 -670 1020 -650 {lab=Q}
N 980 -700 960 -700 {lab=S}
N 1020 -700 1050 -700 {lab=VPWR}
N 1220 -730 1220 -750 {lab=VPWR}
N 1220 -670 1220 -650 {lab=Q}
N 1180 -700 1160 -700 {lab=QB}
N 1220 -700 1250 -700 {lab=VPWR}
N 1020 -550 1020 -570 {lab=Q}
N 1020 -490 1020 -470 {lab=NA}
N 980 -520 960 -520 {lab=S}
N 1020 -520 1050 -520 {lab=VGND}
N 1020 -410 1020 -430 {lab=NA}
N 1020 -350 1020 -330 {lab=VGND}
N 980 -380 960 -380 {lab=QB}
N 1020 -380 1050 -380 {lab=VGND}
N 1420 -730 1420 -750 {lab=VPWR}
N 1420 -670 1420 -650 {lab=QB}
N 1380 -700 1360 -700 {lab=R}
N 1420 -700 1450 -700 {lab=VPWR}
N 1620 -730 1620 -750 {lab=VPWR}
N 1620 -670 1620 -650 {lab=QB}
N 1580 -700 1560 -700 {lab=Q}
N 1620 -700 1650 -700 {lab=VPWR}
N 1420 -550 1420 -570 {lab=QB}
N 1420 -490 1420 -470 {lab=NB}
N 1380 -520 1360 -520 {lab=R}
N 1420 -520 1450 -520 {lab=VGND}
N 1420 -410 1420 -430 {lab=NB}
N 1420 -350 1420 -330 {lab=VGND}
N 1380 -380 1360 -380 {lab=Q}
N 1420 -380 1450 -380 {lab=VGND}
C {devices/ipin.sym} 60 -900 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 60 -870 0 0 {name=p2 lab=D}
C {devices/iopin.sym} 60 -840 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} 60 -810 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 60 -780 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 60 -750 0 0 {name=p6 lab=Q}
C {devices/lab_pin.sym} 220 -750 0 0 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} 220 -650 0 0 {name=l2 lab=S}
C {devices/lab_pin.sym} 160 -700 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 250 -700 0 1 {name=l4 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -700 0 0 {name=MPC1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -750 0 0 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l6 lab=S}
C {devices/lab_pin.sym} 360 -700 0 0 {name=l7 lab=R}
C {devices/lab_pin.sym} 450 -700 0 1 {name=l8 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -700 0 0 {name=MP1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -750 0 0 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} 620 -650 0 0 {name=l10 lab=R}
C {devices/lab_pin.sym} 560 -700 0 0 {name=l11 lab=S}
C {devices/lab_pin.sym} 650 -700 0 1 {name=l12 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -700 0 0 {name=MP2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -750 0 0 {name=l13 lab=VPWR}
C {devices/lab_pin.sym} 820 -650 0 0 {name=l14 lab=R}
C {devices/lab_pin.sym} 760 -700 0 0 {name=l15 lab=CLK}
C {devices/lab_pin.sym} 850 -700 0 1 {name=l16 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -700 0 0 {name=MPC2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l17 lab=S}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 360 -520 0 0 {name=l19 lab=R}
C {devices/lab_pin.sym} 450 -520 0 1 {name=l20 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 400 -520 0 0 {name=MN1
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l21 lab=R}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l22 lab=Y}
C {devices/lab_pin.sym} 560 -520 0 0 {name=l23 lab=S}
C {devices/lab_pin.sym} 650 -520 0 1 {name=l24 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 600 -520 0 0 {name=MN2
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l25 lab=X}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l26 lab=Y}
C {devices/lab_pin.sym} 460 -420 0 0 {name=l27 lab=VPWR}
C {devices/lab_pin.sym} 550 -420 0 1 {name=l28 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 500 -420 0 0 {name=MSH
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l29 lab=X}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l30 lab=T}
C {devices/lab_pin.sym} 360 -320 0 0 {name=l31 lab=D}
C {devices/lab_pin.sym} 450 -320 0 1 {name=l32 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 400 -320 0 0 {name=MI1
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l33 lab=Y}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l34 lab=T}
C {devices/lab_pin.sym} 560 -320 0 0 {name=l35 lab=DB}
C {devices/lab_pin.sym} 650 -320 0 1 {name=l36 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 600 -320 0 0 {name=MI2
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l37 lab=T}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l38 lab=VGND}
C {devices/lab_pin.sym} 460 -180 0 0 {name=l39 lab=CLK}
C {devices/lab_pin.sym} 550 -180 0 1 {name=l40 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=MT
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l41 lab=VDDL}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l42 lab=DB}
C {devices/lab_pin.sym} 160 -380 0 0 {name=l43 lab=D}
C {devices/lab_pin.sym} 250 -380 0 1 {name=l44 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 200 -380 0 0 {name=MPI
W=1.5
L=0.15
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l45 lab=DB}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l46 lab=VGND}
C {devices/lab_pin.sym} 160 -220 0 0 {name=l47 lab=D}
C {devices/lab_pin.sym} 250 -220 0 1 {name=l48 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MNI
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -750 0 0 {name=l49 lab=VPWR}
C {devices/lab_pin.sym} 1020 -650 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} 960 -700 0 0 {name=l51 lab=S}
C {devices/lab_pin.sym} 1050 -700 0 1 {name=l52 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -700 0 0 {name=MA1
W=0.57
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -750 0 0 {name=l53 lab=VPWR}
C {devices/lab_pin.sym} 1220 -650 0 0 {name=l54 lab=Q}
C {devices/lab_pin.sym} 1160 -700 0 0 {name=l55 lab=QB}
C {devices/lab_pin.sym} 1250 -700 0 1 {name=l56 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -700 0 0 {name=MA2
W=0.57
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l57 lab=Q}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l58 lab=NA}
C {devices/lab_pin.sym} 960 -520 0 0 {name=l59 lab=S}
C {devices/lab_pin.sym} 1050 -520 0 1 {name=l60 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -520 0 0 {name=MA3
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l61 lab=NA}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l62 lab=VGND}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l63 lab=QB}
C {devices/lab_pin.sym} 1050 -380 0 1 {name=l64 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -380 0 0 {name=MA4
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -750 0 0 {name=l65 lab=VPWR}
C {devices/lab_pin.sym} 1420 -650 0 0 {name=l66 lab=QB}
C {devices/lab_pin.sym} 1360 -700 0 0 {name=l67 lab=R}
C {devices/lab_pin.sym} 1450 -700 0 1 {name=l68 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -700 0 0 {name=MB1
W=0.57
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -750 0 0 {name=l69 lab=VPWR}
C {devices/lab_pin.sym} 1620 -650 0 0 {name=l70 lab=QB}
C {devices/lab_pin.sym} 1560 -700 0 0 {name=l71 lab=Q}
C {devices/lab_pin.sym} 1650 -700 0 1 {name=l72 lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -700 0 0 {name=MB2
W=0.57
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l73 lab=QB}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l74 lab=NB}
C {devices/lab_pin.sym} 1360 -520 0 0 {name=l75 lab=R}
C {devices/lab_pin.sym} 1450 -520 0 1 {name=l76 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -520 0 0 {name=MB3
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l77 lab=NB}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l78 lab=VGND}
C {devices/lab_pin.sym} 1360 -380 0 0 {name=l79 lab=Q}
C {devices/lab_pin.sym} 1450 -380 0 1 {name=l80 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -380 0 0 {name=MB4
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
