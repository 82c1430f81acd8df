# ------------------------------------------------------------------------------
# rows.py : transistor rows with tracks, gate buses, dummies and ties
# ------------------------------------------------------------------------------
#
# A row holds multi-finger kit transistors side by side on one active height.
# Source and drain columns drop Via1 onto Metal2 tracks that run over the
# active, one track a net. Gates are contacted above (top) or below (bottom)
# the active and joined by a Metal1 bus, which leaves on Metal2 to the left.
# Every Metal2 line of a row ends at the left edge, where the channel of
# Metal3 trunks picks it up.

import math
from dataclasses import dataclass, field

GATE_OVERHANG = 0.50
CONTACT = 0.16
CONTACT_LOW = 0.27
PAD_LOW = 0.22
PAD = 0.26
LEVEL_STEP = 0.80
LEVEL_FIRST = 0.35
TRACK_EDGE = 0.45
TRACK = 0.50
TRACK_SPACE = 0.30
DEVICE_GAP = 0.60
TIE_GAP = 1.20
TIE_HEIGHT = 1.00
GRID = 0.005


@dataclass
class Block:
    """One kit transistor: a net for each column and (net, side) for each gate."""

    length: float
    columns: list
    gates: list
    name: str = ""


@dataclass
class Row:
    kind: str                # "n" or "p"
    finger_w: float
    rail: str                # source net of the dummies and net of the tie strip
    blocks: list
    tracks: list             # nets with a Metal2 track, bottom to top
    wide: dict = field(default_factory=dict)     # track heights other than TRACK


def interleave(pattern, unit_a, unit_b):
    """Columns and gates of a two-device block from a unit pattern such as ABBA."""
    columns = [unit_a["source"]]
    gates = []
    for letter in pattern:
        unit = unit_a if letter == "A" else unit_b
        columns += [unit["drain"], unit["source"]]
        gates += [(unit["gate"], unit["side"])] * 2
    return columns, gates


def units(sequence):
    """Columns and gates of a block of two-finger units that share their sources."""
    columns = [sequence[0]["source"]]
    gates = []
    for unit in sequence:
        columns += [unit["drain"], unit["source"]]
        gates += [(unit["gate"], unit["side"])] * 2
    return columns, gates


