v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* axlift_lsiso_1.sch: DCVS level shifter with clamp to 0 on SLEEP
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 220 -370 220 -300 {lab=AB}
N 220 -300 220 -230 {lab=AB}
N 220 -300 280 -300 {lab=AB}
N 160 -400 180 -400 {lab=A}
N 160 -400 160 -300 {lab=A}
N 160 -300 160 -200 {lab=A}
N 160 -200 180 -200 {lab=A}
N 100 -300 160 -300 {lab=A}
N 220 -460 220 -430 {lab=VDDL}
N 220 -400 250 -400 {lab=VDDL}
N 220 -170 220 -140 {lab=VGND}
N 220 -200 250 -200 {lab=VGND}
N 460 -580 460 -550 {lab=VPWR}
N 460 -520 490 -520 {lab=VPWR}
N 400 -520 420 -520 {lab=SLEEP}
N 460 -490 460 -460 {lab=P1}
N 460 -460 460 -430 {lab=P1}
N 460 -460 520 -460 {lab=P1}
N 400 -400 420 -400 {lab=N2}
N 460 -400 490 -400 {lab=VPWR}
N 460 -370 460 -300 {lab=N1}
N 460 -300 460 -230 {lab=N1}
N 460 -300 520 -300 {lab=N1}
N 400 -200 420 -200 {lab=A}
N 460 -170 460 -140 {lab=VGND}
N 460 -200 490 -200 {lab=VGND}
N 660 -580 660 -550 {lab=VPWR}
N 660 -520 690 -520 {lab=VPWR}
N 600 -520 620 -520 {lab=SLEEP}
N 660 -490 660 -460 {lab=Q}
N 660 -460 660 -430 {lab=Q}
N 660 -460 720 -460 {lab=Q}
N 600 -400 620 -400 {lab=N1}
N 660 -400 690 -400 {lab=VPWR}
N 660 -370 660 -300 {lab=N2}
N 660 -300 660 -230 {lab=N2}
N 660 -300 720 -300 {lab=N2}
N 600 -200 620 -200 {lab=AB}
N 660 -170 660 -140 {lab=VGND}
N 660 -200 690 -200 {lab=VGND}
N 900 -460 900 -430 {lab=Q}
N 900 -400 930 -400 {lab=VPWR}
N 840 -400 860 -400 {lab=N1}
N 840 -400 840 -300 {lab=N1}
N 840 -300 840 -200 {lab=N1}
N 840 -200 860 -200 {lab=N1}
N 800 -300 840 -300 {lab=N1}
N 900 -370 900 -300 {lab=X}
N 900 -300 900 -230 {lab=X}
N 900 -300 1100 -300 {lab=X}
N 900 -170 900 -140 {lab=VGND}
N 900 -200 930 -200 {lab=VGND}
N 1100 -300 1100 -230 {lab=X}
N 1040 -200 1060 -200 {lab=SLEEP}
N 1100 -170 1100 -140 {lab=VGND}
N 1100 -200 1130 -200 {lab=VGND}
N 1100 -300 1160 -300 {lab=X}
C {devices/ipin.sym} 100 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 100 -680 0 0 {name=p2 lab=SLEEP}
C {devices/iopin.sym} 100 -650 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} 100 -620 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 100 -590 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 1160 -300 0 0 {name=p6 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPI
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNI
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 -520 0 0 {name=MH1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 -400 0 0 {name=MP1
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 -200 0 0 {name=MN1
W=0.65
L=0.15
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 -520 0 0 {name=MH2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 -400 0 0 {name=MP2
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 0 {name=MN2
W=0.65
L=0.15
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 -400 0 0 {name=MPO
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 880 -200 0 0 {name=MNO
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 0 {name=MNS
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l1 lab=AB}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l2 lab=VDDL}
C {devices/lab_pin.sym} 250 -400 0 1 {name=l3 lab=VDDL}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l4 lab=VGND}
C {devices/lab_pin.sym} 250 -200 0 1 {name=l5 lab=VGND}
C {devices/lab_pin.sym} 460 -580 0 0 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 490 -520 0 1 {name=l7 lab=VPWR}
C {devices/lab_pin.sym} 400 -520 0 0 {name=l8 lab=SLEEP}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l9 lab=P1}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l10 lab=N2}
C {devices/lab_pin.sym} 490 -400 0 1 {name=l11 lab=VPWR}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l12 lab=N1}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 460 -140 0 0 {name=l14 lab=VGND}
C {devices/lab_pin.sym} 490 -200 0 1 {name=l15 lab=VGND}
C {devices/lab_pin.sym} 660 -580 0 0 {name=l16 lab=VPWR}
C {devices/lab_pin.sym} 690 -520 0 1 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} 600 -520 0 0 {name=l18 lab=SLEEP}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l19 lab=Q}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l20 lab=N1}
C {devices/lab_pin.sym} 690 -400 0 1 {name=l21 lab=VPWR}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l22 lab=N2}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l23 lab=AB}
C {devices/lab_pin.sym} 660 -140 0 0 {name=l24 lab=VGND}
C {devices/lab_pin.sym} 690 -200 0 1 {name=l25 lab=VGND}
C {devices/lab_pin.sym} 900 -460 0 0 {name=l26 lab=Q}
C {devices/lab_pin.sym} 930 -400 0 1 {name=l27 lab=VPWR}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l28 lab=N1}
C {devices/lab_pin.sym} 900 -140 0 0 {name=l29 lab=VGND}
C {devices/lab_pin.sym} 930 -200 0 1 {name=l30 lab=VGND}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l31 lab=SLEEP}
C {devices/lab_pin.sym} 1100 -140 0 0 {name=l32 lab=VGND}
C {devices/lab_pin.sym} 1130 -200 0 1 {name=l33 lab=VGND}
