* ------------------------------------------------------------------
* lsiso_no_clamp.spice: X follows A and ignores SLEEP
* ------------------------------------------------------------------

.subckt axlift_lsiso_1 A SLEEP VDDL VGND VPWR X
Bout    X     VGND  V = v(VPWR,VGND) * 0.5 * (1 + tanh((v(A,VGND) - 0.5) / 0.02))
.ends
