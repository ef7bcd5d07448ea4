# ------------------------------------------------------------------
# layout.py: small GDS cases for the picture tests
# ------------------------------------------------------------------

# Run by KLayout:
#   klayout -zz -r layout.py -rd gds=OUT -rd kind=box|empty|two
# box: one 1 um by 2 um met1 shape, empty: a cell without shapes,
# two: two top cells.

import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("axlift_case_box_1")
met1 = layout.layer(68, 20)

if kind in ("box", "two"):
    top.shapes(met1).insert(pya.DBox(0, 0, 1.0, 2.0))
if kind == "two":
    other = layout.create_cell("axlift_case_other_1")
    other.shapes(met1).insert(pya.DBox(0, 0, 0.5, 0.5))
if kind not in ("box", "empty", "two"):
    raise RuntimeError("unknown kind %s" % kind)

layout.write(gds)
