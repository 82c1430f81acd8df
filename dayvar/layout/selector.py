# ------------------------------------------------------------------------------
# selector.py : layout of the tap selector
# ------------------------------------------------------------------------------

from dayvar.layout.core import centroid
from dayvar.layout.geometry import Canvas
from dayvar.layout.rows import Block, Row, RowDrawer, interleave
from dayvar.selector import BITS, PORTS, RAIL, buffered, check_sizes, inverted, inverters, switches

ROW_GAP      = 3.0
ROW_HEADROOM = 3.0
TRUNK_GAP    = 1.0
TRUNK_WIDTH  = 0.8
CHANNEL_LEFT = 1.0
ROWS_MARGIN  = 2.0
INTERNAL     = ([net for bit in range(BITS) for net in (inverted(bit), buffered(bit))]
                + [f"pair{index}" for index in range(4)] + [f"quad{index}" for index in range(2)])
TRUNK_ORDER  = PORTS + INTERNAL


def pass_rows(part):
    """One PMOS row for each pair of switches that share an output node."""
    pairs = {}
    for _, _, output, source, gate in switches():
        pairs.setdefault(output, []).append((source, gate))
    rows = []
    for output, ((even, even_gate), (odd, odd_gate)) in pairs.items():
        a = {"source": output, "drain": even, "gate": even_gate, "side": "bottom"}
        b = {"source": output, "drain": odd, "gate": odd_gate, "side": "top"}
        columns, gates = interleave(centroid(part["pass_fingers"] // 2), a, b)
        block = Block(part["pass_l"], columns, gates, f"pass_{output}")
        tracks = list(dict.fromkeys([RAIL, output, even, odd]))
        rows.append(Row("p", part["pass_w"], RAIL, [block], tracks))
    return rows


def inverter_rows(part):
    """Each bit's two inverters: a PMOS row on the rail and an NMOS row on vss."""
    pmos, nmos = [], []
    found = inverters()
    for bit in range(BITS):
        (first, pin, low), (second, _, high) = found[2 * bit: 2 * bit + 2]
        sides = (("p", RAIL, part["inverter_pmos_w"], part["inverter_pmos_l"], pmos),
                 ("n", "vss", part["inverter_nmos_w"], part["inverter_nmos_l"], nmos))
        for kind, rail, width, length, rows in sides:
            blocks = [Block(length, [rail, low], [(pin, "top")], f"{first}_{kind}"),
                      Block(length, [rail, high], [(low, "bottom")], f"{second}_{kind}")]
            rows.append(Row(kind, width, rail, blocks, [rail, low, high]))
    return pmos + nmos


def draw_selector(layout, sizes):
    part = check_sizes(sizes)
    cell = layout.create_cell("selector")
    canvas = Canvas(layout, cell)

    # channel of Metal3 trunks on the left
    trunk_x = {}
    cursor = CHANNEL_LEFT
    for net in TRUNK_ORDER:
        trunk_x[net] = cursor + TRUNK_WIDTH / 2
        cursor += TRUNK_WIDTH + TRUNK_GAP
    rows_left = cursor + ROWS_MARGIN

    # rows from the top down, the wells of the PMOS rows together
    ends = []
    floor = None
    for row in pass_rows(part) + inverter_rows(part):
        y = 0.0 if floor is None else floor - ROW_GAP - row.finger_w - ROW_HEADROOM
        drawer = RowDrawer(canvas)
        ends += drawer.draw(row, rows_left, y)
        floor = drawer.bottom

    # Metal2 ends into the trunks
    spans = {net: [] for net in TRUNK_ORDER}
    for net, height, size in ends:
        x = trunk_x[net]
        canvas.box("Metal2", x - TRUNK_WIDTH / 2, height - size / 2, rows_left, height + size / 2)
        lines = max(1, min(3, int((size - 0.1) / 0.41)))
        canvas.via(2, x, height, columns=1, rows=lines)
        spans[net].append((height, max(0.6, size / 2)))

    # trunks and port labels
    for net, reached in spans.items():
        if not reached:
            raise RuntimeError(f"net {net} has no connection")
        x = trunk_x[net]
        low = min(height - reach for height, reach in reached)
        high = max(height + reach for height, reach in reached)
        canvas.box("Metal3", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        if net in PORTS:
            canvas.label(3, net, x, max(height for height, _ in reached), width=TRUNK_WIDTH - 0.1, height=0.8)
    return cell
