* axlift_test_flop: behavioural flip-flop of known setup and hold
*
* The flop samples D where each CLK rise leaves 0 V and again where it
* reaches the supply, and takes the samples only where they agree, the
* first read against a quarter and the second against half the supply.
* Both instants lie at corners of the PWL clock, where a switch acts on
* time; one that turned at a mid-ramp crossing, or behind an ideal
* delay line, acted up to 10 ps off. The switches turn 10 mV from the
* rails, 0.56 % of the clock ramp Rc inside it. Against the 50 %
* crossings of CLK and of D, whose ramp lasts Rd, the setup is
* 0.4944 Rc - Rd / 4 for a rising D and 0.4944 Rc + Rd / 4 for a
* falling one, and the hold is 0.4944 Rc for both. The slave follows
* the agreed sample through 1 kOhm into 100 fF once CLK has reached the
* supply. CLK carries 2 fF, and D 1 fF and the two 10 fF samples.
* Levels are those of tt (1.8 V).

.subckt axlift_test_flop CLK D VGND VPWR Q
.model early_switch sw(vt=1.79 vh=0 ron=10 roff=1e12)
.model late_switch sw(vt=0.01 vh=0 ron=10 roff=1e12)
.model slave_switch sw(vt=1.79 vh=0 ron=1k roff=1e12)
.model output_switch sw(vt=0.9 vh=0 ron=1k roff=1e12)

* pin loads and a leakage path
cclk CLK VGND 2f
cd D VGND 1f
rleak VPWR VGND 1g

* master: one sample taken while CLK stays at 0 V, one while CLK stays
* below the supply
eclock_low clock_low VGND VPWR CLK 1
searly D early clock_low VGND early_switch
cearly early VGND 10f
slate D late clock_low VGND late_switch
clate late VGND 10f

* agreed sample, or the slave's own level where the samples differ
bagree agreed VGND v = ((v(early, VGND) > 0.45) == (v(late, VGND) > 0.9)) ? ((v(late, VGND) > 0.9) ? 1.8 : 0) : v(slave, VGND)
sslave agreed slave CLK VGND slave_switch
cslave slave VGND 100f

* output stage from the supplies
eslave_low slave_low VGND VPWR slave 1
sup VPWR Q slave VGND output_switch
sdown Q VGND slave_low VGND output_switch
.ends
