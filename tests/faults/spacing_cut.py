# Deliberate test bug: narrows the gap between two Metal3 trunks to 0.10 um.
# ------------------------------------------------------------------------------
# spacing_cut.py : fault build step, run with klayout -zz in a copy of the project
# ------------------------------------------------------------------------------
#
# The vdd trunk grows a tab towards its right neighbour, leaving 0.10 um where
# the kit asks 0.21 um (M3.b). The tab is on vdd alone, so only drc must fail.

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gds_edit import GDS, open_core, trunk  # noqa: E402

layout, top = open_core()
box, point, boxes = trunk(layout, top, "vdd")
neighbours = [other for other in boxes if other.left > box.right and other.bottom < point.y < other.top]
if not neighbours:
    raise SystemExit("spacing_cut: the vdd trunk has no right neighbour at its label")
neighbour = min(neighbours, key=lambda other: other.left)
tab = pya.Box(box.right - 100, point.y - 1000, neighbour.left - 100, point.y + 1000)
top.shapes(layout.layer(30, 0)).insert(tab)
layout.write(GDS)
print(f"spacing_cut: Metal3 tab {tab}, 0.10 um from the neighbour trunk")
