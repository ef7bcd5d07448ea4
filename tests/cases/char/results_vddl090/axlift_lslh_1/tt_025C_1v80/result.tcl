# ------------------------------------------------------------------
# result.tcl: stand-in result of axlift_lslh_1 made with VDDL at 0.90 V
# ------------------------------------------------------------------
cell axlift_lslh_1
corner {name tt_025C_1v80 process tt vdd 1.8 temp 25.0 params {vddl 0.9}}
supplies {VPWR 1.8 VDDL 0.9 VGND 0.0}
slews {0.01 1.5}
loads {0.0005 0.161143}
thresholds {input 0.5 output 0.5 slew_lower 0.2 slew_upper 0.8}
arcs {{from A to X states {{}} sense positive_unate tables {cell_rise {{0.153 2.997} {1.080 3.938}} rise_transition {{0.0532 4.059} {0.0832 4.062}} rise_power {{0.0310 0.0309} {0.0381 0.0376}} rise_state {{0 0} {0 0}} cell_fall {{1.085 1.823} {1.951 2.689}} fall_transition {{0.0764 0.737} {0.0764 0.737}} fall_power {{0.0422 0.0424} {0.0402 0.0404}} fall_state {{0 0} {0 0}}}}}
pins {A {rise_capacitance 0.00492 fall_capacitance 0.00493 capacitance 0.004925}}
quiet {}
leakage {{state {A 0} value 0.00571} {state {A 1} value 0.0392}}
