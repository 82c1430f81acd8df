# Deliberate test bug: draws TopMetal1 between the tank nodes outp and outn.
# ------------------------------------------------------------------------------
# short_tank.py : fault build step, run with klayout -zz in a copy of the project
# ------------------------------------------------------------------------------
#
# The two tank capacitor halves have their top plates on outp and outn. A
# TopMetal1 bridge between the plates shorts the tank; lvs must fail.

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gds_edit import GDS, open_core  # noqa: E402

layout, top = open_core()
plate = layout.layer(126, 0)

# top plates of the equal-sized capacitors; the tank halves are the
# smallest such pair, since CB and CF can share one size
boxes = {}
for instance in top.each_inst():
    if instance.cell.name.startswith("cmim"):
        box = instance.cell.bbox_per_layer(plate).transformed(instance.trans)
        boxes.setdefault((box.width(), box.height()), []).append(box)
halves = [found for found in boxes.values() if len(found) == 2]
if not halves:
    raise SystemExit("short_tank: no pair of tank capacitor halves found")
upper, lower = sorted(min(halves, key=lambda pair: pair[0].area()), key=lambda box: -box.bottom)
left = max(upper.left, lower.left)
bridge = pya.Box(left, lower.top - 2000, left + 4000, upper.bottom + 2000)
top.shapes(plate).insert(bridge)
layout.write(GDS)
print(f"short_tank: TopMetal1 bridge {bridge}")
