# ------------------------------------------------------------------------------
# core.py : layout of lcosc_core
# ------------------------------------------------------------------------------

from dayvar.layout.geometry import Canvas
from dayvar.layout.rows import Block, Row, RowDrawer, interleave, units

ROW_GAP = 3.0
ROW_HEADROOM = 3.0
TRUNK_GAP = 1.0
WIDE = {"vdd": 2.0, "vss": 2.0, "top": 2.0}
TRUNK_ORDER = ["outp", "outn", "vbias", "vss", "vdd", "top", "pbias", "nbias", "sn", "rs"]
PORTS = ["vdd", "vss", "outp", "outn", "vbias"]
CAP_GAP = 4.0
STRAP = 1.0

# MIM lengths: both tabs beside the plate from TALL_CAP, and the 2 um
# TopMetal1 tab within the plate from SHORT_CAP
TALL_CAP = 5.0
SHORT_CAP = 2.1

# fingers of one array row before it is folded in two
ROW_FINGERS = 64


def centroid(count):
    """ABBA units for two devices of count units each."""
    pattern = ""
    while len(pattern) < 2 * count:
        pattern += "ABBA"
    return pattern[: 2 * count]


def folded(count):
    """ABBA units of centroid(count) as one row, or as two for a long array.

    The second row is the first one mirrored, so the two devices keep one
    centroid across both rows."""
    pattern = centroid(count)
    if 2 * len(pattern) <= ROW_FINGERS:
        return [pattern]
    half = len(pattern) // 2
    if len(pattern) % 4:
        raise RuntimeError(f"{2 * len(pattern)} fingers are no whole number of ABBA groups to fold")
    if 2 * half > ROW_FINGERS:
        raise RuntimeError(f"{2 * len(pattern)} fingers need more than two rows")
    return [pattern[:half], pattern[half:]]


