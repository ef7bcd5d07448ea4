# ------------------------------------------------------------------
# limits_good.toml: two corners in the form of the locked file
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
name    = "tt_025C_1v80_vddl1v80"
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vddl = 1.80}

[[goal]]
figure = "axlift_lslh_1.area_um2"      # a goal, read and passed over
max    = 30.1
