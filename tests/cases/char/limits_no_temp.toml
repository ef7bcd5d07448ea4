# ------------------------------------------------------------------
# limits_no_temp.toml: a corner without its temperature
# ------------------------------------------------------------------

kind = "cells"
kit  = "sky130"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
params  = {vddl = 1.00}

