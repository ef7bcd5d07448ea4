/* ------------------------------------------------------------------
 * lsiso_ps.lib: lsiso_1 arcs in picoseconds
 * ------------------------------------------------------------------ */

/* Entry (i, j) of every delay table is BASE + i / 100 + j / 1000 with
 * i and j counted from 0, so the middle entry (3, 3) of a 7 by 7 table
 * reads BASE + 0.033. */

library ("axlift__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ps";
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
                    values("100.0, 101.0, 102.0, 103.0, 104.0, 105.0, 106.0", \
                           "110.0, 111.0, 112.0, 113.0, 114.0, 115.0, 116.0", \
                           "120.0, 121.0, 122.0, 123.0, 124.0, 125.0, 126.0", \
                           "130.0, 131.0, 132.0, 133.0, 134.0, 135.0, 136.0", \
                           "140.0, 141.0, 142.0, 143.0, 144.0, 145.0, 146.0", \
                           "150.0, 151.0, 152.0, 153.0, 154.0, 155.0, 156.0", \
                           "160.0, 161.0, 162.0, 163.0, 164.0, 165.0, 166.0");
                }
                cell_fall ("del_1_7_7") {
                    values("200.0, 201.0, 202.0, 203.0, 204.0, 205.0, 206.0", \
                           "210.0, 211.0, 212.0, 213.0, 214.0, 215.0, 216.0", \
                           "220.0, 221.0, 222.0, 223.0, 224.0, 225.0, 226.0", \
                           "230.0, 231.0, 232.0, 233.0, 234.0, 235.0, 236.0", \
                           "240.0, 241.0, 242.0, 243.0, 244.0, 245.0, 246.0", \
                           "250.0, 251.0, 252.0, 253.0, 254.0, 255.0, 256.0", \
                           "260.0, 261.0, 262.0, 263.0, 264.0, 265.0, 266.0");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    values("300.0, 301.0, 302.0, 303.0, 304.0, 305.0, 306.0", \
                           "310.0, 311.0, 312.0, 313.0, 314.0, 315.0, 316.0", \
                           "320.0, 321.0, 322.0, 323.0, 324.0, 325.0, 326.0", \
                           "330.0, 331.0, 332.0, 333.0, 334.0, 335.0, 336.0", \
                           "340.0, 341.0, 342.0, 343.0, 344.0, 345.0, 346.0", \
                           "350.0, 351.0, 352.0, 353.0, 354.0, 355.0, 356.0", \
                           "360.0, 361.0, 362.0, 363.0, 364.0, 365.0, 366.0");
                }
                cell_fall ("del_1_7_7") {
                    values("400.0, 401.0, 402.0, 403.0, 404.0, 405.0, 406.0", \
                           "410.0, 411.0, 412.0, 413.0, 414.0, 415.0, 416.0", \
                           "420.0, 421.0, 422.0, 423.0, 424.0, 425.0, 426.0", \
                           "430.0, 431.0, 432.0, 433.0, 434.0, 435.0, 436.0", \
                           "440.0, 441.0, 442.0, 443.0, 444.0, 445.0, 446.0", \
                           "450.0, 451.0, 452.0, 453.0, 454.0, 455.0, 456.0", \
                           "460.0, 461.0, 462.0, 463.0, 464.0, 465.0, 466.0");
                }
            }
        }
    }
}
