# ------------------------------------------------------------------------------
# core.py : layout of lcosc_core
# ------------------------------------------------------------------------------

import math

from dayvar.layout.geometry import CUT, PITCH, Canvas
from dayvar.layout.rows import Block, Row, RowDrawer, interleave, units

ROW_GAP = 3.0
ROW_HEADROOM = 3.0
TRUNK_GAP = 1.0
WIDE = {"vdd": 2.0, "vss": 2.0, "top": 2.0, "nsrc": 2.0}
TRUNK_ORDER = ["outp", "outn", "vbias", "vss", "vdd", "top", "pbias", "pbiasf", "nbias", "sn", "rs", "nsrc"]
PORTS = ["vdd", "vss", "outp", "outn", "vbias"]
CAP_GAP = 4.0
STRAP = 1.0

# MIM lengths: both tabs beside the plate from TALL_CAP, and the 2 um
# TopMetal1 tab within the plate from SHORT_CAP
TALL_CAP = 5.0
SHORT_CAP = 2.1

# largest MIM plate of one device (MIM.g), less a margin for the grid
MIM_AREA = 5600.0

# fingers of one array row before it is folded
ROW_FINGERS = 64

# tail-gate filter: RF beside the reference resistor, CF under the tail row
FILTER_GAP  = 2.0
LEAD_LOW    = 3.2
LEAD_HIGH   = 4.6
LEAD_CLEAR  = 3.0
JOG         = 1.0

# Source resistor leads carry the whole tail current, up to 2.3 mA, so they
# are at least 1.5 um of Metal2 (2 mA/um) with 7 or more Via1 and Via2 cuts
# (0.4 mA each), after section 2.15 of the SG13G2 process specification
SOURCE_TRACK = 1.5
HEAD_LEAD    = 1.6
HEAD_PAD     = 1.6
LEAD_GAP     = 0.8
HEAD_INSET   = 0.01
HEAD_COLUMNS = 2
ENDCAP       = 0.05


def centroid(count):
    """ABBA units for two devices of count units each."""
    pattern = ""
    while len(pattern) < 2 * count:
        pattern += "ABBA"
    return pattern[: 2 * count]


