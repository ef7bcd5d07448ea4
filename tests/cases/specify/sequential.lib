/* ------------------------------------------------------------------
 * sequential.lib: edge, constraint, pulse-width and conditional arcs
 * ------------------------------------------------------------------ */

/* Entry (i, j) of every table is BASE + i / 100 + j / 1000 with i and
 * j counted from 0. The middle entry of a 7 by 7 table reads
 * BASE + 0.033 and that of a 3 by 3 table BASE + 0.011. */

library ("axlift__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
        index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1620");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100, 0.5000, 1.5000");
        index_2("0.0100, 0.5000, 1.5000");
    }

    cell ("axlift_case_dff_1") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("scalar") {
                    values("0.4000");
                }
                fall_constraint ("scalar") {
                    values("0.3000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    values("-0.0500, -0.0490, -0.0480", \
                           "-0.0400, -0.0390, -0.0380", \
                           "-0.0300, -0.0290, -0.0280");
                }
                fall_constraint ("vio_3_3_1") {
                    values("-0.0600, -0.0590, -0.0580", \
                           "-0.0500, -0.0490, -0.0480", \
                           "-0.0400, -0.0390, -0.0380");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    values("0.1000, 0.1010, 0.1020", \
                           "0.1100, 0.1110, 0.1120", \
                           "0.1200, 0.1210, 0.1220");
                }
                fall_constraint ("vio_3_3_1") {
                    values("0.2000, 0.2010, 0.2020", \
                           "0.2100, 0.2110, 0.2120", \
                           "0.2200, 0.2210, 0.2220");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    values("0.3000, 0.3010, 0.3020, 0.3030, 0.3040, 0.3050, 0.3060", \
                           "0.3100, 0.3110, 0.3120, 0.3130, 0.3140, 0.3150, 0.3160", \
                           "0.3200, 0.3210, 0.3220, 0.3230, 0.3240, 0.3250, 0.3260", \
                           "0.3300, 0.3310, 0.3320, 0.3330, 0.3340, 0.3350, 0.3360", \
                           "0.3400, 0.3410, 0.3420, 0.3430, 0.3440, 0.3450, 0.3460", \
                           "0.3500, 0.3510, 0.3520, 0.3530, 0.3540, 0.3550, 0.3560", \
                           "0.3600, 0.3610, 0.3620, 0.3630, 0.3640, 0.3650, 0.3660");
                }
                cell_fall ("del_1_7_7") {
                    values("0.4000, 0.4010, 0.4020, 0.4030, 0.4040, 0.4050, 0.4060", \
                           "0.4100, 0.4110, 0.4120, 0.4130, 0.4140, 0.4150, 0.4160", \
                           "0.4200, 0.4210, 0.4220, 0.4230, 0.4240, 0.4250, 0.4260", \
                           "0.4300, 0.4310, 0.4320, 0.4330, 0.4340, 0.4350, 0.4360", \
                           "0.4400, 0.4410, 0.4420, 0.4430, 0.4440, 0.4450, 0.4460", \
                           "0.4500, 0.4510, 0.4520, 0.4530, 0.4540, 0.4550, 0.4560", \
                           "0.4600, 0.4610, 0.4620, 0.4630, 0.4640, 0.4650, 0.4660");
                }
            }
        }
    }

    cell ("axlift_case_xor_1") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "(A^B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                cell_rise ("del_1_7_7") {
                    values("0.5000, 0.5010, 0.5020, 0.5030, 0.5040, 0.5050, 0.5060", \
                           "0.5100, 0.5110, 0.5120, 0.5130, 0.5140, 0.5150, 0.5160", \
                           "0.5200, 0.5210, 0.5220, 0.5230, 0.5240, 0.5250, 0.5260", \
                           "0.5300, 0.5310, 0.5320, 0.5330, 0.5340, 0.5350, 0.5360", \
                           "0.5400, 0.5410, 0.5420, 0.5430, 0.5440, 0.5450, 0.5460", \
                           "0.5500, 0.5510, 0.5520, 0.5530, 0.5540, 0.5550, 0.5560", \
                           "0.5600, 0.5610, 0.5620, 0.5630, 0.5640, 0.5650, 0.5660");
                }
                cell_fall ("del_1_7_7") {
                    values("0.6000, 0.6010, 0.6020, 0.6030, 0.6040, 0.6050, 0.6060", \
                           "0.6100, 0.6110, 0.6120, 0.6130, 0.6140, 0.6150, 0.6160", \
                           "0.6200, 0.6210, 0.6220, 0.6230, 0.6240, 0.6250, 0.6260", \
                           "0.6300, 0.6310, 0.6320, 0.6330, 0.6340, 0.6350, 0.6360", \
                           "0.6400, 0.6410, 0.6420, 0.6430, 0.6440, 0.6450, 0.6460", \
                           "0.6500, 0.6510, 0.6520, 0.6530, 0.6540, 0.6550, 0.6560", \
                           "0.6600, 0.6610, 0.6620, 0.6630, 0.6640, 0.6650, 0.6660");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                cell_rise ("del_1_7_7") {
                    values("0.7000, 0.7010, 0.7020, 0.7030, 0.7040, 0.7050, 0.7060", \
                           "0.7100, 0.7110, 0.7120, 0.7130, 0.7140, 0.7150, 0.7160", \
                           "0.7200, 0.7210, 0.7220, 0.7230, 0.7240, 0.7250, 0.7260", \
                           "0.7300, 0.7310, 0.7320, 0.7330, 0.7340, 0.7350, 0.7360", \
                           "0.7400, 0.7410, 0.7420, 0.7430, 0.7440, 0.7450, 0.7460", \
                           "0.7500, 0.7510, 0.7520, 0.7530, 0.7540, 0.7550, 0.7560", \
                           "0.7600, 0.7610, 0.7620, 0.7630, 0.7640, 0.7650, 0.7660");
                }
                cell_fall ("del_1_7_7") {
                    values("0.8000, 0.8010, 0.8020, 0.8030, 0.8040, 0.8050, 0.8060", \
                           "0.8100, 0.8110, 0.8120, 0.8130, 0.8140, 0.8150, 0.8160", \
                           "0.8200, 0.8210, 0.8220, 0.8230, 0.8240, 0.8250, 0.8260", \
                           "0.8300, 0.8310, 0.8320, 0.8330, 0.8340, 0.8350, 0.8360", \
                           "0.8400, 0.8410, 0.8420, 0.8430, 0.8440, 0.8450, 0.8460", \
                           "0.8500, 0.8510, 0.8520, 0.8530, 0.8540, 0.8550, 0.8560", \
                           "0.8600, 0.8610, 0.8620, 0.8630, 0.8640, 0.8650, 0.8660");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    values("0.9000, 0.9010, 0.9020, 0.9030, 0.9040, 0.9050, 0.9060", \
                           "0.9100, 0.9110, 0.9120, 0.9130, 0.9140, 0.9150, 0.9160", \
                           "0.9200, 0.9210, 0.9220, 0.9230, 0.9240, 0.9250, 0.9260", \
                           "0.9300, 0.9310, 0.9320, 0.9330, 0.9340, 0.9350, 0.9360", \
                           "0.9400, 0.9410, 0.9420, 0.9430, 0.9440, 0.9450, 0.9460", \
                           "0.9500, 0.9510, 0.9520, 0.9530, 0.9540, 0.9550, 0.9560", \
                           "0.9600, 0.9610, 0.9620, 0.9630, 0.9640, 0.9650, 0.9660");
                }
                cell_fall ("del_1_7_7") {
                    values("1.0000, 1.0010, 1.0020, 1.0030, 1.0040, 1.0050, 1.0060", \
                           "1.0100, 1.0110, 1.0120, 1.0130, 1.0140, 1.0150, 1.0160", \
                           "1.0200, 1.0210, 1.0220, 1.0230, 1.0240, 1.0250, 1.0260", \
                           "1.0300, 1.0310, 1.0320, 1.0330, 1.0340, 1.0350, 1.0360", \
                           "1.0400, 1.0410, 1.0420, 1.0430, 1.0440, 1.0450, 1.0460", \
                           "1.0500, 1.0510, 1.0520, 1.0530, 1.0540, 1.0550, 1.0560", \
                           "1.0600, 1.0610, 1.0620, 1.0630, 1.0640, 1.0650, 1.0660");
                }
            }
        }
    }
}
