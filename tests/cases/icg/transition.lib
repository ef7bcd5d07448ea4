/* transition.lib: GCLK transitions of the stand-in rc_gate.spice, R C ln 4 */
library ("transition_case") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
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
                    index_1 ("0.650743, 1.5");
                    index_2 ("0.0005, 0.00130921");
                    values ("0.056145, 0.057267", \
                            "0.056145, 0.057267");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.650743, 1.5");
                    index_2 ("0.0005, 0.00130921");
                    values ("0.028072, 0.028633", \
                            "0.028072, 0.028633");
                }
            }
        }
    }
}
