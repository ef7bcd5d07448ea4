/* transposed.lib: transition.lib with the load as the first index */
library ("transition_case") {
    time_unit : "1ps";
    capacitive_load_unit (1, "ff");
    lu_table_template ("del_2_2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("axlift_icgiso_1") {
        clock_gating_integrated_cell : "latch_posedge";
        pin ("CLK") {
            direction : "input";
        }
        pin ("GCLK") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                rise_transition ("del_2_2") {
                    index_1 ("0.5, 1.30921");
                    index_2 ("650.743, 1500");
                    values ("56.145, 56.145", \
                            "57.267, 57.267");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.5, 1.30921");
                    index_2 ("650.743, 1500");
                    values ("28.072, 28.072", \
                            "28.633, 28.633");
                }
            }
        }
    }
}
