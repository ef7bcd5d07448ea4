* axlift_test_icg: behavioural clock gate of known setup and hold
*
* The latch is open while CLK stays within 10 mV of 0 V, a corner of
* the PWL clock, and takes GATE & !SLEEP as a full level, each pin read
* against half the supply. A control that crosses half its swing before
* CLK leaves 0 V is latched, so against the 50 % crossings the setup is
* 0.4944 Rc for either edge of GATE or SLEEP and the hold -0.4944 Rc,
* with Rc the clock ramp. GCLK follows CLK through 100 Ohm while the
* latched enable is high. CLK carries 2 fF, GATE 1 fF and SLEEP 1.5 fF.
* Levels are those of tt (1.8 V).

.subckt axlift_test_icg CLK GATE SLEEP VGND VNB VPB VPWR GCLK
.model latch_switch sw(vt=1.79 vh=0 ron=10 roff=1e12)

* pin loads and a leakage path
cclk CLK VGND 2f
cgate GATE VGND 1f
csleep SLEEP VGND 1.5f
rleak VPWR VGND 1g

* latch
eclock_low clock_low VGND VPWR CLK 1
benable enable VGND v = (v(GATE, VGND) > 0.9 && v(SLEEP, VGND) < 0.9) ? 1.8 : 0
slatch enable stored clock_low VGND latch_switch
cstored stored VGND 10f

* output
bgclk gated VGND v = (v(stored, VGND) > 0.9) ? v(CLK, VGND) : 0
rout gated GCLK 100
.ends
