* dfxtp_1_charge: CLK charge over swing of sky130_fd_sc_hd__dfxtp_1
* The test fills in @HEADER@, @NETLIST@ and @VPWR@.
.include "@HEADER@"
.include "@NETLIST@"

* A first pulse from 0.5 ns to 2.5 ns sets Q to D, so the measured
* edges at 4 ns and 9 ns switch no data. Each ramp takes 0.0886 ns,
* a 20 % to 80 % slew of 0.0531 ns.
Vpwr   VPWR   0  @VPWR@
Vd     D      0  0
Vclk   CLK    0  pwl(0 0 0.5n 0 0.5886n @VPWR@ 2.5n @VPWR@ 2.5886n 0
+                     4n 0 4.0886n @VPWR@ 9n @VPWR@ 9.0886n 0 14n 0)
Xdut   CLK D 0 0 VPWR VPWR Q  sky130_fd_sc_hd__dfxtp_1

* Charge meter: the current of Vclk copied into 10 fF
Fmeter 0      meter  Vclk  1
Cmeter meter  0      1e-14
Rmeter meter  0      1e15

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-18
let scale = 1e-14 / @VPWR@
foreach step 2p 0.4p
  tran $step 14.01n 0 $step
  meas tran rise_start find v(meter) at=4n
  meas tran rise_ramp find v(meter) at=4.0886n
  meas tran fall_start find v(meter) at=9n
  meas tran fall_ramp find v(meter) at=9.0886n
  meas tran fall_end find v(meter) at=14n
  let c_rise_ramp = (rise_start - rise_ramp) * const.scale
  let c_rise_half = (rise_start - fall_start) * const.scale
  let c_fall_ramp = (fall_ramp - fall_start) * const.scale
  let c_fall_half = (fall_end - fall_start) * const.scale
  echo "charge $step $&c_rise_ramp $&c_rise_half $&c_fall_ramp $&c_fall_half"
  destroy all
end
.endc
.end
