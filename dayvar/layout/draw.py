# ------------------------------------------------------------------------------
# draw.py : klayout -zz entry that writes the core GDS
# ------------------------------------------------------------------------------
#
# Run as: klayout -zz -r dayvar/layout/draw.py -rd sizes=FILE -rd out=FILE
# with KLAYOUT_PATH on the kit's klayout folder, so that SG13_dev loads.

import sys
from pathlib import Path

import pya

# klayout's own Python does not read PYTHONPATH
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dayvar.design import load_sizes
from dayvar.layout.core import draw_core

sizes = load_sizes(sizes)  # noqa: F821, set by -rd
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell = draw_core(layout, sizes)
layout.write(out)  # noqa: F821, set by -rd
box = cell.dbbox()
print(f"lcosc_core {box.width():.2f} x {box.height():.2f} um", file=sys.stderr)
