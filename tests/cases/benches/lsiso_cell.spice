* ------------------------------------------------------------------
* lsiso_cell.spice: behavioural lsiso with VDDL floors and edge ramps
* ------------------------------------------------------------------

* S is the stored level (0 to 1 V). Below rise (V of VDDL) A can no
* longer set it, below fall it can no longer clear it. A sets S only
* within 3 % of VDDL and clears it only within 3 % of VGND. S slews
* across its swing in up or down, so X crosses half of VPWR about
* half a ramp after the edge. X is top times VPWR while SLEEP is low
* and 0 V while it is high. L keeps the windows finite at VDDL = 0 V.
.subckt lsiso_cell A SLEEP VDDL VGND VPWR X rise=0.5 fall=0.5 up=1n down=1n top=1
Bisland L     VGND  V = max(v(VDDL,VGND), 0.01)
Bset    VGND  S  I = {1p / up} * (v(VDDL,VGND) > {rise} ? 1 : 0) * (1 - exp((v(S,VGND) - 1) / 0.01))
+                  * 0.5 * (1 + tanh((v(A,VGND) - 0.97 * v(L,VGND)) / (0.01 * v(L,VGND))))
+                  * 0.5 * (1 + tanh((1.03 * v(L,VGND) - v(A,VGND)) / (0.01 * v(L,VGND))))
Bclear  S  VGND  I = {1p / down} * (v(VDDL,VGND) > {fall} ? 1 : 0) * (1 - exp(-v(S,VGND) / 0.01))
+                  * 0.5 * (1 + tanh((0.03 * v(L,VGND) - v(A,VGND)) / (0.01 * v(L,VGND))))
Cstate  S  VGND  1p
Rstate  S  VGND  1T
Bout    X  VGND  V = {top} * v(VPWR,VGND) * v(S,VGND)
+                  * 0.5 * (1 - tanh((v(SLEEP,VGND) - 0.5 * v(VPWR,VGND)) / (0.01 * v(VPWR,VGND))))
.ends
