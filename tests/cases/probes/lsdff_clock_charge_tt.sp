* lsdff_clock_charge_tt: charge on CLK of lsdff_1 and of the kit register
* ------------------------------------------------------------------
* lsdff_clock_charge_tt.sp: CLK charge over swing at tt, 25 C
* ------------------------------------------------------------------

* Three registers on their own CLK sources with 50 ps edges and D held
* at 1.00 V: the extracted lsdff_1, its schematic with 1 fF on each
* inner node, and the kit's sky130_fd_sc_hd__dfxtp_1 schematic.  The
* charge of each source over the 200 ps around a rise, over the high
* half period, and around a fall; divided by 1.8 V it gives the
* capacitance.  Read with the kit under /opt/pdk, after make
* build/extracted/axlift_lsdff_1.spice, from this folder:
* ngspice -b lsdff_clock_charge_tt.sp | grep "^q.*="
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lsdff_probe.cir
.include ../../../build/extracted/axlift_lsdff_1.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vpwr VPWR 0 1.8
Vddl VDDL 0 1.0
Vd   D    0 1.0
Vce  Ce   0 pulse(0 1.8 2n 50p 50p 4.95n 10n)
Vcs  Cs   0 pulse(0 1.8 2n 50p 50p 4.95n 10n)
Vck  Ck   0 pulse(0 1.8 2n 50p 50p 4.95n 10n)
Xext Ce D VDDL 0 VPWR Qe axlift_lsdff_1
Xsch Cs D VDDL 0 VPWR Qs lsdff_probe
Xkit Ck D 0 0 VPWR VPWR Qk sky130_fd_sc_hd__dfxtp_1
CQe  Qe 0 5f
CQs  Qs 0 5f
CQk  Qk 0 5f

.control
set num_threads=1
tran 1p 20n 0 2p
meas tran qe_rise integ i(vce) from=11.9n to=12.1n
meas tran qs_rise integ i(vcs) from=11.9n to=12.1n
meas tran qk_rise integ i(vck) from=11.9n to=12.1n
meas tran qe_half integ i(vce) from=11.9n to=16.9n
meas tran qs_half integ i(vcs) from=11.9n to=16.9n
meas tran qk_half integ i(vck) from=11.9n to=16.9n
meas tran qe_fall integ i(vce) from=16.9n to=17.1n
meas tran qs_fall integ i(vcs) from=16.9n to=17.1n
meas tran qk_fall integ i(vck) from=16.9n to=17.1n
.endc
.end
