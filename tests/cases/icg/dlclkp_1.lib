/* dlclkp_1.lib: windows of the kit's dlclkp_1 at tt, for the runt bench */
/* Setup and hold of GATE are those of the kit's tt Liberty. The kit
   states no CLK high pulse width for dlclkp_1, so that of its dfxtp_1
   stands in. */
library ("dlclkp_case") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        clock_gating_integrated_cell : "latch_posedge";
        pin ("CLK") {
            direction : "input";
            clock_gate_clock_pin : true;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1994444, 0.8333333, 2.5");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1328031, 0.8333333, 2.5");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock_gate_enable_pin : true;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1008770, 0.2198874, 0.3240541", \
                            "0.0416810, 0.1521465, 0.2477682", \
                            "0.0876608, 0.1956849, 0.2900859");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1265117, 0.2748190, 0.4790833", \
                            "0.0184876, 0.1655742, 0.3698385", \
                            "-0.0441751, 0.1053529, 0.3083965");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0541523, -0.1719421, -0.2651224", \
                            "-0.0132669, -0.1151875, -0.1986022", \
                            "-0.0201842, -0.1172220, -0.1933125");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.1212910, -0.2695983, -0.4714212", \
                            "-0.0144876, -0.1615742, -0.3658385", \
                            "0.0493958, -0.1001322, -0.3031758");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : true;
        }
    }
}
