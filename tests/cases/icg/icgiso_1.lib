/* icgiso_1.lib: windows of a stand-in icgiso_1, one slew of each pin */
library ("icgiso_case") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("width_1") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01");
    }
    lu_table_template ("vio_1_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01");
        index_2 ("0.01");
    }
    cell ("axlift_icgiso_1") {
        clock_gating_integrated_cell : "latch_posedge";
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_1") {
                    values ("0.2");
                }
                fall_constraint ("width_1") {
                    values ("0.3");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_1_1") {
                    values ("0.03");
                }
                fall_constraint ("vio_1_1") {
                    values ("0.04");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_1_1") {
                    values ("0.02");
                }
                fall_constraint ("vio_1_1") {
                    values ("0.01");
                }
            }
        }
        pin ("SLEEP") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_1_1") {
                    values ("0.04");
                }
                fall_constraint ("vio_1_1") {
                    values ("0.03");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_1_1") {
                    values ("0.01");
                }
                fall_constraint ("vio_1_1") {
                    values ("0.02");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
        }
    }
}
