magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 100 200 134
<< metal1 >>
rect 0 -48 552 48
rect 0 496 552 592
<< labels >>
rlabel locali 100 200 134 234 0 A
port 1 nsew signal input
rlabel metal1 0 -48 552 48 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 0 496 552 592 0 VPWR
port 3 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 552 544
<< end >>
