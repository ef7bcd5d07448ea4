/* hold.lib: hold tables of a stand-in lsdff_1, 3 x 3, unequal entries */
library ("hold_case") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("constraint_3_3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.02, 0.6, 1.4");
    }
    cell ("axlift_lsdff_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
                }
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.05, 0.5, 1.5");
                    values ("-0.11, -0.12, -0.13", "-0.21, -0.22, -0.23", "-0.31, -0.32, -0.33");
                }
            }
        }
    }
}