def folded(count):
    """ABBA units of centroid(count) as one row, or split over several.

    Each folded row holds whole ABBA groups, so it is a common centroid of
    its own. An odd count leaves one AB unit over, which goes to the last row."""
    pattern = centroid(count)
    rows = -(-2 * len(pattern) // ROW_FINGERS)
    if rows == 1:
        return [pattern]
    groups, rest = divmod(len(pattern), 4)
    shares = [groups // rows + (1 if order < groups % rows else 0) for order in range(rows)]
    folds = ["ABBA" * share for share in shares]
    folds[-1] += pattern[len(pattern) - rest:]
    return folds


def array_rows(kind, part, rail, tracks, a, b, name, wide=None):
    """Rows of a two-device ABBA array, each with its own end dummies."""
    rows = []
    for order, pattern in enumerate(folded(part["fingers"] // 2)):
        columns, gates = interleave(pattern, a, b)
        block = Block(part["l"], columns, gates, f"{name}_{order}")
        rows.append(Row(kind, part["finger_w"], rail, [block], tracks, dict(wide or {})))
    return rows


def pair_rows(kind, part, source, first, second, rail=None, wide=None):
    """Cross-coupled pair: device A drains on first, gated from second.

    Dummies and ties sit on rail, which defaults to the source net."""
    rail = rail or source
    a = {"source": source, "drain": first, "gate": second, "side": "bottom"}
    b = {"source": source, "drain": second, "gate": first, "side": "top"}
    tracks = [source, first, second] if rail == source else [rail, source, first, second]
    return array_rows(kind, part, rail, tracks, a, b, f"pair_{kind}", wide)


def rows_of(sizes):
    tail, ref, start = sizes["tail"], sizes["reference"], sizes["startup"]
    if not (tail["finger_w"] == ref["finger_w"] == start["finger_w"] == start["pullup_w"]):
        raise RuntimeError("tail, reference and start-up devices must share one finger width")

    # tail with the reference mirror in its middle; behind the filter the
    # mirror gates leave below the row, since one bus a side holds one net
    filtered = "tail_filter" in sizes
    mirror_side = "bottom" if filtered else "top"
    t = {"source": "vdd", "drain": "top", "gate": "pbiasf" if filtered else "pbias", "side": "top"}
    m3 = {"source": "vdd", "drain": "nbias", "gate": "pbias", "side": mirror_side}
    m4 = {"source": "vdd", "drain": "pbias", "gate": "pbias", "side": mirror_side}
    half = tail["fingers"] // 4
    sequence = ([t] * half + [m3] * (ref["mirror_fingers"] // 2) + [m4] * (ref["mirror_fingers"] // 2)
                + [t] * (tail["fingers"] // 2 - half))
    columns, gates = units(sequence)
    mirror = Block(tail["l"], columns, gates, "tail")
    pullup = Block(start["pullup_l"], ["vdd", "sn"], [("nbias", "top")], "pullup")
    upper = Row("p", tail["finger_w"], "vdd", [mirror, pullup], ["vdd", "top", "nbias", "pbias", "sn"])

    pmos = pair_rows("p", sizes["pair_pmos"], "top", "outp", "outn")
    nmos = pair_rows("n", sizes["pair_nmos"], "nsrc", "outp", "outn", rail="vss", wide={"nsrc": SOURCE_TRACK})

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
    filter_size = sizes.get("tail_filter")
    nets = [net for net in TRUNK_ORDER if filter_size or net != "pbiasf"]
    trunk_x = {}
    cursor = channel_left
    for net in nets:
        width = WIDE.get(net, 0.8)
        trunk_x[net] = cursor + width / 2
        cursor += width + TRUNK_GAP
    rows_left = cursor + 2.0

    # rows from the top down, RS right below the NMOS pair
    rows = rows_of(sizes)
    last_pair = max(order for order, row in enumerate(rows) if "nsrc" in row.tracks)
    ends = []
    drawn = []
    floor = None
    for order, row in enumerate(rows):
        y = 0.0 if floor is None else floor - ROW_GAP - row.finger_w - ROW_HEADROOM
        drawer = RowDrawer(canvas)
        drawer.draw(row, rows_left, y)
        drawn.append(drawer)
        ends += drawer.ends
        floor = drawer.bottom
        if order == last_pair:
            found, floor = draw_source_resistor(canvas, sizes["source_resistor"], rows_left,
                                                floor - ROW_GAP)
            ends += found

    # CF right-aligned under the tail row, the resistors below the lowest row and CF
    straps = []
    resistor_y = floor - ROW_GAP - 4.0
    if filter_size:
        right = cell.dbbox().right - 0.6
        cf_x = right - filter_size["cf_w"]
        cf_y = drawn[0].bottom - ROW_GAP - 0.6
        found, cf_y = draw_split_cap(canvas, filter_size, cf_x, cf_y, "pbiasf", "vdd")
        straps += found
        resistor_y = min(resistor_y, cf_y - 0.6 - LEAD_CLEAR - LEAD_HIGH)
    found, reference_right = draw_resistor(canvas, sizes["reference"], rows_left + 2.0, resistor_y)
    ends += found
    if filter_size:
        ends += draw_filter_resistor(canvas, filter_size, rows_left, reference_right + FILTER_GAP, resistor_y)

    # capacitors left of the channel
    tank, bias = caps
    top_y = drawn[0].top
    ct1_y = top_y - tank["l"] - 2.0
    ct2_y = ct1_y - CAP_GAP - tank["l"] - 1.2
    cb_y = ct2_y - CAP_GAP - bias["l"] - 1.2
    straps += draw_cap(canvas, tank, 0.6, ct1_y, "outp", "outn")
    straps += draw_cap(canvas, tank, 0.6, ct2_y, "outn", "outp")
    straps += draw_cap(canvas, bias, 0.6, cb_y, "vbias", "vss")

    # Metal2 ends into the trunks
    spans = {net: [] for net in nets}
    for net, height, size in ends:
        x = trunk_x[net]
        width = WIDE.get(net, 0.8)
        canvas.box("Metal2", x - width / 2, height - size / 2, rows_left, height + size / 2)
        columns = max(1, min(4, int((width - 0.1) / 0.41)))
        lines = max(1, min(3, int((size - 0.1) / 0.41)))
        canvas.via(2, x, height, columns=columns, rows=lines)
        spans[net].append((height, max(0.6, size / 2)))

    # Metal4 straps from the capacitors into the trunks
    for net, height, start in straps:
        x = trunk_x[net]
        width = WIDE.get(net, 0.8)
        far = x + width / 2 if start < x else x - width / 2
        canvas.box("Metal4", start, height - STRAP / 2, far, height + STRAP / 2)
        columns = max(1, min(4, int((width - 0.1) / 0.41)))
        canvas.via(3, x, height, columns=columns, rows=2)
        spans[net].append((height, 0.6))

    # trunks and port labels
    for net, reached in spans.items():
        if not reached:
            raise RuntimeError(f"net {net} has no connection")
        width = WIDE.get(net, 0.8)
        x = trunk_x[net]
        low = min(height - reach for height, reach in reached)
        high = max(height + reach for height, reach in reached)
        canvas.box("Metal3", x - width / 2, low, x + width / 2, high)
        if net in PORTS:
            canvas.label(3, net, x, max(height for height, _ in reached), width=width - 0.1, height=0.8)
    return cell


def draw_resistor(canvas, ref, x, y):
    """The reference resistor lies along x; ends on rs (left) and vss (right).

    Returns the Metal2 ends and the right edge of its implant."""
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
    return ends, placed.extent("pSD")[2]


def draw_filter_resistor(canvas, size, left, x, y):
    """RF along x, its top stripe starting at (x, y), with Metal2 leads back to left.

    The head nearer the left end goes to pbias on the lower lead, the other to
    pbiasf on the upper one, so the leads never cross a riser."""
    params = {"w": f"{size['rf_w']:.3f}u", "l": f"{size['rf_l']:.3f}u", "b": str(size["rf_b"])}
    placed = canvas.pcell("rppd", params, x, y, rotation=3)
    heads = placed.boxes("Metal1")
    if len(heads) != 2:
        raise RuntimeError("RF has no two heads")
    centres = [((head[0] + head[2]) / 2, (head[1] + head[3]) / 2) for head in heads]

    # An odd count of bends leaves both heads at the left end, one above the
    # other. The lower one then jogs left of the upper one before it rises.
    (near, far) = sorted(centres)
    if abs(near[0] - far[0]) < 1.0:
        (far, near) = sorted(centres, key=lambda centre: centre[1], reverse=True)
        rise_x = {"pbias": near[0] - JOG, "pbiasf": far[0]}
    else:
        rise_x = {"pbias": near[0], "pbiasf": far[0]}

    ends = []
    for (cx, cy), net, lift in ((near, "pbias", LEAD_LOW), (far, "pbiasf", LEAD_HIGH)):
        lead = y + lift
        rise = rise_x[net]
        canvas.via(1, cx, cy)
        canvas.box("Metal2", min(rise, cx) - 0.2, cy - 0.2, max(rise, cx) + 0.2, cy + 0.2)
        canvas.box("Metal2", rise - 0.2, cy, rise + 0.2, lead)
        canvas.box("Metal2", left, lead - 0.2, rise + 0.2, lead + 0.2)
        ends.append((net, lead, 0.4))
    return ends


def draw_source_resistor(canvas, size, left, top):
    """RS along x just below top, with nsrc on its left head and vss on its right.

    Returns the Metal2 ends and the lowest y drawn."""
    width, length = size["w"], size["l"]
    placed = canvas.pcell("rppd", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": "0"},
                          left + HEAD_PAD + 1.0, top, rotation=3)
    heads = placed.boxes("Metal1")
    if len(heads) != 2:
        raise RuntimeError("the source resistor has no two heads")
    (near, far) = sorted(heads)

    # Via1 columns on each head, the outer one on Metal1 grown away from the
    # body: the kit's 0.3 um head holds a single column, too few cuts for the
    # tail current. Along the head the cuts keep only V1.c, since its long
    # sides give the 0.05 um endcap of V1.c1.
    for head, outward in ((near, -1), (far, 1)):
        centre = (head[0] + head[2]) / 2
        edge = centre + outward * ((HEAD_COLUMNS - 1) * PITCH[1] + CUT[1] / 2 + ENDCAP)
        canvas.box("Metal1", edge, head[1], centre, head[3])
        span = head[3] - head[1] - 2 * HEAD_INSET - CUT[1]
        count = int(span / PITCH[1] + 1e-6) + 1
        first = (head[1] + head[3]) / 2 - (count - 1) * PITCH[1] / 2
        for column in range(HEAD_COLUMNS):
            for order in range(count):
                canvas.centred("Via1", centre + outward * column * PITCH[1], first + order * PITCH[1],
                               CUT[1], CUT[1])

    # nsrc pad and lead at the head's middle
    middle = (near[1] + near[3]) / 2
    canvas.box("Metal2", near[0] - HEAD_PAD, near[1], near[2], near[3])
    canvas.box("Metal2", left, middle - HEAD_LEAD / 2, near[2], middle + HEAD_LEAD / 2)

    # vss pad, riser and lead back under the body
    lead = top - width - LEAD_GAP - HEAD_LEAD / 2
    canvas.box("Metal2", far[0], lead - HEAD_LEAD / 2, far[2] + HEAD_PAD, far[3])
    canvas.box("Metal2", left, lead - HEAD_LEAD / 2, far[2] + HEAD_PAD, lead + HEAD_LEAD / 2)
    return [("nsrc", middle, HEAD_LEAD), ("vss", lead, HEAD_LEAD)], lead - HEAD_LEAD / 2


def draw_split_cap(canvas, size, x, top, top_net, bottom_net):
    """CF as a column of equal MIMs hanging from top, plates led out to the left.

    One MIM may not exceed MIM_AREA, so CF is cut across its length into
    pieces that LVS merges back by area. Metal4 spines join the tabs, and one
    strap a net leaves them: the top plate's from the highest piece and the
    bottom plate's from the lowest, so neither strap crosses the other spine.
    Returns the straps and the lowest plate's y."""
    width, length = size["cf_w"], size["cf_l"]

    # Keep the count of pieces odd, because the tank-short fault finds the
    # tank halves as the only pair of equal MIMs in the cell.
    count = math.ceil(width * length / MIM_AREA)
    count += 1 - count % 2
    piece = round(length / count, 2)
    tabs = {top_net: [], bottom_net: []}
    y = top
    for _ in range(count):
        y -= piece
        for net, height, start in draw_cap(canvas, {"w": width, "l": piece}, x, y, top_net, bottom_net, side=-1):
            tabs[net].append((height, start))
        y -= CAP_GAP
    bottom = y + CAP_GAP

    # spines on the via columns of the left-hand tabs
    for net, spine in ((bottom_net, x - 2.5), (top_net, x - 5.0)):
        heights = [height for height, _ in tabs[net]]
        canvas.box("Metal4", spine - STRAP / 2, min(heights) - STRAP / 2, spine + STRAP / 2, max(heights) + STRAP / 2)
    (high, start) = max(tabs[top_net])
    (low, reach) = min(tabs[bottom_net])
    return [(top_net, high, start), (bottom_net, low, reach)], bottom


def draw_cap(canvas, size, x, y, top_net, bottom_net, side=1):
    """A MIM capacitor with both plates led out to the right (side 1) or left (-1)."""
    width, length = size["w"], size["l"]
    if length < SHORT_CAP:
        raise RuntimeError(f"a MIM {length} um long leaves no room for its top-plate tab")
    canvas.pcell("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, x, y)
    edge = x + width if side > 0 else x

    def out(distance):
        return edge + side * distance

    # tab heights; a short plate leads its bottom tab out below itself
    if length >= TALL_CAP:
        low, high = y + 1.5, y + length - 2.0
    else:
        low, high = y - 1.5, y + length / 2

    # bottom plate tab on Metal5, down to Metal4
    canvas.box("Metal5", out(-1.0), low - 1.0, out(4.0), max(low + 1.0, y))
    canvas.via(4, out(2.5), low, columns=3, rows=3)

    # top plate tab on TopMetal1, down through its own Metal5 island
    canvas.box("TopMetal1", out(-1.0), high - 1.0, out(6.5), high + 1.0)
    canvas.via(5, out(5.0), high)
    canvas.via(4, out(5.0), high, columns=2, rows=2)
    return [(bottom_net, low, out(2.0)), (top_net, high, out(4.5))]
