# ------------------------------------------------------------------
# split_nwell.drc: n-well rules alone, as in the manufacturing deck
# ------------------------------------------------------------------

nwell.width(0.84, euclidian).output("nwell.1", "nwell.1 : min. nwell width : 0.84um")
nwell.space(1.27, euclidian).output("nwell.2a", "nwell.2a : min. nwell spacing (merged if less) : 1.27um")
