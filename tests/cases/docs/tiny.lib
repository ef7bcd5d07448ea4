/* ------------------------------------------------------------------
 * tiny.lib: two small cells for the typical timing table
 * ------------------------------------------------------------------ */

/* Entry (i, j) of every delay table is BASE + i / 100 + j / 1000 with
 * i and j counted from 0, so the middle entry (2, 1) of a 5 by 3 table
 * reads BASE + 0.021, at a slew of 0.04 ns and a load of 0.002 pF.
 * Each index differs on both sides of its middle, so a wrong or
 * swapped index shows in the table. */

library ("axlift__tiny") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_5_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
        index_2 ("0.001, 0.002, 0.004");
    }

    cell ("axlift_case_iso_1") {
        area : 7.5;
        pin ("A") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : output;
            function : "A&!SLEEP";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_5_3") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
                    index_2 ("0.001, 0.002, 0.004");
                    values ("0.1000, 0.1010, 0.1020", \
                            "0.1100, 0.1110, 0.1120", \
                            "0.1200, 0.1210, 0.1220", \
                            "0.1300, 0.1310, 0.1320", \
                            "0.1400, 0.1410, 0.1420");
                }
                cell_fall ("del_5_3") {
                    values ("0.2000, 0.2010, 0.2020", \
                            "0.2100, 0.2110, 0.2120", \
                            "0.2200, 0.2210, 0.2220", \
                            "0.2300, 0.2310, 0.2320", \
                            "0.2400, 0.2410, 0.2420");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                cell_rise ("del_5_3") {
                    values ("0.3000, 0.3010, 0.3020", \
                            "0.3100, 0.3110, 0.3120", \
                            "0.3200, 0.3210, 0.3220", \
                            "0.3300, 0.3310, 0.3320", \
                            "0.3400, 0.3410, 0.3420");
                }
                cell_fall ("del_5_3") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
                    index_2 ("0.001, 0.002, 0.004");
                    values ("0.4000, 0.4010, 0.4020", \
                            "0.4100, 0.4110, 0.4120", \
                            "0.4200, 0.4210, 0.4220", \
                            "0.4300, 0.4310, 0.4320", \
                            "0.4400, 0.4410, 0.4420");
                }
            }
        }
    }

    cell ("axlift_case_dff_1") {
        area : 20.0;
        pin ("D") {
            direction : input;
            capacitance : 0.0011;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("del_5_3") {
                    values ("0.9, 0.9, 0.9", "0.9, 0.9, 0.9", "0.9, 0.9, 0.9", "0.9, 0.9, 0.9", "0.9, 0.9, 0.9");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.0031;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("del_5_3") {
                    values ("0.5000, 0.5010, 0.5020", \
                            "0.5100, 0.5110, 0.5120", \
                            "0.5200, 0.5210, 0.5220", \
                            "0.5300, 0.5310, 0.5320", \
                            "0.5400, 0.5410, 0.5420");
                }
                cell_fall ("del_5_3") {
                    values ("0.6000, 0.6010, 0.6020", \
                            "0.6100, 0.6110, 0.6120", \
                            "0.6200, 0.6210, 0.6220", \
                            "0.6300, 0.6310, 0.6320", \
                            "0.6400, 0.6410, 0.6420");
                }
            }
        }
    }
}
