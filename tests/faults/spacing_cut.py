# Deliberate test bug: narrows the gap between two Metal3 trunks to 0.10 um.
# ------------------------------------------------------------------------------
# spacing_cut.py : fault build step, run with klayout -zz in a copy of the project
# ------------------------------------------------------------------------------
#
# The vdd trunk grows a tab towards its right neighbour, leaving 0.10 um where
# the kit asks 0.21 um (M3.b). The tab is on vdd alone, so only drc must fail.

import pya

GDS = "build/gds/lcosc_core.gds"

layout = pya.Layout()
layout.read(GDS)
top = layout.top_cell()
metal3 = layout.layer(30, 0)
text3 = layout.layer(30, 25)

labels = [shape.text for shape in top.shapes(text3).each() if shape.is_text() and shape.text.string == "vdd"]
if len(labels) != 1:
    raise SystemExit("spacing_cut: no single vdd label on Metal3")
point = labels[0].trans.disp
trunks = [p.bbox() for p in pya.Region(top.shapes(metal3)).merged().each()]
own = [box for box in trunks if box.contains(point)]
if len(own) != 1:
    raise SystemExit("spacing_cut: no Metal3 trunk under the vdd label")
trunk = own[0]
neighbours = [box for box in trunks if box.left > trunk.right and box.bottom < point.y < box.top]
if not neighbours:
    raise SystemExit("spacing_cut: the vdd trunk has no right neighbour at its label")
neighbour = min(neighbours, key=lambda box: box.left)
tab = pya.Box(trunk.right - 100, point.y - 1000, neighbour.left - 100, point.y + 1000)
top.shapes(metal3).insert(tab)
layout.write(GDS)
print(f"spacing_cut: Metal3 tab {tab}, 0.10 um from the neighbour trunk")
