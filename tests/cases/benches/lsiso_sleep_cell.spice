* ------------------------------------------------------------------
* lsiso_sleep_cell.spice: ideal lsiso with set faults in sleep
* ------------------------------------------------------------------

* With SLEEP high, X is xzero times VPWR and VPWR draws izero while
* VDDL lies below 0.1 V, and xfloat and ifloat while it lies between
* 0.3 V and 0.7 V. A VDDL that no source holds settles at 0.5 V
* through Rhold. With ahigh = 1 the faults show only while A is high.
.subckt lsiso_sleep_cell A SLEEP VDDL VGND VPWR X xzero=0 xfloat=0 izero=0 ifloat=0 ahigh=0
Vhold   H     VGND  0.5
Rhold   VDDL  H     1Meg
Bahigh  AH    VGND  V = 0.5 * (1 + tanh((v(A,VGND) - 0.5) / 0.01))
Bshigh  SH    VGND  V = 0.5 * (1 + tanh((v(SLEEP,VGND) - 0.5 * v(VPWR,VGND)) / 0.01))
Bzero   Z     VGND  V = 0.5 * (1 - tanh((v(VDDL,VGND) - 0.1) / 0.01))
Bmiddle M     VGND  V = 0.25 * (1 + tanh((v(VDDL,VGND) - 0.3) / 0.01)) * (1 - tanh((v(VDDL,VGND) - 0.7) / 0.01))
Bgate   G     VGND  V = {ahigh} > 0.5 ? v(AH,VGND) : 1
Bout    X     VGND  V = v(VPWR,VGND) * ((1 - v(SH,VGND)) * v(AH,VGND)
+                       + v(SH,VGND) * v(G,VGND) * ({xzero} * v(Z,VGND) + {xfloat} * v(M,VGND)))
Bleak   VPWR  VGND  I = v(SH,VGND) * v(G,VGND) * ({izero} * v(Z,VGND) + {ifloat} * v(M,VGND))
.ends
