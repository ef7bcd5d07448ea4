* ------------------------------------------------------------------
* fight_cell.spice: behavioural DCVS pair with set DC fight levels
* ------------------------------------------------------------------

* Each pull-up conducts 1 uS while the other side is at VGND, and each
* pull-down nine times that at the VDDL set by rise_v (N1) or fall_v
* (N2). A pulled node whose other side is held at VGND therefore lies
* at a tenth of VPWR exactly at that VDDL.
.subckt axlift_lslh_1 A VDDL VGND VPWR X
Bab   AB    VGND  V = v(VDDL,VGND) - v(A,VGND)
Bup1  VPWR  N1    I = 1u * v(VPWR,N1) * (1 - v(N2,VGND) / v(VPWR,VGND))
Bup2  VPWR  N2    I = 1u * v(VPWR,N2) * (1 - v(N1,VGND) / v(VPWR,VGND))
Bdn1  N1    VGND  I = 9u * v(N1,VGND) * pow(max(v(A,VGND), 0) / {rise_v}, 8)
Bdn2  N2    VGND  I = 9u * v(N2,VGND) * pow(max(v(AB,VGND), 0) / {fall_v}, 8)
Bout  X     VGND  V = v(VPWR,VGND) - v(N1,VGND)
.ends
