/* ------------------------------------------------------------------
 * garbled_row.lib: one row of a cell_fall table is short
 * ------------------------------------------------------------------ */

/* Entry (i, j) of every delay table is BASE + i / 100 + j / 1000 with
 * i and j counted from 0, so the middle entry (3, 3) of a 7 by 7 table
 * reads BASE + 0.033. */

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
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2("0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.0679, 0.1620");
                    values("0.1000, 0.1010, 0.1020, 0.1030, 0.1040, 0.1050, 0.1060", \
                           "0.1100, 0.1110, 0.1120, 0.1130, 0.1140, 0.1150, 0.1160", \
                           "0.1200, 0.1210, 0.1220, 0.1230, 0.1240, 0.1250, 0.1260", \
                           "0.1300, 0.1310, 0.1320, 0.1330, 0.1340, 0.1350, 0.1360", \
                           "0.1400, 0.1410, 0.1420, 0.1430, 0.1440, 0.1450, 0.1460", \
                           "0.1500, 0.1510, 0.1520, 0.1530, 0.1540, 0.1550, 0.1560", \
                           "0.1600, 0.1610, 0.1620, 0.1630, 0.1640, 0.1650, 0.1660");
                }
                cell_fall ("del_1_7_7") {
                    values("0.2000, 0.2010, 0.2020, 0.2030, 0.2040, 0.2050, 0.2060", \
                           "0.2100, 0.2110, 0.2120, 0.2130, 0.2140, 0.2150, 0.2160", \
                           "0.2200, 0.2210, 0.2220, 0.2230, 0.2240, 0.2250, 0.2260", \
                           "0.2300, 0.2310, 0.2320, 0.2330, 0.2340, 0.2350, 0.2360", \
                           "0.2400, 0.2410, 0.2420, 0.2430, 0.2440, 0.2450, 0.2460", \
                           "0.2500, 0.2510, 0.2520, 0.2530, 0.2540, 0.2550", \
                           "0.2600, 0.2610, 0.2620, 0.2630, 0.2640, 0.2650, 0.2660");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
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
}
