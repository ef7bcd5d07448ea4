# ------------------------------------------------------------------
# limits_process.toml: a corner on the kit's hh section, which holds no transistor corner
# ------------------------------------------------------------------

kind = "cells"
kit  = "sky130"

[[corner]]
name    = "tt_025C_1v80"
process = "hh"
vdd     = 1.80
temp    = 25
params  = {vddl = 1.00}

