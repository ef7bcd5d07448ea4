v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* axlift_icgiso_1.sch: latch clock gate, held off while SLEEP is high
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -800 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 100 -770 0 0 {name=p2 lab=GATE}
C {devices/ipin.sym} 100 -740 0 0 {name=p3 lab=SLEEP}
C {devices/iopin.sym} 100 -700 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 100 -670 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} 100 -640 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} 100 -610 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} 100 -580 0 0 {name=p8 lab=GCLK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -450 0 0 {name=MPK
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l2 lab=CLKB}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l3 lab=VPWR}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=MNK
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} 480 -230 0 1 {name=l6 lab=CLKB}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l8 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -450 0 0 {name=MPS
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l9 lab=SLEEP}
C {devices/lab_pin.sym} 640 -420 0 1 {name=l10 lab=SB}
C {devices/lab_pin.sym} 640 -480 0 1 {name=l11 lab=VPWR}
C {devices/lab_pin.sym} 640 -450 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 780 -200 0 0 {name=MNS
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l13 lab=SLEEP}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l14 lab=SB}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l15 lab=VGND}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -450 0 0 {name=MPB
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l17 lab=SB}
C {devices/lab_pin.sym} 960 -420 0 1 {name=l18 lab=PT}
C {devices/lab_pin.sym} 960 -480 0 1 {name=l19 lab=VPWR}
C {devices/lab_pin.sym} 960 -450 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -450 0 0 {name=MPG
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -450 0 0 {name=l21 lab=GATE}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l22 lab=PT}
C {devices/lab_pin.sym} 1120 -480 0 1 {name=l23 lab=VPWR}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l24 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1260 -450 0 0 {name=MPT
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -450 0 0 {name=l25 lab=CLK}
C {devices/lab_pin.sym} 1280 -420 0 1 {name=l26 lab=M}
C {devices/lab_pin.sym} 1280 -480 0 1 {name=l27 lab=PT}
C {devices/lab_pin.sym} 1280 -450 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -200 0 0 {name=MNB
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -200 0 0 {name=l29 lab=SB}
C {devices/lab_pin.sym} 1440 -230 0 1 {name=l30 lab=NB}
C {devices/lab_pin.sym} 1440 -170 0 1 {name=l31 lab=VGND}
C {devices/lab_pin.sym} 1440 -200 0 1 {name=l32 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -200 0 0 {name=MNG
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -200 0 0 {name=l33 lab=GATE}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l34 lab=NG}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l35 lab=NB}
C {devices/lab_pin.sym} 1600 -200 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -200 0 0 {name=MNT
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l37 lab=CLKB}
C {devices/lab_pin.sym} 1760 -230 0 1 {name=l38 lab=M}
C {devices/lab_pin.sym} 1760 -170 0 1 {name=l39 lab=NG}
C {devices/lab_pin.sym} 1760 -200 0 1 {name=l40 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -450 0 0 {name=MPE
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -450 0 0 {name=l41 lab=M}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l42 lab=E}
C {devices/lab_pin.sym} 1920 -480 0 1 {name=l43 lab=VPWR}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l44 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -200 0 0 {name=MNE
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -200 0 0 {name=l45 lab=M}
C {devices/lab_pin.sym} 2080 -230 0 1 {name=l46 lab=E}
C {devices/lab_pin.sym} 2080 -170 0 1 {name=l47 lab=VGND}
C {devices/lab_pin.sym} 2080 -200 0 1 {name=l48 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2220 -450 0 0 {name=MPFC
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 -450 0 0 {name=l49 lab=CLKB}
C {devices/lab_pin.sym} 2240 -420 0 1 {name=l50 lab=M}
C {devices/lab_pin.sym} 2240 -480 0 1 {name=l51 lab=PF}
C {devices/lab_pin.sym} 2240 -450 0 1 {name=l52 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2380 -450 0 0 {name=MPF
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 -450 0 0 {name=l53 lab=E}
C {devices/lab_pin.sym} 2400 -420 0 1 {name=l54 lab=PF}
C {devices/lab_pin.sym} 2400 -480 0 1 {name=l55 lab=VPWR}
C {devices/lab_pin.sym} 2400 -450 0 1 {name=l56 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -200 0 0 {name=MNFC
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -200 0 0 {name=l57 lab=CLK}
C {devices/lab_pin.sym} 2560 -230 0 1 {name=l58 lab=M}
C {devices/lab_pin.sym} 2560 -170 0 1 {name=l59 lab=NF}
C {devices/lab_pin.sym} 2560 -200 0 1 {name=l60 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=MNF
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l61 lab=E}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l62 lab=NF}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l63 lab=VGND}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l64 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2860 -450 0 0 {name=MPN1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 -450 0 0 {name=l65 lab=CLK}
C {devices/lab_pin.sym} 2880 -420 0 1 {name=l66 lab=N}
C {devices/lab_pin.sym} 2880 -480 0 1 {name=l67 lab=VPWR}
C {devices/lab_pin.sym} 2880 -450 0 1 {name=l68 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3020 -450 0 0 {name=MPN2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -450 0 0 {name=l69 lab=E}
C {devices/lab_pin.sym} 3040 -420 0 1 {name=l70 lab=N}
C {devices/lab_pin.sym} 3040 -480 0 1 {name=l71 lab=VPWR}
C {devices/lab_pin.sym} 3040 -450 0 1 {name=l72 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -200 0 0 {name=MNN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 -200 0 0 {name=l73 lab=E}
C {devices/lab_pin.sym} 3200 -230 0 1 {name=l74 lab=N}
C {devices/lab_pin.sym} 3200 -170 0 1 {name=l75 lab=NN}
C {devices/lab_pin.sym} 3200 -200 0 1 {name=l76 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3340 -200 0 0 {name=MNN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -200 0 0 {name=l77 lab=CLK}
C {devices/lab_pin.sym} 3360 -230 0 1 {name=l78 lab=NN}
C {devices/lab_pin.sym} 3360 -170 0 1 {name=l79 lab=VGND}
C {devices/lab_pin.sym} 3360 -200 0 1 {name=l80 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3500 -450 0 0 {name=MPO
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -450 0 0 {name=l81 lab=N}
C {devices/lab_pin.sym} 3520 -420 0 1 {name=l82 lab=GCLK}
C {devices/lab_pin.sym} 3520 -480 0 1 {name=l83 lab=VPWR}
C {devices/lab_pin.sym} 3520 -450 0 1 {name=l84 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3660 -200 0 0 {name=MNO
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3640 -200 0 0 {name=l85 lab=N}
C {devices/lab_pin.sym} 3680 -230 0 1 {name=l86 lab=GCLK}
C {devices/lab_pin.sym} 3680 -170 0 1 {name=l87 lab=VGND}
C {devices/lab_pin.sym} 3680 -200 0 1 {name=l88 lab=VNB}
