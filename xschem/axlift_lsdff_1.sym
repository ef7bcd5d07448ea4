v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* axlift_lsdff_1.sym: level-converting flip-flop symbol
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
L 4 -80 20 -50 20 {}
L 4 -80 -20 -50 -20 {}
L 4 50 -20 80 -20 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 -50 40 50 40 {}
L 4 -50 -40 -50 40 {}
L 4 -50 10 -40 20 {}
L 4 -50 30 -40 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDDL dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VPWR dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
T {@symname} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@name} 55 -55 0 0 0.2 0.2 {}
T {D} -45 -26 0 0 0.15 0.15 {}
T {CLK} -36 14 0 0 0.15 0.15 {}
T {Q} 45 -26 0 1 0.15 0.15 {}
T {VDDL} -18 -36 0 1 0.12 0.12 {}
T {VPWR} 18 -36 0 0 0.12 0.12 {}
T {VGND} 0 36 2 1 0.12 0.12 {hcenter=true}
