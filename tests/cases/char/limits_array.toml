# ------------------------------------------------------------------
# limits_array.toml: a corner with a list of Liberty files
# ------------------------------------------------------------------

kind = "cells"
kit  = "sky130"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vddl = 1.00}
lib     = ["build/lib/axlift__tt_025C_1v80.lib"]

