* ------------------------------------------------------------------
* slew_39ns.spice: X reaches 90 % in 39 ns, stops below 0.70 V
* ------------------------------------------------------------------

.include threshold_cell.spice

.subckt axlift_lslh_1 A VDDL VGND VPWR X
Xcell A VDDL VGND VPWR X threshold_cell rise=0.695 fall=0.695 ramp={39n / 0.9}
.ends
