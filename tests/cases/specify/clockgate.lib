/* ------------------------------------------------------------------
 * clockgate.lib: icgiso_1 in the clock-gating form of dlclkp_1
 * ------------------------------------------------------------------ */

/* Entry (i, j) of every table is BASE + i / 100 + j / 1000 with i and
 * j counted from 0. The middle entry of a 7 by 7 table reads
 * BASE + 0.033, that of a 3 by 3 table BASE + 0.011 and that of a
 * one-index table of 3 BASE + 0.010. */

library ("axlift__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("axlift_icgiso_1") {
        area : 20.0;
        clock_gating_integrated_cell : "latch_posedge";
        cell_leakage_power : 0.0050;
        leakage_power () {
            when : "!CLK&GATE&!SLEEP&!GCLK";
            value : 0.0050;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            clock_gate_clock_pin : "true";
            capacitance : 0.0020;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    values("0.0010, 0.0010, 0.0010, 0.0010, 0.0010, 0.0010, 0.0010");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    values("0.0010, 0.0010, 0.0010, 0.0010, 0.0010, 0.0010, 0.0010");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    values("0.4000, 0.4100, 0.4200");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    values("0.3000, 0.3100, 0.3200");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock_gate_enable_pin : "true";
            capacitance : 0.0017;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.5000, 1.5000");
                    values("-0.0500, -0.0490, -0.0480", \
                           "-0.0400, -0.0390, -0.0380", \
                           "-0.0300, -0.0290, -0.0280");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.5000, 1.5000");
                    values("-0.0600, -0.0590, -0.0580", \
                           "-0.0500, -0.0490, -0.0480", \
                           "-0.0400, -0.0390, -0.0380");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.5000, 1.5000");
                    values("0.1000, 0.1010, 0.1020", \
                           "0.1100, 0.1110, 0.1120", \
                           "0.1200, 0.1210, 0.1220");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.5000, 1.5000");
                    values("0.2000, 0.2010, 0.2020", \
                           "0.2100, 0.2110, 0.2120", \
                           "0.2200, 0.2210, 0.2220");
                }
            }
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0016;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.5000, 1.5000");
                    values("0.0300, 0.0310, 0.0320", \
                           "0.0400, 0.0410, 0.0420", \
                           "0.0500, 0.0510, 0.0520");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.5000, 1.5000");
                    values("0.0400, 0.0410, 0.0420", \
                           "0.0500, 0.0510, 0.0520", \
                           "0.0600, 0.0610, 0.0620");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.5000, 1.5000");
                    values("0.1200, 0.1210, 0.1220", \
                           "0.1300, 0.1310, 0.1320", \
                           "0.1400, 0.1410, 0.1420");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.5000, 1.5000");
                    values("0.2200, 0.2210, 0.2220", \
                           "0.2300, 0.2310, 0.2320", \
                           "0.2400, 0.2410, 0.2420");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : "true";
            state_function : "CLK&M0";
            power_down_function : "!VPWR + VGND";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1620");
                    values("0.3000, 0.3010, 0.3020, 0.3030, 0.3040, 0.3050, 0.3060", \
                           "0.3100, 0.3110, 0.3120, 0.3130, 0.3140, 0.3150, 0.3160", \
                           "0.3200, 0.3210, 0.3220, 0.3230, 0.3240, 0.3250, 0.3260", \
                           "0.3300, 0.3310, 0.3320, 0.3330, 0.3340, 0.3350, 0.3360", \
                           "0.3400, 0.3410, 0.3420, 0.3430, 0.3440, 0.3450, 0.3460", \
                           "0.3500, 0.3510, 0.3520, 0.3530, 0.3540, 0.3550, 0.3560", \
                           "0.3600, 0.3610, 0.3620, 0.3630, 0.3640, 0.3650, 0.3660");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1620");
                    values("0.5000, 0.5010, 0.5020, 0.5030, 0.5040, 0.5050, 0.5060", \
                           "0.5100, 0.5110, 0.5120, 0.5130, 0.5140, 0.5150, 0.5160", \
                           "0.5200, 0.5210, 0.5220, 0.5230, 0.5240, 0.5250, 0.5260", \
                           "0.5300, 0.5310, 0.5320, 0.5330, 0.5340, 0.5350, 0.5360", \
                           "0.5400, 0.5410, 0.5420, 0.5430, 0.5440, 0.5450, 0.5460", \
                           "0.5500, 0.5510, 0.5520, 0.5530, 0.5540, 0.5550, 0.5560", \
                           "0.5600, 0.5610, 0.5620, 0.5630, 0.5640, 0.5650, 0.5660");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1620");
                    values("0.4000, 0.4010, 0.4020, 0.4030, 0.4040, 0.4050, 0.4060", \
                           "0.4100, 0.4110, 0.4120, 0.4130, 0.4140, 0.4150, 0.4160", \
                           "0.4200, 0.4210, 0.4220, 0.4230, 0.4240, 0.4250, 0.4260", \
                           "0.4300, 0.4310, 0.4320, 0.4330, 0.4340, 0.4350, 0.4360", \
                           "0.4400, 0.4410, 0.4420, 0.4430, 0.4440, 0.4450, 0.4460", \
                           "0.4500, 0.4510, 0.4520, 0.4530, 0.4540, 0.4550, 0.4560", \
                           "0.4600, 0.4610, 0.4620, 0.4630, 0.4640, 0.4650, 0.4660");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1620");
                    values("0.6000, 0.6010, 0.6020, 0.6030, 0.6040, 0.6050, 0.6060", \
                           "0.6100, 0.6110, 0.6120, 0.6130, 0.6140, 0.6150, 0.6160", \
                           "0.6200, 0.6210, 0.6220, 0.6230, 0.6240, 0.6250, 0.6260", \
                           "0.6300, 0.6310, 0.6320, 0.6330, 0.6340, 0.6350, 0.6360", \
                           "0.6400, 0.6410, 0.6420, 0.6430, 0.6440, 0.6450, 0.6460", \
                           "0.6500, 0.6510, 0.6520, 0.6530, 0.6540, 0.6550, 0.6560", \
                           "0.6600, 0.6610, 0.6620, 0.6630, 0.6640, 0.6650, 0.6660");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        statetable ("CLK GATE SLEEP", "M0") {
            table : "L L L : - : L, L L H : - : L, L H L : - : H, L H H : - : L, H - - : - : N";
        }
    }
}
