* ------------------------------------------------------------------
* header.spice: corner header for the behavioural clamping cells
* ------------------------------------------------------------------

.option seed=1
.temp 25
.param vdd=1.8
.param vddl=1.0
