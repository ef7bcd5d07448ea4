* ------------------------------------------------------------------
* iq_leak.spice: one known leakage per supply, each in one state
* ------------------------------------------------------------------

* Ideal buffer. Each resistor sees its full supply only in one state:
* 1.8 V / 12 Meg = 150 nA, and 1.0 V / 9.90099 Meg = 101 nA.
.subckt axlift_lslh_1 A VDDL VGND VPWR X
Bout    X     VGND  V = v(VPWR,VGND) * 0.5 * (1 + tanh((v(A,VGND) - 0.5 * v(VDDL,VGND)) / (0.02 * v(VDDL,VGND))))
Bhigh   N     VGND  V = v(X,VGND)
Rvpwr   VPWR  N     12Meg
Blow    M     VGND  V = v(VDDL,VGND) - v(A,VGND)
Rvddl   VDDL  M     9.90099Meg
.ends
