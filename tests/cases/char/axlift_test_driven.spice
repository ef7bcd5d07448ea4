* ------------------------------------------------------------------
* axlift_test_driven.spice: stand-in with a node driven low in sleep
* ------------------------------------------------------------------

* As axlift_test_float, but a footer pulls N to VGND while SLEEP is
* high, so N is at 0 V after any sleep, short or long.
.subckt axlift_test_driven A SLEEP VGND VPWR X
Sheader VPWR  n     VPWR  SLEEP switch
Sfooter n     VGND  SLEEP VGND  switch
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
.ends axlift_test_driven
