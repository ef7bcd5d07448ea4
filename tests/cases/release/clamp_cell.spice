* ------------------------------------------------------------------
* clamp_cell.spice: ideal clamping cell with set release glitches
* ------------------------------------------------------------------

* X is A while SLEEP is 0 and clamp times VPWR while it is 1. SD lags
* the switched SLEEP by 50 ps, so after each SLEEP edge DN (fall) or UP
* (rise) is 1 for about 35 ps, and X moves by fall or rise times VPWR
* meanwhile. A is high above half of REF, its own rail, floored at
* 0.1 V for a rail that is switched off.
.subckt clamp_cell A SLEEP REF VGND VPWR X clamp=0 fall=0 rise=0
Bah     AH    VGND  V = 0.5 * (1 + tanh((v(A,VGND) - max(0.5 * v(REF,VGND), 0.1)) / 0.01))
Bsh     SH    VGND  V = 0.5 * (1 + tanh((v(SLEEP,VGND) - 0.5 * v(VPWR,VGND)) / 0.01))
Rlag    SH    SD    50k
Clag    SD    VGND  1f
Bup     UP    VGND  V = 0.5 * (1 + tanh((v(SH,VGND) - v(SD,VGND) - 0.5) / 0.02))
Bdn     DN    VGND  V = 0.5 * (1 + tanh((v(SD,VGND) - v(SH,VGND) - 0.5) / 0.02))
Bout    X     VGND  V = v(VPWR,VGND) * ((1 - v(SH,VGND)) * v(AH,VGND) + v(SH,VGND) * {clamp}
+                       + {rise} * v(UP,VGND) + {fall} * v(DN,VGND))
.ends
