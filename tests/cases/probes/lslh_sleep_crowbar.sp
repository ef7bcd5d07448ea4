* lslh_sleep_crowbar: VPWR current of axlift_lslh_1 with VDDL below its floor
* ------------------------------------------------------------------
* lslh_sleep_crowbar.sp: stalled DCVS pair at ss, -40 C
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../benches/axlift_lslh_1.spice
.temp -40

* A follows VDDL, so one alter moves both
Vpwr    VPWR   0  1.60
Vvddl   VDDL   0  0.80
Vdrive  drive  0  pwl(0 0  1u 0  1.05u 1  201u 1  201.05u 0  401u 0)
Bdrive  A      0  V = v(VDDL) * v(drive)
Xdut    A VDDL 0 VPWR X  axlift_lslh_1
Cload   X      0  5f

.control
set num_threads=1
option method=gear
foreach level 0.80 0.85
  alter vvddl dc = $level
  tran 10n 401u 0 0.5u

* each state 2 to 4 us after its edge, and in its last 20 us
  meas tran ipwr_high_early avg i(vpwr) from=3u    to=5u
  meas tran ipwr_high_late  avg i(vpwr) from=181u  to=201u
  meas tran ipwr_low_early  avg i(vpwr) from=203u  to=205u
  meas tran ipwr_low_late   avg i(vpwr) from=381u  to=401u
  meas tran out_high_early  find v(x) at=5u
  meas tran out_high_late   find v(x) at=201u
  meas tran out_low_early   find v(x) at=205u
  meas tran out_low_late    find v(x) at=401u
  meas tran n2_high_early   find v(xdut.n2) at=5u
  meas tran n1_low_early    find v(xdut.n1) at=205u
  meas tran x_rises_at      when v(x)=0.8 rise=1
  meas tran x_falls_at      when v(x)=0.8 fall=1

  destroy all
end
.endc
.end
