# ------------------------------------------------------------------------------
# draw.py : klayout -zz entry that writes one cell's GDS
# ------------------------------------------------------------------------------
#
# Run as: klayout -zz -r dayvar/layout/draw.py -rd cell=NAME -rd sizes=FILE -rd out=FILE
# with KLAYOUT_PATH on the kit's klayout folder, so that SG13_dev loads.

import importlib
import sys
from pathlib import Path

import pya

# klayout's own Python does not read PYTHONPATH
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dayvar.design import load_sizes

DRAWERS = {
    "lcosc_core": ("dayvar.layout.core",     "draw_core"),
    "divider":    ("dayvar.layout.divider",  "draw_divider"),
    "selector":   ("dayvar.layout.selector", "draw_selector"),
}

module, function = DRAWERS[cell]  # noqa: F821, set by -rd
sizes = load_sizes(sizes)  # noqa: F821, set by -rd
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
drawn = getattr(importlib.import_module(module), function)(layout, sizes)
layout.write(out)  # noqa: F821, set by -rd
box = drawn.dbbox()
print(f"{cell} {box.width():.2f} x {box.height():.2f} um", file=sys.stderr)  # noqa: F821
