# ------------------------------------------------------------------
# picture.py: PNG picture of one cell's GDS layout
# ------------------------------------------------------------------

# Run by KLayout from the project root:
#   klayout -zz -r doc/picture.py -rd gds=GDS -rd png=PNG -rd layers=LYP

import os
import sys

import pya


def fail(message):
    sys.stderr.write("picture.py: %s\n" % message)
    sys.exit(1)


# ------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------

names = globals()
for name in ("gds", "png", "layers"):
    if name not in names or not names[name]:
        fail("-rd %s=... is not given" % name)
if not png.endswith(".png"):
    fail("output must be a .png file: %s" % png)

# A failed run leaves no picture, so a stale one is never taken for new
if os.path.exists(png):
    os.remove(png)

for path in (gds, layers):
    if not os.path.isfile(path):
        fail("no file %s" % path)

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

layout = pya.Layout()
layout.read(gds)
tops = layout.top_cells()
if len(tops) != 1:
    fail("%s holds %d top cells, not one" % (gds, len(tops)))
top = tops[0]
box = top.dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    fail("cell %s in %s is empty" % (top.name, gds))

# ------------------------------------------------------------------
# View
# ------------------------------------------------------------------

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "0.2")
view.set_config("apply-text-trans", "false")
view.set_config("text-font", "2")
index = view.load_layout(gds, True)
shown = view.cellview(index).layout().cell(top.name)
view.active_cellview().cell = shown
view.load_layer_props(layers)
view.max_hier()

# A layer file that matches none of the layout's layers draws nothing
drawn = 0
entry = view.begin_layers()
while not entry.at_end():
    node = entry.current()
    if node.visible and node.layer_index() >= 0 and not shown.bbox_per_layer(node.layer_index()).empty():
        drawn += 1
    entry.next()
if drawn == 0:
    fail("no layer of %s is drawn by %s" % (gds, layers))

# A margin of a tenth of the cell on each side keeps the rails and
# the well overhang clear of the picture's edge.
margin = 0.1 * max(box.width(), box.height())
target = box.enlarged(margin, margin)

# 200 pixels to the micron, about 1,500 square for a double-height
# cell, keeps the labels readable
scale = 200
width = int(round(target.width() * scale))
height = int(round(target.height() * scale))

# Written beside PNG and renamed, so that a failed write leaves none
partial = "%s.%d.png" % (png[:-4], os.getpid())
view.save_image_with_options(partial, width, height, 0, 1, 0, target, False)
if not os.path.isfile(partial) or os.path.getsize(partial) == 0:
    fail("KLayout wrote no picture of %s" % top.name)
os.replace(partial, png)
print("picture.py: wrote %s, %d x %d pixels of cell %s" % (png, width, height, top.name))
