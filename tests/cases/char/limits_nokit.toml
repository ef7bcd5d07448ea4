# ------------------------------------------------------------------
# limits_nokit.toml: limits of a made-up kit
# ------------------------------------------------------------------

kind = "cells"
kit  = "nokit"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vddl = 1.00}

