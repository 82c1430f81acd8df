# ------------------------------------------------------------------------------
# gds_edit.py : shared lookups of the fault build steps
# ------------------------------------------------------------------------------

import pya

GDS = "build/gds/lcosc_core.gds"
METAL3 = (30, 0)
TEXT3 = (30, 25)


def open_core():
    layout = pya.Layout()
    layout.read(GDS)
    return layout, layout.top_cell()


def trunk(layout, top, net):
    """The Metal3 trunk under a port label, and the label's point."""
    text = layout.layer(*TEXT3)
    labels = [shape.text for shape in top.shapes(text).each() if shape.is_text() and shape.text.string == net]
    if len(labels) != 1:
        raise SystemExit(f"no single {net} label on Metal3")
    point = labels[0].trans.disp
    boxes = [polygon.bbox() for polygon in pya.Region(top.shapes(layout.layer(*METAL3))).merged().each()]
    own = [box for box in boxes if box.contains(point)]
    if len(own) != 1:
        raise SystemExit(f"no Metal3 trunk under the {net} label")
    return own[0], point, boxes
