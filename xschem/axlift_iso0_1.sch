v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* axlift_iso0_1.sch: isolation cell, clamps X to 0 in sleep
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 320 -560 320 -530 {lab=VPWR}
N 320 -500 350 -500 {lab=VPB}
N 260 -500 280 -500 {lab=SLEEP}
N 320 -470 320 -450 {lab=P1}
N 320 -450 320 -430 {lab=P1}
N 320 -450 350 -450 {lab=P1}
N 320 -400 350 -400 {lab=VPB}
N 320 -370 320 -320 {lab=AN}
N 320 -320 320 -280 {lab=AN}
N 320 -320 540 -320 {lab=AN}
N 540 -320 540 -280 {lab=AN}
N 540 -320 640 -320 {lab=AN}
N 240 -400 280 -400 {lab=A}
N 240 -400 240 -320 {lab=A}
N 240 -320 240 -250 {lab=A}
N 240 -250 280 -250 {lab=A}
N 160 -320 240 -320 {lab=A}
N 320 -220 320 -190 {lab=VGND}
N 320 -250 350 -250 {lab=VNB}
N 470 -250 500 -250 {lab=SLEEP}
N 540 -220 540 -190 {lab=VGND}
N 540 -250 570 -250 {lab=VNB}
N 820 -560 820 -530 {lab=VPWR}
N 820 -500 850 -500 {lab=VPB}
N 760 -500 780 -500 {lab=SLEEP}
N 820 -470 820 -450 {lab=P2}
N 820 -450 820 -430 {lab=P2}
N 820 -450 850 -450 {lab=P2}
N 820 -400 850 -400 {lab=VPB}
N 820 -370 820 -320 {lab=X}
N 820 -320 820 -280 {lab=X}
N 820 -320 1040 -320 {lab=X}
N 1040 -320 1040 -280 {lab=X}
N 1040 -320 1100 -320 {lab=X}
N 740 -400 780 -400 {lab=AN}
N 740 -400 740 -320 {lab=AN}
N 740 -320 740 -250 {lab=AN}
N 740 -250 780 -250 {lab=AN}
N 640 -320 740 -320 {lab=AN}
N 820 -220 820 -190 {lab=VGND}
N 820 -250 850 -250 {lab=VNB}
N 970 -250 1000 -250 {lab=SLEEP}
N 1040 -220 1040 -190 {lab=VGND}
N 1040 -250 1070 -250 {lab=VNB}
C {devices/ipin.sym} 160 -320 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 160 -680 0 0 {name=p2 lab=SLEEP}
C {devices/iopin.sym} 100 -650 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 100 -620 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 100 -590 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 100 -560 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 1100 -320 0 0 {name=p7 lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -500 0 0 {name=MPS1
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -400 0 0 {name=MPA
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MNA
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 -250 0 0 {name=MNS1
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -500 0 0 {name=MPS2
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -400 0 0 {name=MPAN
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MNAN
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -250 0 0 {name=MNS2
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -560 0 0 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} 350 -500 0 1 {name=l2 lab=VPB}
C {devices/lab_pin.sym} 260 -500 0 0 {name=l3 lab=SLEEP}
C {devices/lab_pin.sym} 350 -450 0 1 {name=l4 lab=P1}
C {devices/lab_pin.sym} 350 -400 0 1 {name=l5 lab=VPB}
C {devices/lab_wire.sym} 640 -320 0 0 {name=l6 lab=AN}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 350 -250 0 1 {name=l8 lab=VNB}
C {devices/lab_pin.sym} 470 -250 0 0 {name=l9 lab=SLEEP}
C {devices/lab_pin.sym} 540 -190 0 0 {name=l10 lab=VGND}
C {devices/lab_pin.sym} 570 -250 0 1 {name=l11 lab=VNB}
C {devices/lab_pin.sym} 820 -560 0 0 {name=l12 lab=VPWR}
C {devices/lab_pin.sym} 850 -500 0 1 {name=l13 lab=VPB}
C {devices/lab_pin.sym} 760 -500 0 0 {name=l14 lab=SLEEP}
C {devices/lab_pin.sym} 850 -450 0 1 {name=l15 lab=P2}
C {devices/lab_pin.sym} 850 -400 0 1 {name=l16 lab=VPB}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l17 lab=VGND}
C {devices/lab_pin.sym} 850 -250 0 1 {name=l18 lab=VNB}
C {devices/lab_pin.sym} 970 -250 0 0 {name=l19 lab=SLEEP}
C {devices/lab_pin.sym} 1040 -190 0 0 {name=l20 lab=VGND}
C {devices/lab_pin.sym} 1070 -250 0 1 {name=l21 lab=VNB}
