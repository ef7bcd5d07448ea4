* ------------------------------------------------------------------
* stall_cell.spice: behavioural pair that stalls a set time per edge
* ------------------------------------------------------------------

* D follows A, as a share of VDDL, with the time constant of the edge
* that moved it. While D lies more than half a swing from A, S is high
* and VPWR feeds the edge's current, which lasts the set stall time.
* X follows D, or with flip=0 Dfrozen, whose time constant is 1 s.
* leak flows from VPWR at all times.
.subckt axlift_lslh_1 A VDDL VGND VPWR X
Bdrive   VGND  D     I = 1p * (v(A,VGND) / v(VDDL,VGND) - v(D,VGND))
+                        * (v(A,VGND) / v(VDDL,VGND) > v(D,VGND) ? {ln(2) / rise_stall} : {ln(2) / fall_stall})
Cdrive   D     VGND  1p
Bfrozen  VGND  DF    I = 1p * (v(A,VGND) / v(VDDL,VGND) - v(DF,VGND))
Cfrozen  DF    VGND  1p
Bgap     G     VGND  V = abs(v(A,VGND) / v(VDDL,VGND) - v(D,VGND)) > 0.5 ? 1 : 0
Bstall   VGND  S     I = 1m * (v(G,VGND) - v(S,VGND))
Cstall   S     VGND  1p
Bsupply  VPWR  VGND  I = {leak} + v(S,VGND) * (v(A,VGND) / v(VDDL,VGND) > v(D,VGND) ? {rise_current} : {fall_current})
Bout     X     VGND  V = v(VPWR,VGND) * ({flip} * v(D,VGND) + (1 - {flip}) * v(DF,VGND) > 0.5 ? 1 : 0)
.ends
