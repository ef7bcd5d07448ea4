* icgiso_sweep_ss: pull-up, NAND2 and output of axlift_icgiso_1 at ss
* ------------------------------------------------------------------
* icgiso_sweep_ss.sp: pulses and clk to GCLK, GATE and SLEEP 0.5 ns early
* ------------------------------------------------------------------

* The schematic with 1 fF on each inner node and 46 fF on GCLK (eight
* lsdff_1 CLK pins of 4.5 fF and 10 fF of wire), 50 ps edges and a 4 ns
* clock that rises at 2 ns, 6 ns and so on (rises 0 to 7).  GATE and
* SLEEP move 0.5 ns before a rise or in the middle of a high phase:
* rises 0, 2 and 5 must give a full pulse and the others none.  SLEEP
* rises in the middle of pulse 2 and GATE in the middle of the high
* phase after rise 6.  One row for each temperature and size (wpt, wno, wps): the peak
* of GCLK after each rise, the time GCLK stays above 90 % of VPWR in
* the first three pulses, clk to GCLK rising and falling at rise 5 and
* the 20 % to 80 % rise time of GCLK there.  Read with the kit under
* /opt/pdk, from this folder: ngspice -b icgiso_sweep_ss.sp | grep ^row
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include icgiso_probe.cir

.param vp=1.6 wpo=1.0 wno=0.42 wnn=0.42 wpt=0.84 wps=0.42 tedge=50p
Vpwr VPWR 0 {vp}
Vclk CLK   0 pulse(0 {vp} 2n {tedge} {tedge} {2n-tedge} 4n)
Vgat GATE  0 pwl(0 {vp} 3n {vp} {3n+tedge} 0  9.5n 0 {9.5n+tedge} {vp}
+                15n {vp} {15n+tedge} 0  17.5n 0 {17.5n+tedge} {vp}
+                25.5n {vp} {25.5n+tedge} 0  27n 0 {27n+tedge} {vp})
Vslp SLEEP 0 pwl(0 0 11n 0 {11n+tedge} {vp}  21.5n {vp} {21.5n+tedge} 0
+                29.5n 0 {29.5n+tedge} {vp})
Xdut CLK GATE SLEEP 0 VPWR GCLK icgiso_probe wpo={wpo} wnn={wnn} wpt={wpt} wps={wps} wno={wno}
CG   GCLK 0 46f

.control
set num_threads=1
option method=gear
foreach celsius 100 -40
  foreach wpt 0.42 0.64 0.84
    foreach wno 0.42 0.65
     foreach wps 0.42 0.64
      alterparam wpt=$wpt
      alterparam wno=$wno
      alterparam wps=$wps
      reset
      option temp=$celsius
      tran 1p 33n 0 5p
      meas tran p0 max v(gclk) from=2n  to=4.4n
      meas tran p1 max v(gclk) from=6n  to=8.4n
      meas tran p2 max v(gclk) from=10n to=12.4n
      meas tran p3 max v(gclk) from=14n to=16.4n
      meas tran p4 max v(gclk) from=18n to=20.4n
      meas tran p5 max v(gclk) from=22n to=24.4n
      meas tran p6 max v(gclk) from=26n to=28.4n
      meas tran p7 max v(gclk) from=30n to=32.4n
      meas tran w0 trig v(gclk) val={0.9*1.6} rise=1 targ v(gclk) val={0.9*1.6} fall=1
      meas tran w2 trig v(gclk) val={0.9*1.6} rise=2 targ v(gclk) val={0.9*1.6} fall=2
      meas tran w5 trig v(gclk) val={0.9*1.6} rise=3 targ v(gclk) val={0.9*1.6} fall=3
      meas tran d_rise trig v(clk) val={1.6/2} rise=6 targ v(gclk) val={1.6/2} rise=3
      meas tran d_fall trig v(clk) val={1.6/2} fall=6 targ v(gclk) val={1.6/2} fall=3
      meas tran s_rise trig v(gclk) val={0.2*1.6} rise=3 targ v(gclk) val={0.8*1.6} rise=3
      echo row $celsius $wpt $wno $wps $&p0 $&p1 $&p2 $&p3 $&p4 $&p5 $&p6 $&p7 $&w0 $&w2 $&w5 $&d_rise $&d_fall $&s_rise
      destroy all
     end
    end
  end
end
.endc
.end
