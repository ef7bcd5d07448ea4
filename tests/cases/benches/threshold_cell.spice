* ------------------------------------------------------------------
* threshold_cell.spice: behavioural shifter with VDDL floors per edge
* ------------------------------------------------------------------

* S is the stored level (0 to 1 V). Below rise (V of VDDL) A can no
* longer set it, below fall AB can no longer clear it. A sets S only
* while it lies within 3 % of VDDL and clears it only within 3 % of
* VGND, so a drive that misses either level fails. Each edge slews
* linearly across the full swing in ramp, so X crosses 90 % of VPWR
* 0.9 ramp after the edge.
.subckt threshold_cell A VDDL VGND VPWR X rise=0.5 fall=0.5 ramp=1n
Bset    VGND  S  I = {1p / ramp} * (v(VDDL,VGND) > {rise} ? 1 : 0) * (1 - exp((v(S,VGND) - 1) / 0.01))
+                  * 0.5 * (1 + tanh((v(A,VGND) - 0.97 * v(VDDL,VGND)) / (0.01 * v(VDDL,VGND))))
+                  * 0.5 * (1 + tanh((1.03 * v(VDDL,VGND) - v(A,VGND)) / (0.01 * v(VDDL,VGND))))
Bclear  S  VGND  I = {1p / ramp} * (v(VDDL,VGND) > {fall} ? 1 : 0) * (1 - exp(-v(S,VGND) / 0.01))
+                  * 0.5 * (1 + tanh((0.03 * v(VDDL,VGND) - v(A,VGND)) / (0.01 * v(VDDL,VGND))))
Cstate  S  VGND  1p
Rstate  S  VGND  1T
Bout    X  VGND  V = v(VPWR,VGND) * v(S,VGND)
.ends
