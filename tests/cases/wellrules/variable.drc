# ------------------------------------------------------------------
# variable.drc: good.drc with nwell.1 taken through a variable
# ------------------------------------------------------------------

nwell_wildcard = "64/20"
nwell = polygons(nwell_wildcard)

if FEOL
#   nwell
log("START: 64/20 (nwell)")
nwell_min_width = 0.84
nwell.width(nwell_min_width, euclidian).output("nwell.1", "nwell.1 : min. nwell width : 0.84um")
nwell.space(1.27, euclidian).output("nwell.2a", "nwell.2a : min. nwell spacing (merged if less) : 1.27um")
log("END: 64/20 (nwell)")

#   diff-tap
difftap.width(0.15, euclidian).output("difftap.1", "difftap.1 : min. difftap width : 0.15um")
nwell.enclosing(diff.not(uhvi).and(psdm), 0.18, euclidian).output("difftap.8", "difftap.8 : min. p+diff enclosure by nwell : 0.18um")
diff.not(uhvi).and(nsdm).separation(nwell, 0.34, euclidian).output("difftap.9", "difftap.9 : min. n+diff spacing to nwell : 0.34um")
nwell.enclosing(tap.not(uhvi).and(nsdm), 0.2, euclidian).output("difftap.10", "difftap.10 : min. n+tap enclosure by nwell : 0.2um")
#tap.not(uhvi).and(psdm).separation(nwell, 0.5, euclidian).output("difftap.11", "difftap.11 : min. p+tap spacing to nwell : 0.5um")
tap.not(uhvi).and(psdm).separation(nwell, 0.13, euclidian).output("difftap.11", "difftap.11 : min. p+tap spacing to nwell : 0.13um")
end
