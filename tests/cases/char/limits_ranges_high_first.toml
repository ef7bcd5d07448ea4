# ------------------------------------------------------------------
# limits_ranges_high_first.toml: corners whose higher VPWR and VDDL come first
# ------------------------------------------------------------------

kind = "cells"
kit  = "sky130"

[[corner]]
name    = "tt_025C_1v80_vddl1v80"
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vddl = 1.80}

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vddl = 1.00}

[[corner]]
name    = "ss_100C_1v60"
process = "ss"
vdd     = 1.60
temp    = 100
params  = {vddl = 1.00}

