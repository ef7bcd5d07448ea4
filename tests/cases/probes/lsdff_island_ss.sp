* lsdff_island_ss: DB rise of the lsdff_1 island inverter at ss, -40 C
* ------------------------------------------------------------------
* lsdff_island_ss.sp: island pfet width against the DB rise time
* ------------------------------------------------------------------

* MPI (two fingers of wpi), MNI 0.65 um, the 1.5 um gate of MI2 and
* 1 fF as the load of DB; D falls in 50 ps.  One row for each VDDL
* and finger width: DB to half of VDDL, to 90 % and to 95 %, and DB
* 2 ns after the D fall.  Read with the kit under /opt/pdk, from this
* folder: ngspice -b lsdff_island_ss.sp | grep ^row
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

.param vl=0.9 wpi=1.5
Vddl VDDL 0 {vl}
Vdat D    0 pwl(0 {vl} 1n {vl} 1.05n 0)
XMPI DB D VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.15 W={wpi} m=2
XMNI DB D 0    0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XMI2 0  DB 0   0    sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
CDB  DB 0 1f

.control
set num_threads=1
option method=gear
foreach vl 1.00 0.90 0.85
  foreach wpi 0.75 1.0 1.5 2.0
    alterparam vl=$vl
    alterparam wpi=$wpi
    reset
    option temp=-40
    tran 1p 16n 0 5p
    let half = 0.5*$vl
    let d90 = 0.9*$vl
    let d95 = 0.95*$vl
    meas tran t50 trig v(d) val=$&half fall=1 targ v(db) val=$&half rise=1
    meas tran t90 trig v(d) val=$&half fall=1 targ v(db) val=$&d90 rise=1
    meas tran t95 trig v(d) val=$&half fall=1 targ v(db) val=$&d95 rise=1
    meas tran db2 find v(db) at=3.025n
    echo row $vl $wpi $&t50 $&t90 $&t95 $&db2
    destroy all
  end
end
.endc
.end
