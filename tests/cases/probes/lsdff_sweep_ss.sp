* lsdff_sweep_ss: input pair and tail of axlift_lsdff_1 at ss
* ------------------------------------------------------------------
* lsdff_sweep_ss.sp: capture and clk to Q, VDDL 0.90 V and 0.80 V
* ------------------------------------------------------------------

* The schematic with 1 fF on each inner node and 5 fF on Q, 50 ps
* edges, a 10 ns clock and D changing at each CLK fall.  One row for
* each temperature, VDDL, input pair width and tail width: Q before
* each of the six CLK falls that follow a capture (D is 1 0 0 1 1 0),
* clk to Q rising and falling, the time for S to fall to half of VPWR,
* S back to 95 % of VPWR after the CLK fall, and DB to 90 % of VDDL
* after the D fall.  Read with the kit under /opt/pdk, from this
* folder: ngspice -b lsdff_sweep_ss.sp | grep ^row
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include lsdff_probe.cir

.param vp=1.6 vl=0.9 win=1.5 wt=0.65 tedge=50p per=10n
Vpwr VPWR 0 {vp}
Vddl VDDL 0 {vl}
Vclk CLK  0 pulse(0 {vp} {per/2} {tedge} {tedge} {per/2-tedge} {per})
Vdat D    0 pwl(0 0  10n 0 {10n+tedge} {vl}  20n {vl} {20n+tedge} 0
+               40n 0 {40n+tedge} {vl}  60n {vl} {60n+tedge} 0)
Xdut CLK D VDDL 0 VPWR Q lsdff_probe win={win} wt={wt}
CQ   Q 0 5f

.control
set num_threads=1
option method=gear
foreach celsius 100 -40
  foreach vl 0.90 0.80
    foreach win 1.0 1.5 2.0 3.0
      foreach wt 0.42 0.65 1.0
        alterparam vl=$vl
        alterparam win=$win
        alterparam wt=$wt
        reset
        option temp=$celsius
        tran 1p 72n 0 5p
        let db90 = 0.9*$vl
        meas tran q1 find v(q) at=19.5n
        meas tran q2 find v(q) at=29.5n
        meas tran q3 find v(q) at=39.5n
        meas tran q4 find v(q) at=49.5n
        meas tran q5 find v(q) at=59.5n
        meas tran q6 find v(q) at=69.5n
        meas tran cq_rise trig v(clk) val=0.8 rise=2 targ v(q) val=0.8 rise=1 td=14n
        meas tran cq_fall trig v(clk) val=0.8 rise=3 targ v(q) val=0.8 fall=1 td=24n
        meas tran decide  trig v(clk) val=0.8 rise=2 targ v(xdut.s) val=0.8 fall=1 td=14n
        meas tran restore trig v(clk) val=0.8 fall=2 targ v(xdut.s) val=1.52 rise=1 td=19n
        meas tran db_rise trig v(clk) val=0.8 fall=2 targ v(xdut.db) val=$&db90 rise=1 td=19n
        echo row $celsius $vl $win $wt $&q1 $&q2 $&q3 $&q4 $&q5 $&q6 $&cq_rise $&cq_fall $&decide $&restore $&db_rise
        destroy all
      end
    end
  end
end
.endc
.end
