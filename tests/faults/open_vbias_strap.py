# Deliberate test bug: cuts the strap that carries vbias to the varactor array.
# ------------------------------------------------------------------------------
# open_vbias_strap.py : fault build step, run with klayout -zz in a project copy
# ------------------------------------------------------------------------------
#
# Each varactor row reaches the vbias trunk through one Metal2 strap. A slot
# just right of the trunk on every strap leaves the sources, drains and wells
# of each row on a net of their own; lvs must fail.

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gds_edit import GDS, open_core, trunk  # noqa: E402

layout, top = open_core()
metal2 = layout.layer(10, 0)
via2 = layout.layer(29, 0)
box, _, _ = trunk(layout, top, "vbias")

# straps leave the trunk through Via2
heights = sorted({cut.bbox().center().y for cut in top.shapes(via2).each() if box.contains(cut.bbox().center())})
if not heights:
    raise SystemExit("open_vbias_strap: no Metal2 strap on the vbias trunk")
cuts = pya.Region()
for height in heights:
    cuts.insert(pya.Box(box.right + 300, height - 600, box.right + 700, height + 600))
remaining = pya.Region(top.shapes(metal2)) - cuts
top.shapes(metal2).clear()
top.shapes(metal2).insert(remaining)
layout.write(GDS)
print(f"open_vbias_strap: {len(heights)} strap(s) cut right of the trunk at x = {box.right / 1000} um")
