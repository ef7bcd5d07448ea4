* ------------------------------------------------------------------
* iq_backfeed.spice: 100 nA from VPWR into VDDL in both states
* ------------------------------------------------------------------

* VDDL sinks what VPWR sources: 0.8 V / 8 Meg = 100 nA
.subckt axlift_lslh_1 A VDDL VGND VPWR X
Bout    X     VGND  V = v(VPWR,VGND) * 0.5 * (1 + tanh((v(A,VGND) - 0.5 * v(VDDL,VGND)) / (0.02 * v(VDDL,VGND))))
Rback   VPWR  VDDL  8Meg
.ends
