# ------------------------------------------------------------------------------
# divider.py : layout of the rppd bias divider
# ------------------------------------------------------------------------------

from dayvar.divider import pieces
from dayvar.layout.geometry import PAD, Canvas

COLUMN_PITCH  = 3.0
STUB          = 0.4
TRACK         = 0.4
TRACK_SPACE   = 0.4
CHANNEL_GAP   = 1.0
LINK          = 0.6
LINK_GAP      = 1.0
PIN_ROOM      = 4.0
PIN_LENGTH    = 0.8
TIE           = 1.0
TIE_GAP       = 0.8
GRID          = 0.005
HALF_PAD      = PAD[1] / 2

TAP_PORTS = [f"d{code}" for code in range(8)]


def snap(value):
    return round(round(value / GRID) * GRID, 6)

# ==============================================================================
# Placement
# ==============================================================================

def columns(chain):
    """Segment of each column, left to right, without the dummies.

    Every segment puts half its pieces at mirrored places on either side of
    the centre, so its centroid is the row's. The odd piece of each segment
    goes into the middle, the largest nearest the centre."""
    counts = {}
    length = {}
    for piece in chain:
        counts[piece.segment] = counts.get(piece.segment, 0) + 1
        length[piece.segment] = piece.l

    singles = sorted((segment for segment, count in counts.items() if count % 2),
                     key=lambda segment: (-length[segment], segment))
    middle = []
    for order, segment in enumerate(singles):
        if order % 2:
            middle.insert(0, segment)
        else:
            middle.append(segment)

    # pairs spread evenly outwards, each segment over the whole half
    pairs = []
    for segment, count in counts.items():
        share = count // 2
        pairs += [((index + 0.5) / share, segment) for index in range(share)]
    outward = [segment for _, segment in sorted(pairs)]
    return list(reversed(outward)) + middle + outward


def placed_chain(chain):
    """(column, piece) for every active piece; each segment fills its columns left to right."""
    layout = columns(chain)
    queues = {}
    for piece in chain:
        queues.setdefault(piece.segment, []).append(piece)
    found = []
    for column, segment in enumerate(layout):
        found.append((column, queues[segment].pop(0)))
    return found

# ==============================================================================
# Channels
# ==============================================================================

def pack(spans):
    """Track number of each net, nearest the row first; spans are (net, left, right)."""
    ends = []
    tracks = {}
    for net, left, right in sorted(spans, key=lambda span: (span[1], span[0])):
        for number, end in enumerate(ends):
            if end + TRACK_SPACE <= left:
                ends[number] = right
                tracks[net] = number
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def draw_divider(layout, sizes):
    cell = layout.create_cell("divider")
    canvas = Canvas(layout, cell)

    every = pieces(sizes)
    chain = [piece for piece in every if piece.segment >= 0]
    dummies = [piece for piece in every if piece.segment < 0]
    height = max(piece.l for piece in every)

    # upright pieces centred on one height, with the end dummies
    row = [(column + 1, piece) for column, piece in placed_chain(chain)]
    row = [(0, dummies[0])] + row + [(len(chain) + 1, dummies[1])]
    heads = {}
    for column, piece in row:
        x = column * COLUMN_PITCH
        y = snap((height - piece.l) / 2)
        drawn = canvas.pcell("rppd", {"w": f"{piece.w:.3f}u", "l": f"{piece.l:.3f}u", "b": "0"}, x, y)
        boxes = drawn.boxes("Metal1")
        if len(boxes) != 2:
            raise RuntimeError(f"{piece.name}: the rppd has no two heads")
        heads[piece.name] = sorted(boxes, key=lambda box: box[1])
    row_left = -LINK_GAP - LINK / 2
    row_right = (len(chain) + 1) * COLUMN_PITCH + dummies[1].w + LINK_GAP + LINK / 2

    # Piece k of the chain runs from node k to node k + 1, so a node is
    # below the row for even k and above it for odd k, and every net keeps
    # to one channel.
    order = {piece.name: index for index, piece in enumerate(chain)}
    reach = {"bottom": {}, "top": {}}
    for column, piece in row:
        if piece.segment < 0:
            continue
        index = order[piece.name]
        low, high = (piece.a, piece.b) if index % 2 == 0 else (piece.b, piece.a)
        bottom, top = heads[piece.name]
        centre = (bottom[0] + bottom[2]) / 2
        reach["bottom"].setdefault(low, []).append((centre, bottom))
        reach["top"].setdefault(high, []).append((centre, top))

    # Metal2 tracks, taps out to the right edge for the selector and
    # supplies to the left
    ceiling = max(top[3] for _, top in heads.values())
    floor = min(bottom[1] for bottom, _ in heads.values())
    left_edge = row_left - PIN_ROOM
    right_edge = row_right + PIN_ROOM
    track_y = {}
    for side, nets in reach.items():
        spans = []
        for net, found in nets.items():
            left = min(centre for centre, _ in found) - HALF_PAD
            right = max(centre for centre, _ in found) + HALF_PAD
            if net in TAP_PORTS:
                right = right_edge
            if net in ("vdd", "vss"):
                left = left_edge
            if net == "vss":
                right = max(right, row_right + HALF_PAD)
            spans.append((net, left, right))
        tracks = pack(spans)
        for net, left, right in spans:
            offset = CHANNEL_GAP + TRACK / 2 + tracks[net] * (TRACK + TRACK_SPACE)
            if side == "top":
                centre_y = ceiling + offset
            else:
                centre_y = floor - offset
            centre_y = snap(centre_y)
            track_y[side, net] = centre_y
            canvas.box("Metal2", left, centre_y - TRACK / 2, right, centre_y + TRACK / 2)
            if net in TAP_PORTS:
                canvas.label(2, net, right - PIN_LENGTH / 2, centre_y, width=PIN_LENGTH, height=TRACK)
            elif net in ("vdd", "vss"):
                canvas.label(2, net, left + PIN_LENGTH / 2, centre_y, width=PIN_LENGTH, height=TRACK)

    # Metal1 stubs from the heads out to their tracks
    for side, nets in reach.items():
        for net, found in nets.items():
            y = track_y[side, net]
            for centre, head in found:
                edge = head[1] if side == "top" else head[3]
                canvas.box("Metal1", centre - STUB / 2, edge, centre + STUB / 2,
                           y + (HALF_PAD if side == "top" else -HALF_PAD))
                canvas.via(1, centre, y)

    # Dummies: both heads on a Metal1 link down to the vss track and a
    # substrate tie below the channel. The tie makes vss the bulk of every
    # piece, as in the schematic.
    if ("bottom", "vss") not in track_y:
        raise RuntimeError("vss has no track below the row")
    vss_y = track_y["bottom", "vss"]
    lowest = min(y for (side, _), y in track_y.items() if side == "bottom")
    tie_top = snap(lowest - TRACK / 2 - TIE_GAP)
    for (column, piece), link_x in ((row[0], row_left), (row[-1], row_right)):
        bottom, top = heads[piece.name]
        canvas.box("Metal1", link_x - LINK / 2, tie_top - TIE / 2, link_x + LINK / 2, top[3])
        for head in (bottom, top):
            canvas.box("Metal1", min(link_x, head[0]), head[1], max(link_x, head[2]), head[3])
        canvas.via(1, link_x, vss_y)
        canvas.pcell("ptap1", {"w": f"{TIE:.3f}u", "l": f"{TIE:.3f}u"}, snap(link_x - TIE / 2), tie_top - TIE)
    return cell
