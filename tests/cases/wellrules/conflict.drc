# ------------------------------------------------------------------
# conflict.drc: nwell.2a 0.01 um wider than in good.drc
# ------------------------------------------------------------------

nwell.space(1.28, euclidian).output("nwell.2a", "nwell.2a : min. nwell spacing (merged if less) : 1.28um")
