* lsdff_extracted_tt: capture and clk to Q of extracted lsdff_1 at tt
* ------------------------------------------------------------------
* lsdff_extracted_tt.sp: the extracted cell on the sweep's timing
* ------------------------------------------------------------------

* The netlist that signoff extract writes, 5 fF on Q, 50 ps edges, a
* 10 ns clock and D changing at each CLK fall (1 0 0 1 1 0).  One row
* for each temperature and VDDL: Q before each CLK fall, clk to Q
* rising and falling.  Read with the kit under /opt/pdk, after make
* build/extracted/axlift_lsdff_1.spice, from this folder:
* ngspice -b lsdff_extracted_tt.sp | grep ^row
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/extracted/axlift_lsdff_1.spice

.param vp=1.8 vl=0.9 tedge=50p per=10n
Vpwr VPWR 0 {vp}
Vddl VDDL 0 {vl}
Vclk CLK  0 pulse(0 {vp} {per/2} {tedge} {tedge} {per/2-tedge} {per})
Vdat D    0 pwl(0 0  10n 0 {10n+tedge} {vl}  20n {vl} {20n+tedge} 0
+               40n 0 {40n+tedge} {vl}  60n {vl} {60n+tedge} 0)
Xdut CLK D VDDL 0 VPWR Q axlift_lsdff_1
CQ   Q 0 5f

.control
set num_threads=1
option method=gear
foreach celsius 25
  foreach vl 1.80 1.00 0.90
    alterparam vl=$vl
    reset
    option temp=$celsius
    tran 1p 72n 0 5p
    meas tran q1 find v(q) at=19.5n
    meas tran q2 find v(q) at=29.5n
    meas tran q3 find v(q) at=39.5n
    meas tran q4 find v(q) at=49.5n
    meas tran q5 find v(q) at=59.5n
    meas tran q6 find v(q) at=69.5n
    meas tran cq_rise trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=14n
    meas tran cq_fall trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 fall=1 td=24n
    echo row $celsius $vl $&q1 $&q2 $&q3 $&q4 $&q5 $&q6 $&cq_rise $&cq_fall
    destroy all
  end
end
.endc
.end
