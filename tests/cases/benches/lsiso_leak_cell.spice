* ------------------------------------------------------------------
* lsiso_leak_cell.spice: ideal lsiso with one leakage per supply
* ------------------------------------------------------------------

* VPWR draws pcurrent only in the input state (pa, ps) of A and
* SLEEP, and VDDL draws vcurrent only in the state (va, vs).
.subckt lsiso_leak_cell A SLEEP VDDL VGND VPWR X pa=0 ps=0 pcurrent=0 va=0 vs=0 vcurrent=0
Bahigh  AH    VGND  V = 0.5 * (1 + tanh((v(A,VGND) - 0.5 * v(VDDL,VGND)) / 0.01))
Bshigh  SH    VGND  V = 0.5 * (1 + tanh((v(SLEEP,VGND) - 0.5 * v(VPWR,VGND)) / 0.01))
Bout    X     VGND  V = v(VPWR,VGND) * v(AH,VGND) * (1 - v(SH,VGND))
Bvpwr   VPWR  VGND  I = {pcurrent} * ({pa} > 0.5 ? v(AH,VGND) : 1 - v(AH,VGND))
+                                  * ({ps} > 0.5 ? v(SH,VGND) : 1 - v(SH,VGND))
Bvddl   VDDL  VGND  I = {vcurrent} * ({va} > 0.5 ? v(AH,VGND) : 1 - v(AH,VGND))
+                                  * ({vs} > 0.5 ? v(SH,VGND) : 1 - v(SH,VGND))
.ends