def array_rows(kind, part, rail, tracks, a, b, name):
    """Rows of a two-device ABBA array, each with its own end dummies."""
    rows = []
    for order, pattern in enumerate(folded(part["fingers"] // 2)):
        columns, gates = interleave(pattern, a, b)
        block = Block(part["l"], columns, gates, f"{name}_{order}")
        rows.append(Row(kind, part["finger_w"], rail, [block], tracks))
    return rows


def pair_rows(kind, part, source, first, second):
    """Cross-coupled pair: device A drains on first, gated from second."""
    a = {"source": source, "drain": first, "gate": second, "side": "bottom"}
    b = {"source": source, "drain": second, "gate": first, "side": "top"}
    return array_rows(kind, part, source, [source, first, second], a, b, f"pair_{kind}")


def rows_of(sizes):
    tail, ref, start = sizes["tail"], sizes["reference"], sizes["startup"]
    if not (tail["finger_w"] == ref["finger_w"] == start["finger_w"] == start["pullup_w"]):
        raise RuntimeError("tail, reference and start-up devices must share one finger width")

    # tail with the reference mirror in its middle
    t = {"source": "vdd", "drain": "top", "gate": "pbias", "side": "top"}
    m3 = {"source": "vdd", "drain": "nbias", "gate": "pbias", "side": "top"}
    m4 = {"source": "vdd", "drain": "pbias", "gate": "pbias", "side": "top"}
    half = tail["fingers"] // 4
    sequence = ([t] * half + [m3] * (ref["mirror_fingers"] // 2) + [m4] * (ref["mirror_fingers"] // 2)
                + [t] * (tail["fingers"] // 2 - half))
    columns, gates = units(sequence)
    mirror = Block(tail["l"], columns, gates, "tail")
    pullup = Block(start["pullup_l"], ["vdd", "sn"], [("nbias", "top")], "pullup")
    upper = Row("p", tail["finger_w"], "vdd", [mirror, pullup], ["vdd", "top", "nbias", "pbias", "sn"])

    pmos = pair_rows("p", sizes["pair_pmos"], "top", "outp", "outn")
    nmos = pair_rows("n", sizes["pair_nmos"], "vss", "outp", "outn")

    a = {"source": "vbias", "drain": "vbias", "gate": "outp", "side": "bottom"}
    b = {"source": "vbias", "drain": "vbias", "gate": "outn", "side": "top"}
    varactors = array_rows("p", sizes["varactor"], "vbias", ["vbias"], a, b, "varactor")

    # reference NMOS, sense and kick devices
    diode = {"source": "vss", "drain": "nbias", "gate": "nbias", "side": "top"}
    sense = {"source": "vss", "drain": "sn", "gate": "nbias", "side": "top"}
    columns, gates = units([diode] * (ref["diode_fingers"] // 2) + [sense] * (start["sense_fingers"] // 2))
    left = Block(ref["l"], columns, gates, "diode")
    wide = {"source": "rs", "drain": "pbias", "gate": "nbias", "side": "top"}
    columns, gates = units([wide] * (ref["wide_fingers"] // 2))
    right = Block(ref["l"], columns, gates, "wide")
    kick = Block(start["l"], ["vss", "pbias"], [("sn", "top")], "kick")
    if start["kick_fingers"] != 1:
        raise RuntimeError("the kick device is drawn as one finger")
    lower = Row("n", ref["finger_w"], "vss", [left, right, kick], ["vss", "nbias", "sn", "rs", "pbias"])
    return [upper, *pmos, *nmos, *varactors, lower]


def draw_core(layout, sizes):
    cell = layout.create_cell("lcosc_core")
    canvas = Canvas(layout, cell)

    # channel of trunks between the capacitors and the rows
    caps = sizes["tank_cap"], sizes["bias_cap"]
    cap_width = max(caps[0]["w"], caps[1]["w"]) + 1.2
    channel_left = cap_width + 8.0
    trunk_x = {}
    cursor = channel_left
    for net in TRUNK_ORDER:
        width = WIDE.get(net, 0.8)
        trunk_x[net] = cursor + width / 2
        cursor += width + TRUNK_GAP
    rows_left = cursor + 2.0

    # rows from the top down, each below the last one's tie strip
    ends = []
    drawn = []
    y = 0.0
    for row in rows_of(sizes):
        if drawn:
            y = drawn[-1].bottom - ROW_GAP - row.finger_w - ROW_HEADROOM
        drawer = RowDrawer(canvas)
        drawer.draw(row, rows_left, y)
        drawn.append(drawer)
        ends += drawer.ends

    resistor_y = drawn[-1].bottom - ROW_GAP - 4.0
    ends += draw_resistor(canvas, sizes["reference"], rows_left + 2.0, resistor_y)

    # capacitors left of the channel
    tank, bias = caps
    top_y = drawn[0].top
    ct1_y = top_y - tank["l"] - 2.0
    ct2_y = ct1_y - CAP_GAP - tank["l"] - 1.2
    cb_y = ct2_y - CAP_GAP - bias["l"] - 1.2
    straps = []
    straps += draw_cap(canvas, tank, 0.6, ct1_y, "outp", "outn")
    straps += draw_cap(canvas, tank, 0.6, ct2_y, "outn", "outp")
    straps += draw_cap(canvas, bias, 0.6, cb_y, "vbias", "vss")

    # Metal2 ends into the trunks
    spans = {net: [] for net in TRUNK_ORDER}
    for net, height, size in ends:
        x = trunk_x[net]
        width = WIDE.get(net, 0.8)
        canvas.box("Metal2", x - width / 2, height - size / 2, rows_left, height + size / 2)
        columns = max(1, min(4, int((width - 0.1) / 0.41)))
        canvas.via(2, x, height, columns=columns)
        spans[net].append(height)

    # Metal4 straps from the capacitors into the trunks
    for net, height, start in straps:
        x = trunk_x[net]
        width = WIDE.get(net, 0.8)
        canvas.box("Metal4", start, height - STRAP / 2, x + width / 2, height + STRAP / 2)
        columns = max(1, min(4, int((width - 0.1) / 0.41)))
        canvas.via(3, x, height, columns=columns, rows=2)
        spans[net].append(height)

    # trunks and port labels
    for net, heights in spans.items():
        if not heights:
            raise RuntimeError(f"net {net} has no connection")
        width = WIDE.get(net, 0.8)
        x = trunk_x[net]
        canvas.box("Metal3", x - width / 2, min(heights) - 0.6, x + width / 2, max(heights) + 0.6)
        if net in PORTS:
            canvas.label(3, net, x, max(heights), width=width - 0.1, height=0.8)
    return cell


def draw_resistor(canvas, ref, x, y):
    """The reference resistor lies along x; ends on rs (left) and vss (right)."""
    placed = canvas.pcell("rppd", {"w": f"{ref['resistor_w']:.3f}u", "l": f"{ref['resistor_l']:.3f}u",
                                   "b": "0"}, x, y, rotation=3)
    heads = placed.boxes("Metal1")
    if len(heads) != 2:
        raise RuntimeError("the resistor has no two heads")
    ends = []
    (left, right) = sorted(heads)
    for head, net, lift in ((left, "rs", 0.0), (right, "vss", 1.6)):
        cx = (head[0] + head[2]) / 2
        cy = (head[1] + head[3]) / 2
        canvas.via(1, cx, cy)
        if lift:
            canvas.box("Metal2", cx - 0.2, cy, cx + 0.2, cy + lift)
        canvas.box("Metal2", x - 4.0, cy + lift - 0.2, cx + 0.2, cy + lift + 0.2)
        ends.append((net, cy + lift, 0.4))
    return ends


def draw_cap(canvas, size, x, y, top_net, bottom_net):
    """A MIM capacitor with its bottom plate and top plate led out to the right."""
    width, length = size["w"], size["l"]
    if length < SHORT_CAP:
        raise RuntimeError(f"a MIM {length} um long leaves no room for its top-plate tab")
    canvas.pcell("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, x, y)
    right = x + width

    # tab heights; a short plate leads its bottom tab out below itself
    if length >= TALL_CAP:
        low, high = y + 1.5, y + length - 2.0
    else:
        low, high = y - 1.5, y + length / 2

    # bottom plate tab on Metal5, down to Metal4
    canvas.box("Metal5", right - 1.0, low - 1.0, right + 4.0, max(low + 1.0, y))
    canvas.via(4, right + 2.5, low, columns=3, rows=3)

    # top plate tab on TopMetal1, down through its own Metal5 island
    canvas.box("TopMetal1", right - 1.0, high - 1.0, right + 6.5, high + 1.0)
    canvas.via(5, right + 5.0, high)
    canvas.via(4, right + 5.0, high, columns=2, rows=2)
    return [(bottom_net, low, right + 2.0), (top_net, high, right + 4.5)]
