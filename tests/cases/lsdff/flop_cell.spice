* ------------------------------------------------------------------
* flop_cell.spice: behavioural flip-flop with a VDDL floor
* ------------------------------------------------------------------

* M follows D (as a share of VDDL) while CLK is low and VDDL lies above
* least, S follows M while CLK is high, and Q is S times VPWR. Each
* follows with time constant tau. leak draws a steady current from
* VPWR.
.subckt flop_cell CLK D VDDL VGND VPWR Q least=0.5 tau=20p leak=0
Bdh     DH    VGND  V = 0.5 * (1 + tanh((v(D,VGND) - 0.5 * max(v(VDDL,VGND), 0.1)) / 0.01))
Bck     CK    VGND  V = 0.5 * (1 + tanh((v(CLK,VGND) - 0.5 * v(VPWR,VGND)) / 0.01))
Bm      VGND  M     I = {1p / tau} * (v(VDDL,VGND) > {least} ? 1 : 0) * (1 - v(CK,VGND)) * (v(DH,VGND) - v(M,VGND))
Cm      M     VGND  1p
Rm      M     VGND  1T
Bs      VGND  S     I = {1p / tau} * v(CK,VGND) * (v(M,VGND) - v(S,VGND))
Cs      S     VGND  1p
Rs      S     VGND  1T
Bq      Q     VGND  V = v(VPWR,VGND) * v(S,VGND)
Ileak   VPWR  VGND  {leak}
.ends
