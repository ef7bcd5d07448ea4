magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 100 200 134 217
rect 100 217 134 280
<< metal1 >>
rect 0 -48 552 48
rect 0 496 552 592
<< labels >>
rlabel locali 100 200 134 234 0 A
