# Deliberate test bug: this build step damages the layout on purpose.
# It deletes the p-tap guard ring (tap and psdm) of the upper left p-well
# island from build/gds/pair_nr.gds, in place, in the copy that signoff makes.
import sys

import klayout.db as db

PATH = "build/gds/pair_nr.gds"


def layer(layout, number, datatype):
    index = layout.find_layer(db.LayerInfo(number, datatype))
    if index is None:
        sys.exit(f"{PATH}: no shapes on {number}/{datatype}")
    return index


layout = db.Layout()
layout.read(PATH)
top = layout.top_cell()
top.flatten(True)
dnwell, tap, psdm = layer(layout, 64, 18), layer(layout, 65, 44), layer(layout, 94, 20)

# the island rings are the closed p-tap loops inside the deep n-well
ptap = (db.Region(top.shapes(tap)) & db.Region(top.shapes(psdm))).merged()
rings = [polygon for polygon in ptap.inside(db.Region(top.shapes(dnwell))).each() if polygon.holes()]
if not rings:
    sys.exit(f"{PATH}: no closed p-tap ring inside the deep n-well")
ring = min(rings, key=lambda polygon: (-polygon.bbox().center().y, polygon.bbox().center().x))

target = db.Region(ring)
removed = {}
for name, index in (("tap", tap), ("psdm", psdm)):
    doomed = [shape for shape in top.shapes(index).each() if not target.interacting(db.Region(shape.polygon)).is_empty()]
    for shape in doomed:
        top.shapes(index).erase(shape)
    removed[name] = len(doomed)

layout.write(PATH)
centre = ring.bbox().center()
print(f"removed {removed['tap']} tap and {removed['psdm']} psdm shapes of the p-tap ring at "
      f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) from {PATH}")
