v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* axlift_icgiso_1.sym: latch clock gate symbol, held off in sleep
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
L 4 -80 0 -40 0 {}
L 4 -80 20 -40 20 {}
L 4 40 0 80 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -40 14 -32 20 {}
L 4 -40 26 -32 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=GATE dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SLEEP dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VNB dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VPB dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=GCLK dir=out}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {CLK} -75 -35 0 0 0.15 0.15 {}
T {GATE} -75 -15 0 0 0.15 0.15 {}
T {SLEEP} -75 5 0 0 0.15 0.15 {}
T {GCLK} 75 -15 0 1 0.15 0.15 {}
T {VPWR} -24 -58 0 1 0.12 0.12 {}
T {VPB} 24 -58 0 0 0.12 0.12 {}
T {VGND} -24 46 0 1 0.12 0.12 {}
T {VNB} 24 46 0 0 0.12 0.12 {}
