v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* axlift_iso0_1.sym: isolation cell symbol, clamp to 0
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 -40 -20 {}
L 4 -80 20 -50 20 {}
L 4 40 0 80 0 {}
L 4 -20 -60 -20 -30 {}
L 4 20 -60 20 -25 {}
L 4 -20 30 -20 60 {}
L 4 20 25 20 60 {}
L 4 -40 -30 0 -30 {}
L 4 -40 30 0 30 {}
L 4 -40 -30 -40 30 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SLEEP dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VNB dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VPB dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out}
A 4 0 0 30 270 180 {}
A 4 -45 20 5 0 360 {}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {A} -75 -35 0 0 0.15 0.15 {}
T {SLEEP} -75 5 0 0 0.15 0.15 {}
T {X} 75 -15 0 1 0.15 0.15 {}
T {VPWR} -24 -58 0 1 0.12 0.12 {}
T {VPB} 24 -58 0 0 0.12 0.12 {}
T {VGND} -24 46 0 1 0.12 0.12 {}
T {VNB} 24 46 0 0 0.12 0.12 {}
