# ------------------------------------------------------------------
# limits_unknown_key.toml: a corner with a key the characteriser does not read
# ------------------------------------------------------------------

kind = "cells"
kit  = "sky130"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vddl = 1.00}
res     = "high"
cap     = "high"

