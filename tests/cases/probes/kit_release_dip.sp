* kit_release_dip: kit cells under the release row's fastest edge
* ------------------------------------------------------------------
* kit_release_dip.sp: Miller dip of kit outputs into 0.5 fF
* ------------------------------------------------------------------

* The moved case of the release rows at ss_n40C_1v60: an edge of 10 ps
* (20 % to 80 %) into the kit's and2_1, buf_1 and two inv_1, each with
* 0.5 fF, from the kit's schematic netlists with no wiring. Read with
* the kit under /opt/pdk: ngspice -b tests/cases/probes/kit_release_dip.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vpwr  VPWR  0  1.6
Va    A     0  1.6
Vb    B     0  pwl(0 0 1n 0 1.0167n 1.6)
Xand  A B 0 0 VPWR VPWR X  sky130_fd_sc_hd__and2_1
Cand  X     0  0.5f
Xbuf  B 0 0 VPWR VPWR Y    sky130_fd_sc_hd__buf_1
Cbuf  Y     0  0.5f
Xinv1 B 0 0 VPWR VPWR Z    sky130_fd_sc_hd__inv_1
Xinv2 Z 0 0 VPWR VPWR W    sky130_fd_sc_hd__inv_1
Cinv  W     0  0.5f

.control
set num_threads=1
option method=gear
tran 1p 3n 0 1p
meas tran and2_min min v(x) from=1n to=3n
meas tran buf_min min v(y) from=1n to=3n
meas tran inv_min min v(w) from=1n to=3n
.endc
.end