class RowDrawer:
    def __init__(self, canvas):
        self.canvas = canvas

    def draw(self, row, x, y):
        """Draws the row with its active bottom at y; returns the Metal2 ends."""
        self.row = row
        self.y = y
        self.x_left = x - 0.01
        self.ends = []
        canvas = self.canvas
        width = row.finger_w
        model = "nmosHV" if row.kind == "n" else "pmosHV"

        # track heights
        count = len(row.tracks)
        self.track_h = {net: row.wide.get(net, TRACK) for net in row.tracks}
        self.track_y = {}
        if count == 1:
            self.track_y[row.tracks[0]] = y + width / 2
        else:
            low = y + TRACK_EDGE - TRACK / 2
            gap = (width - 2 * (TRACK_EDGE - TRACK / 2) - sum(self.track_h.values())) / (count - 1)
            # Snap the gap down to the grid, since an uneven split leaves every
            # track above the first off grid.
            gap = GRID * math.floor(gap / GRID + 1e-6)
            if gap < TRACK_SPACE:
                raise RuntimeError(f"{count} tracks leave {gap:.2f} um between them on {width} um fingers")
            for net in row.tracks:
                self.track_y[net] = low + self.track_h[net] / 2
                low += self.track_h[net] + gap
        self.track_right = {net: x for net in row.tracks}

        # devices with a dummy at each end
        placed = []
        cursor = x
        dummy = Block(row.blocks[0].length, [row.rail, row.rail], [(row.rail, "tie")], "dummy")
        for block in [dummy] + row.blocks + [dummy]:
            fingers = len(block.gates)
            params = {"w": f"{fingers * width:.3f}u", "l": f"{block.length:.3f}u", "ng": str(fingers)}
            cell = canvas.pcell(model, params, cursor, y)
            placed.append((block, cell))
            cursor = cell.extent("Activ")[2] + DEVICE_GAP
        self.right = cursor - DEVICE_GAP

        # columns onto tracks
        for block, cell in placed:
            stripes = [b for b in cell.boxes("Metal1") if b[1] <= y + 0.01 and b[3] >= y + width - 0.01]
            if len(stripes) != len(block.columns):
                raise RuntimeError(f"{block.name}: {len(stripes)} columns drawn, {len(block.columns)} named")
            for stripe, net in zip(stripes, block.columns):
                centre = (stripe[0] + stripe[2]) / 2
                track = self.track_y[net]
                canvas.centred("Metal1", centre, track, PAD, 0.40)
                canvas.via(1, centre, track)
                self.track_right[net] = max(self.track_right[net], centre + 0.25)

        # gates
        levels = {"top": 0, "bottom": 0}
        for block, cell in placed:
            gates = cell.boxes("GatPoly")
            if len(gates) != len(block.gates):
                raise RuntimeError(f"{block.name}: {len(gates)} gates drawn, {len(block.gates)} named")
            if block.name == "dummy":
                self.tie_dummy(cell, gates[0])
                continue
            for side in ("top", "bottom"):
                chosen = [g for g, (net, s) in zip(gates, block.gates) if s == side]
                nets = {net for net, s in block.gates if s == side}
                if not chosen:
                    continue
                if len(nets) != 1:
                    raise RuntimeError(f"{block.name}: one gate net a side, got {sorted(nets)}")
                self.gate_bus(chosen, nets.pop(), side, levels[side])
                levels[side] += 1

        # tracks run from the left edge to their last column
        for net in row.tracks:
            half = self.track_h[net] / 2
            canvas.box("Metal2", self.x_left, self.track_y[net] - half,
                       self.track_right[net], self.track_y[net] + half)
            self.ends.append((net, self.track_y[net], self.track_h[net]))

        # tie strip below everything, joined to the rail track at the right end
        low = y - LEVEL_FIRST - max(levels["bottom"] - 1, 0) * LEVEL_STEP - 0.20
        if levels["bottom"] == 0:
            low = y - 0.20
        tie_top = low - TIE_GAP
        tie_bottom = tie_top - TIE_HEIGHT
        tie_left = x + 0.50
        tie_right = self.right + 1.50
        tap = "ptap1" if row.kind == "n" else "ntap1"
        canvas.pcell(tap, {"w": f"{tie_right - tie_left:.3f}u", "l": f"{TIE_HEIGHT:.3f}u"},
                     tie_left, tie_bottom)
        joint = tie_right - 0.40
        middle = (tie_top + tie_bottom) / 2
        canvas.via(1, joint, middle)
        rail = self.track_y[row.rail]
        half = self.track_h[row.rail] / 2
        canvas.box("Metal2", joint - 0.25, middle, joint + 0.25, rail + half)
        canvas.box("Metal2", self.track_right[row.rail] - 0.3, rail - half, joint + 0.25, rail + half)
        self.bottom = tie_bottom
        self.top = y + width + LEVEL_FIRST + max(levels["top"] - 1, 0) * LEVEL_STEP + 0.25

        # wells, implant and thick oxide over the whole row
        boxes = [cell.extent("ThickGateOx") for _, cell in placed]
        left = min(b[0] for b in boxes)
        right = max(max(b[2] for b in boxes), tie_right + 0.40)
        canvas.box("ThickGateOx", left, tie_bottom - 0.40, right, max(b[3] for b in boxes))
        if row.kind == "p":
            canvas.box("NWell", left, tie_bottom - 0.62, right + 0.30, max(b[3] for b in boxes))
            implant = [cell.extent("pSD") for _, cell in placed]
            canvas.box("pSD", min(b[0] for b in implant), min(b[1] for b in implant),
                       max(b[2] for b in implant), max(b[3] for b in implant))
        return self.ends

    def gate_bus(self, gates, net, side, level):
        canvas = self.canvas
        y = self.y
        width = self.row.finger_w
        sign = 1 if side == "top" else -1
        edge = y + width if side == "top" else y
        pad_y = edge + sign * (PAD_LOW + PAD / 2)
        for gate in gates:
            centre = (gate[0] + gate[2]) / 2
            canvas.box("GatPoly", gate[0], edge, gate[2], edge + sign * GATE_OVERHANG)
            canvas.centred("Cont", centre, edge + sign * (CONTACT_LOW + CONTACT / 2), CONTACT, CONTACT)
            canvas.centred("Metal1", centre, pad_y, PAD, PAD)
        first = (gates[0][0] + gates[0][2]) / 2
        last = (gates[-1][0] + gates[-1][2]) / 2
        canvas.box("Metal1", first - PAD / 2, pad_y - PAD / 2, last + PAD / 2, pad_y + PAD / 2)

        # leave on Metal2 at this block's level
        canvas.via(1, first, pad_y)
        level_y = edge + sign * (LEVEL_FIRST + level * LEVEL_STEP)
        canvas.box("Metal2", first - 0.20, pad_y, first + 0.20, level_y)
        canvas.box("Metal2", self.x_left, level_y - 0.20, first + 0.20, level_y + 0.20)
        self.ends.append((net, level_y, 0.40))

    def tie_dummy(self, cell, gate):
        canvas = self.canvas
        edge = self.y + self.row.finger_w
        centre = (gate[0] + gate[2]) / 2
        canvas.box("GatPoly", gate[0], edge, gate[2], edge + GATE_OVERHANG)
        canvas.centred("Cont", centre, edge + CONTACT_LOW + CONTACT / 2, CONTACT, CONTACT)
        source = cell.boxes("Metal1")[0]
        canvas.box("Metal1", source[0], edge - 0.05, source[2], edge + PAD_LOW + PAD)
        canvas.box("Metal1", source[0], edge + PAD_LOW, centre + PAD / 2, edge + PAD_LOW + PAD)
