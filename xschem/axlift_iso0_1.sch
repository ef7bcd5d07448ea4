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
N 320 -530 320 -560 {lab=VPWR}
N 320 -500 350 -500 {lab=VPB}
N 320 -220 320 -190 {lab=VGND}
N 320 -250 350 -250 {lab=VNB}
N 240 -500 280 -500 {lab=SLEEP}
N 240 -250 280 -250 {lab=SLEEP}
N 240 -500 240 -375 {lab=SLEEP}
N 240 -375 240 -250 {lab=SLEEP}
N 160 -375 240 -375 {lab=SLEEP}
N 320 -470 320 -375 {lab=SB}
N 320 -375 320 -280 {lab=SB}
N 320 -375 420 -375 {lab=SB}
N 620 -530 620 -560 {lab=VPWR}
N 620 -500 650 -500 {lab=VPB}
N 820 -530 820 -560 {lab=VPWR}
N 820 -500 850 -500 {lab=VPB}
N 540 -500 580 -500 {lab=SB}
N 740 -500 780 -500 {lab=A}
N 620 -470 620 -430 {lab=N}
N 820 -470 820 -430 {lab=N}
N 620 -430 820 -430 {lab=N}
N 820 -330 850 -330 {lab=VNB}
N 820 -190 820 -160 {lab=VGND}
N 820 -220 850 -220 {lab=VNB}
N 740 -330 780 -330 {lab=A}
N 740 -220 780 -220 {lab=SB}
N 820 -430 820 -400 {lab=N}
N 820 -400 820 -360 {lab=N}
N 820 -300 820 -275 {lab=NS}
N 820 -275 820 -250 {lab=NS}
N 820 -275 850 -275 {lab=NS}
N 820 -400 1040 -400 {lab=N}
N 1120 -530 1120 -560 {lab=VPWR}
N 1120 -500 1150 -500 {lab=VPB}
N 1120 -220 1120 -190 {lab=VGND}
N 1120 -250 1150 -250 {lab=VNB}
N 1040 -500 1080 -500 {lab=N}
N 1040 -250 1080 -250 {lab=N}
N 1040 -500 1040 -400 {lab=N}
N 1040 -400 1040 -250 {lab=N}
N 1120 -470 1120 -375 {lab=X}
N 1120 -375 1120 -280 {lab=X}
N 1120 -375 1200 -375 {lab=X}
C {devices/ipin.sym} 160 -700 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 160 -375 0 0 {name=p2 lab=SLEEP}
C {devices/iopin.sym} 100 -650 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 100 -620 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 100 -590 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 100 -560 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 1200 -375 0 0 {name=p7 lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -500 0 0 {name=MPS
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MNS
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -500 0 0 {name=MPB
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -500 0 0 {name=MPA
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -330 0 0 {name=MNA
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -220 0 0 {name=MNB
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -500 0 0 {name=MPO
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MNO
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -560 0 0 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} 350 -500 0 1 {name=l2 lab=VPB}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l3 lab=VGND}
C {devices/lab_pin.sym} 350 -250 0 1 {name=l4 lab=VNB}
C {devices/lab_wire.sym} 420 -375 0 0 {name=l_sb lab=SB}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 650 -500 0 1 {name=l6 lab=VPB}
C {devices/lab_pin.sym} 820 -560 0 0 {name=l7 lab=VPWR}
C {devices/lab_pin.sym} 850 -500 0 1 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 540 -500 0 0 {name=l9 lab=SB}
C {devices/lab_pin.sym} 740 -500 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 850 -330 0 1 {name=l11 lab=VNB}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l12 lab=VGND}
C {devices/lab_pin.sym} 850 -220 0 1 {name=l13 lab=VNB}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 740 -220 0 0 {name=l15 lab=SB}
C {devices/lab_pin.sym} 850 -275 0 1 {name=l16 lab=NS}
C {devices/lab_wire.sym} 940 -400 0 0 {name=l_n lab=N}
C {devices/lab_pin.sym} 1120 -560 0 0 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} 1150 -500 0 1 {name=l18 lab=VPB}
C {devices/lab_pin.sym} 1120 -190 0 0 {name=l19 lab=VGND}
C {devices/lab_pin.sym} 1150 -250 0 1 {name=l20 lab=VNB}
