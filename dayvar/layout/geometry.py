# ------------------------------------------------------------------------------
# geometry.py : shapes, vias and kit cells on a klayout.db layout
# ------------------------------------------------------------------------------

import pya

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "ThickGateOx": (44, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}

# Metal levels by number, TopMetal1 as level 6
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
VIA = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1"}

# Via cut, landing pad and array pitch per via level
CUT = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
PAD = {1: 0.40, 2: 0.40, 3: 0.40, 4: 0.40, 5: 0.62}
PITCH = {1: 0.41, 2: 0.41, 3: 0.41, 4: 0.41, 5: 0.84}
TOP_PAD = 1.64


def um(value):
    return int(round(value * 1000))


class Canvas:
    """Shapes in um on one cell, with the kit's PCells placed as subcells."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.index[layer]).insert(pya.Box(um(x0), um(y0), um(x1), um(y1)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, level, text, x, y, width=0.4, height=0.4):
        number, _ = LAYERS[METAL[level]]
        pin = self.layout.layer(number, 2)
        note = self.layout.layer(number, 25)
        self.cell.shapes(pin).insert(pya.Box(um(x - width / 2), um(y - height / 2),
                                             um(x + width / 2), um(y + height / 2)))
        self.cell.shapes(note).insert(pya.Text(text, pya.Trans(pya.Point(um(x), um(y)))))

    def via(self, level, x, y, columns=1, rows=1):
        """Cuts between metal level and level + 1, with landing pads on both."""
        pitch = PITCH[level]
        width = (columns - 1) * pitch
        height = (rows - 1) * pitch
        for column in range(columns):
            for row in range(rows):
                self.centred(VIA[level], x - width / 2 + column * pitch,
                             y - height / 2 + row * pitch, CUT[level], CUT[level])
        pad = PAD[level]
        self.centred(METAL[level], x, y, width + pad, height + pad)
        upper = TOP_PAD if level == 5 else pad
        self.centred(METAL[level + 1], x, y, max(width + pad, upper), max(height + pad, upper))

    def stack(self, x, y, bottom, top, columns=1, rows=1):
        for level in range(bottom, top):
            self.via(level, x, y, columns, rows)

    def pcell(self, name, params, x, y, rotation=0):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"the kit's PCell {name} did not load")
        trans = pya.Trans(rotation, False, pya.Point(um(x), um(y)))
        self.cell.insert(pya.CellInstArray(variant.cell_index(), trans))
        return Placed(self.layout, variant, trans)


class Placed:
    """A placed kit cell, with its shapes read back in um."""

    def __init__(self, layout, cell, trans):
        self.layout = layout
        self.cell = cell
        self.trans = trans

    def boxes(self, layer):
        index = self.layout.layer(*LAYERS[layer])
        region = pya.Region(self.cell.begin_shapes_rec(index)).merged()
        found = []
        for polygon in region.each():
            box = polygon.bbox().transformed(self.trans)
            found.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        return sorted(found)

    def extent(self, layer):
        boxes = self.boxes(layer)
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))
