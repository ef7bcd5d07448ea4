# ------------------------------------------------------------------
# limits_twice.toml: the same corner given twice
# ------------------------------------------------------------------

kind = "cells"
kit  = "sky130"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vddl = 1.00}

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vddl = 1.00}

