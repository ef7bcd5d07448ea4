# ------------------------------------------------------------------
# limits_garbled.toml: a corner whose vdd carries a unit
# ------------------------------------------------------------------

kind = "cells"
kit  = "sky130"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80V
temp    = 25
params  = {vddl = 1.00}

