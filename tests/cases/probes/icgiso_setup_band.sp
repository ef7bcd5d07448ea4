* icgiso_setup_band: GATE setup of axlift_icgiso_1 around its stated figure
* ------------------------------------------------------------------
* icgiso_setup_band.sp: single-copy GATE setup, 10 ps either side
* ------------------------------------------------------------------

* One extracted axlift_icgiso_1 at tt with 0.5 fF on GCLK, SLEEP at 0,
* CLK and GATE ramps of 0.833 ns (0.5 ns from 20 % to 80 %), the middle
* point of the constraint grid.  GATE crosses half the swing the tried
* time before the CLK crossing at 10 ns, from -10 ps to +30 ps around
* the stated setups of the tt Liberty, 0.2396 ns (rise) and 0.4971 ns
* (fall).  A rise must give GCLK at least 1.62 V from 1.2 times the
* nominal delay (0.19507 ns) to 15 ns, a fall at most 0.18 V from the
* start of the CLK ramp.  Three passes: the characteriser's solver
* options at its 0.5 ns step and at 0.1 ns, and chgtol 1e-16 with
* trtol 0.15 at 0.1 ns.  Read from the project root with the netlist
* that signoff extract writes: ngspice -b tests/cases/probes/icgiso_setup_band.sp | grep "^@"
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include build/extracted/axlift_icgiso_1.spice

vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vclk clk 0 pwl(0 0 9.58333n 0 10.4167n 1.8 15n 1.8)
vgate gate 0 dc 0 pwl(0 0 1 0)
vsleep sleep 0 0
x1 clk gate sleep vgnd vnb vpb vpwr gclk axlift_icgiso_1
cload gclk 0 0.5f
.option klu method=gear reltol=1e-3 chgtol=1e-15 trtol=3
.control
set num_threads=1
option chgtol=1e-15 trtol=3
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.35373n 0 10.1871n 1.8 15n 1.8 ]
tran 0.5n 15n 0 0.5n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p5 rise -10 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.34873n 0 10.1821n 1.8 15n 1.8 ]
tran 0.5n 15n 0 0.5n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p5 rise -5 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.34373n 0 10.1771n 1.8 15n 1.8 ]
tran 0.5n 15n 0 0.5n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p5 rise +0 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.33873n 0 10.1721n 1.8 15n 1.8 ]
tran 0.5n 15n 0 0.5n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p5 rise +5 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.33373n 0 10.1671n 1.8 15n 1.8 ]
tran 0.5n 15n 0 0.5n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p5 rise +10 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.32873n 0 10.1621n 1.8 15n 1.8 ]
tran 0.5n 15n 0 0.5n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p5 rise +15 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.32373n 0 10.1571n 1.8 15n 1.8 ]
tran 0.5n 15n 0 0.5n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p5 rise +20 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.31373n 0 10.1471n 1.8 15n 1.8 ]
tran 0.5n 15n 0 0.5n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p5 rise +30 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.09623n 1.8 9.92957n 0 15n 0 ]
tran 0.5n 15n 0 0.5n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p5 fall -10 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.09123n 1.8 9.92457n 0 15n 0 ]
tran 0.5n 15n 0 0.5n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p5 fall -5 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.08623n 1.8 9.91957n 0 15n 0 ]
tran 0.5n 15n 0 0.5n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p5 fall +0 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.08123n 1.8 9.91457n 0 15n 0 ]
tran 0.5n 15n 0 0.5n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p5 fall +5 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.07623n 1.8 9.90957n 0 15n 0 ]
tran 0.5n 15n 0 0.5n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p5 fall +10 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.07123n 1.8 9.90457n 0 15n 0 ]
tran 0.5n 15n 0 0.5n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p5 fall +15 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.06623n 1.8 9.89957n 0 15n 0 ]
tran 0.5n 15n 0 0.5n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p5 fall +20 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.05623n 1.8 9.88957n 0 15n 0 ]
tran 0.5n 15n 0 0.5n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p5 fall +30 ps $&level"
destroy all
option chgtol=1e-15 trtol=3
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.35373n 0 10.1871n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p1 rise -10 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.34873n 0 10.1821n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p1 rise -5 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.34373n 0 10.1771n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p1 rise +0 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.33873n 0 10.1721n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p1 rise +5 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.33373n 0 10.1671n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p1 rise +10 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.32873n 0 10.1621n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p1 rise +15 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.32373n 0 10.1571n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p1 rise +20 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.31373n 0 10.1471n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ char_0p1 rise +30 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.09623n 1.8 9.92957n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p1 fall -10 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.09123n 1.8 9.92457n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p1 fall -5 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.08623n 1.8 9.91957n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p1 fall +0 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.08123n 1.8 9.91457n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p1 fall +5 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.07623n 1.8 9.90957n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p1 fall +10 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.07123n 1.8 9.90457n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p1 fall +15 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.06623n 1.8 9.89957n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p1 fall +20 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.05623n 1.8 9.88957n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ char_0p1 fall +30 ps $&level"
destroy all
option chgtol=1e-16 trtol=0.15
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.35373n 0 10.1871n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ tight_0p1 rise -10 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.34873n 0 10.1821n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ tight_0p1 rise -5 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.34373n 0 10.1771n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ tight_0p1 rise +0 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.33873n 0 10.1721n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ tight_0p1 rise +5 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.33373n 0 10.1671n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ tight_0p1 rise +10 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.32873n 0 10.1621n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ tight_0p1 rise +15 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.32373n 0 10.1571n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ tight_0p1 rise +20 ps $&level"
destroy all
alter vgate dc=0
alter @vgate[pwl] = [ 0 0 9.31373n 0 10.1471n 1.8 15n 1.8 ]
tran 0.1n 15n 0 0.1n
meas tran level min v(gclk) from=10.2341n to=14.99n
echo "@ tight_0p1 rise +30 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.09623n 1.8 9.92957n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ tight_0p1 fall -10 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.09123n 1.8 9.92457n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ tight_0p1 fall -5 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.08623n 1.8 9.91957n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ tight_0p1 fall +0 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.08123n 1.8 9.91457n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ tight_0p1 fall +5 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.07623n 1.8 9.90957n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ tight_0p1 fall +10 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.07123n 1.8 9.90457n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ tight_0p1 fall +15 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.06623n 1.8 9.89957n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ tight_0p1 fall +20 ps $&level"
destroy all
alter vgate dc=1.8
alter @vgate[pwl] = [ 0 1.8 9.05623n 1.8 9.88957n 0 15n 0 ]
tran 0.1n 15n 0 0.1n
meas tran level max v(gclk) from=9.58333n to=14.99n
echo "@ tight_0p1 fall +30 ps $&level"
destroy all
.endc
.end
