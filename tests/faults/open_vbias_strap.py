# Deliberate test bug: cuts the strap that carries vbias to the varactor array.
# ------------------------------------------------------------------------------
# open_vbias_strap.py : fault build step, run with klayout -zz in a project copy
# ------------------------------------------------------------------------------
#
# The varactor array reaches the vbias trunk through one Metal2 strap. A slot
# just right of the trunk leaves sources, drains and wells of the whole array
# on their own net; lvs must fail.

import pya

GDS = "build/gds/lcosc_core.gds"

layout = pya.Layout()
layout.read(GDS)
top = layout.top_cell()
metal2 = layout.layer(10, 0)
metal3 = layout.layer(30, 0)
via2 = layout.layer(29, 0)
text3 = layout.layer(30, 25)

# trunk under the vbias label
labels = [shape.text for shape in top.shapes(text3).each() if shape.is_text() and shape.text.string == "vbias"]
if len(labels) != 1:
    raise SystemExit("open_vbias_strap: no single vbias label on Metal3")
point = labels[0].trans.disp
trunks = [p for p in pya.Region(top.shapes(metal3)).merged().each() if p.bbox().contains(point)]
if len(trunks) != 1:
    raise SystemExit("open_vbias_strap: no Metal3 trunk under the vbias label")
trunk = trunks[0].bbox()

# straps leave the trunk through Via2
heights = sorted({cut.bbox().center().y for cut in top.shapes(via2).each() if trunk.contains(cut.bbox().center())})
if not heights:
    raise SystemExit("open_vbias_strap: no Metal2 strap on the vbias trunk")
cuts = pya.Region()
for height in heights:
    cuts.insert(pya.Box(trunk.right + 300, height - 600, trunk.right + 700, height + 600))
remaining = pya.Region(top.shapes(metal2)) - cuts
top.shapes(metal2).clear()
top.shapes(metal2).insert(remaining)
layout.write(GDS)
print(f"open_vbias_strap: {len(heights)} strap(s) cut right of the trunk at x = {trunk.right / 1000} um")
