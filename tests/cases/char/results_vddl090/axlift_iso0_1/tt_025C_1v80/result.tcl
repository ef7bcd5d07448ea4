# ------------------------------------------------------------------
# result.tcl: stand-in result of axlift_iso0_1 on a 2 by 2 grid
# ------------------------------------------------------------------
cell axlift_iso0_1
corner {name tt_025C_1v80 process tt vdd 1.8 temp 25.0 params {vddl 1.0}}
supplies {VPWR 1.8 VGND 0.0 VPB 1.8 VNB 0.0}
slews {0.01 1.5}
loads {0.0005 0.161143}
thresholds {input 0.5 output 0.5 slew_lower 0.2 slew_upper 0.8}
arcs {{from A to X states {{SLEEP 0}} sense positive_unate tables {cell_rise {{0.0824 2.521} {0.165 2.606}} rise_transition {{0.0587 3.400} {0.0587 3.400}} rise_power {{0.00837 0.00945} {0.0101 0.0112}} rise_state {{0 0} {0 0}} cell_fall {{0.123 1.113} {0.310 1.250}} fall_transition {{0.0281 0.700} {0.0300 0.702}} fall_power {{0.0173 0.0185} {0.0190 0.0196}} fall_state {{0 0} {0 0}}}} {from SLEEP to X states {{A 1}} sense negative_unate tables {cell_rise {{0.0721 3.086} {0.290 3.300}} rise_transition {{0.0588 3.400} {0.0590 3.401}} rise_power {{0.0157 0.0138} {0.0170 0.0150}} rise_state {{0 0} {0 0}} cell_fall {{0.0191 1.104} {0.150 1.200}} fall_transition {{0.0153 0.842} {0.0400 0.850}} fall_power {{-0.00292 -0.00165} {-0.00250 -0.00150}} fall_state {{0 0} {0 0}}}}}
pins {A {rise_capacitance 0.00250 fall_capacitance 0.00250 capacitance 0.00250} SLEEP {rise_capacitance 0.00457 fall_capacitance 0.00457 capacitance 0.00457}}
quiet {A {state {SLEEP 1} glitch 0.0018 rise_power {-0.00185 -0.00143} fall_power {0.00203 0.00144}} SLEEP {state {A 0} glitch 0.333 rise_power {0.00065 0.00236} fall_power {0.0232 0.0224}}}
leakage {{state {A 0 SLEEP 0} value 0.00313} {state {A 0 SLEEP 1} value 0.000266} {state {A 1 SLEEP 0} value 0.00313} {state {A 1 SLEEP 1} value 0.00284}}
