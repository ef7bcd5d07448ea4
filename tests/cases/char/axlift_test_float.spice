* ------------------------------------------------------------------
* axlift_test_float.spice: stand-in with a node floating in sleep
* ------------------------------------------------------------------

* N is fed from VPWR through a header that is off while SLEEP is high,
* and leaks to VGND through 1 GOhm (10 us with its 10 fF). A release
* after a long sleep recharges it, C V2 = 32.4 fJ at 1.8 V.
.subckt axlift_test_float A SLEEP VGND VPWR X
Sheader VPWR  n     VPWR  SLEEP switch
Cn      n     VGND  10f
Rn      n     VGND  1g

* logic
Bx      xi    VGND  V = v(VPWR) / (1 + exp(-40 * (v(A) - 0.9))) / (1 + exp(40 * (v(SLEEP) - 0.9)))
Rx      xi    X     10k

* pins and leakage
Ca      A     VGND  1f
Csleep  SLEEP VGND  1f
Rbias   VPWR  VGND  1g

.model switch sw(vt=0.9 vh=0.05 ron=1k roff=1e15)
.ends axlift_test_float
