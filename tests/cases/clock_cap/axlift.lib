/* ------------------------------------------------------------------
 * axlift.lib: clock pins of lsdff_1 and icgiso_1 for the clock_cap tests
 * ------------------------------------------------------------------ */

library ("axlift__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("axlift_lsdff_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
            rise_capacitance : 0.0019;
            fall_capacitance : 0.0021;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0012;
        }
    }
    cell ("axlift_icgiso_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0015;
            rise_capacitance : 0.0015;
            fall_capacitance : 0.0015;
        }
    }
}
