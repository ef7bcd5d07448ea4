# ------------------------------------------------------------------
# limits_vddl090.toml: the typical corner with VDDL at 0.90 V
# ------------------------------------------------------------------

kind = "cells"
kit  = "sky130"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vddl = 0.90}

[[corner]]
name    = "tt_025C_1v80_vddl1v80"
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vddl = 1.80}

