# ------------------------------------------------------------------
# limits_open_string.toml: a corner name whose string is not closed
# ------------------------------------------------------------------

kind = "cells"
kit  = "sky130"

[[corner]]
name    = "tt_025C_1v80
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vddl = 1.00}

