* lsdff_lowpulse_ss: master restored within a short CLK low, at ss
* ------------------------------------------------------------------
* lsdff_lowpulse_ss.sp: S and R at each CLK rise after a short low
* ------------------------------------------------------------------

* Two copies of the cell side by side: the schematic with 1 fF on each
* inner node (sch) and the netlist that signoff extract writes (ext).
* 5 fF on Q, 50 ps edges.  CLK has a period of 4 ns and is low for tl
* ns between 50 % points; D changes 1.5 ns after each rise (1 0 0 1 1
* 0).  One row for each temperature, VDDL, tl and copy: the least of S
* and R at the six rises, Q before each CLK fall, and clk to Q rising
* and falling.  Read with the kit under /opt/pdk, after make
* build/extracted/axlift_lsdff_1.spice, from this folder:
* ngspice -b lsdff_lowpulse_ss.sp | grep ^row
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include lsdff_probe.cir
.include ../../../build/extracted/axlift_lsdff_1.spice

.param vp=1.6 vl=1.0 tl=0.6 tedge=50p per=4n
Vpwr VPWR 0 {vp}
Vddl VDDL 0 {vl}
Vclk CLK  0 pulse(0 {vp} {tl*1e-9-tedge/2} {tedge} {tedge} {per-tl*1e-9-tedge} {per})
Vdat D    0 pwl(0 0 {tl*1e-9+1.5n} 0 {tl*1e-9+1.5n+tedge} {vl}
+               {tl*1e-9+per+1.5n} {vl} {tl*1e-9+per+1.5n+tedge} 0
+               {tl*1e-9+3*per+1.5n} 0 {tl*1e-9+3*per+1.5n+tedge} {vl}
+               {tl*1e-9+5*per+1.5n} {vl} {tl*1e-9+5*per+1.5n+tedge} 0)
Xsch CLK D VDDL 0 VPWR Qsch lsdff_probe
Xext CLK D VDDL 0 VPWR Qext axlift_lsdff_1
Csch Qsch 0 5f
Cext Qext 0 5f

.control
set num_threads=1
option method=gear
foreach celsius 100 -40
  foreach vl 1.00 1.80
    foreach tl 0.50 0.60 0.70 0.80 0.90 1.00 1.20
      alterparam vl=$vl
      alterparam tl=$tl
      reset
      option temp=$celsius
      tran 1p 29n 0 5p
      let tl = $tl*1e-9
      let worst = 9
      let k = 1
      while k le 6
        let at = tl + k*4e-9 - 25e-12
        meas tran sk find v(xsch.s) at=$&at
        meas tran rk find v(xsch.r) at=$&at
        if sk lt worst
          let worst = sk
        end
        if rk lt worst
          let worst = rk
        end
        let k = k + 1
      end
      let q1at = tl + 8e-9 - 0.2e-9
      let q2at = tl + 12e-9 - 0.2e-9
      let q3at = tl + 16e-9 - 0.2e-9
      let q4at = tl + 20e-9 - 0.2e-9
      let q5at = tl + 24e-9 - 0.2e-9
      let q6at = tl + 28e-9 - 0.2e-9
      meas tran q1 find v(qsch) at=$&q1at
      meas tran q2 find v(qsch) at=$&q2at
      meas tran q3 find v(qsch) at=$&q3at
      meas tran q4 find v(qsch) at=$&q4at
      meas tran q5 find v(qsch) at=$&q5at
      meas tran q6 find v(qsch) at=$&q6at
      meas tran cq_rise trig v(clk) val=0.8 rise=2 targ v(qsch) val=0.8 rise=1 td=4n
      meas tran cq_fall trig v(clk) val=0.8 rise=3 targ v(qsch) val=0.8 fall=1 td=8n
      echo row $celsius $vl $tl sch $&worst $&q1 $&q2 $&q3 $&q4 $&q5 $&q6 $&cq_rise $&cq_fall
      let worst = 9
      let k = 1
      while k le 6
        let at = tl + k*4e-9 - 25e-12
        meas tran sk find v(xext.s) at=$&at
        meas tran rk find v(xext.r) at=$&at
        if sk lt worst
          let worst = sk
        end
        if rk lt worst
          let worst = rk
        end
        let k = k + 1
      end
      let q1at = tl + 8e-9 - 0.2e-9
      let q2at = tl + 12e-9 - 0.2e-9
      let q3at = tl + 16e-9 - 0.2e-9
      let q4at = tl + 20e-9 - 0.2e-9
      let q5at = tl + 24e-9 - 0.2e-9
      let q6at = tl + 28e-9 - 0.2e-9
      meas tran q1 find v(qext) at=$&q1at
      meas tran q2 find v(qext) at=$&q2at
      meas tran q3 find v(qext) at=$&q3at
      meas tran q4 find v(qext) at=$&q4at
      meas tran q5 find v(qext) at=$&q5at
      meas tran q6 find v(qext) at=$&q6at
      meas tran cq_rise trig v(clk) val=0.8 rise=2 targ v(qext) val=0.8 rise=1 td=4n
      meas tran cq_fall trig v(clk) val=0.8 rise=3 targ v(qext) val=0.8 fall=1 td=8n
      echo row $celsius $vl $tl ext $&worst $&q1 $&q2 $&q3 $&q4 $&q5 $&q6 $&cq_rise $&cq_fall
      destroy all
    end
  end
end
.endc
.end
