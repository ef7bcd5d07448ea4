/* ------------------------------------------------------------------
 * no_arcs.lib: lsiso_1 pins without timing groups
 * ------------------------------------------------------------------ */

library ("axlift__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");

    cell ("axlift_lsiso_1") {
        area : 32.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
        }
    }
}
