* lsdff_sleep_ss: VPWR current of lsdff_1 with CLK low and the island off
* ------------------------------------------------------------------
* lsdff_sleep_ss.sp: no crowbar path while CLK is low, at ss
* ------------------------------------------------------------------

* Three extracted copies with CLK held low and D toggling between 0 and
* 0.80 V: VDDL at 0.80 V, at 0 V, and floating behind 1 Gohm.  One row
* for each temperature: mean, largest and least current drawn from
* VPWR by the three together, gmin at 1e-15 S.  Read with the kit under
* /opt/pdk, after make build/extracted/axlift_lsdff_1.spice, from this
* folder: ngspice -b lsdff_sleep_ss.sp | grep ^row
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../../build/extracted/axlift_lsdff_1.spice
.option gmin=1e-15

Vpwr VPWR 0 1.6
Vclk CLK  0 0
Vl1  L1   0 0.8
Vl2  L2   0 0
Rl3  L3   0 1e9
Vd   D    0 pwl(0 0 1u 0 1.05u 0.8 2u 0.8 2.05u 0 3u 0)
X1 CLK D L1 0 VPWR Q1 axlift_lsdff_1
X2 CLK D L2 0 VPWR Q2 axlift_lsdff_1
X3 CLK D L3 0 VPWR Q3 axlift_lsdff_1

.control
set num_threads=1
option method=gear
foreach celsius 100 -40
  reset
  option temp=$celsius
  tran 1n 3u 0 5n
  meas tran i_avg avg i(vpwr) from=0.2u to=3u
  meas tran i_max max i(vpwr) from=0.2u to=3u
  meas tran i_min min i(vpwr) from=0.2u to=3u
  echo row $celsius $&i_avg $&i_max $&i_min
  destroy all
end
.endc
.end
