* ------------------------------------------------------------------
* header.spice: corner header for the clock_cap stand-ins
* ------------------------------------------------------------------

.option seed=1
.temp 25
.param vdd=1.8
.param vddl=1.0
