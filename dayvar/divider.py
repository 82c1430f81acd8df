# ------------------------------------------------------------------------------
# divider.py : rppd pieces of the bias divider
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from dayvar import DayvarError
from dayvar.netlist import HEADER, render
from dayvar.size import rppd_ohm

TAPS            = 8
PIECE_LIMIT_OHM = 4000.0
DUMMIES         = 2

# rppd PCell of the kit: grid and least width and length, um
GRID_UM         = 0.005
W_MIN_UM        = 0.5
L_MIN_UM        = 0.5

# spread of the head resistance against the sheet, both ways
HEAD_SPREAD     = 0.30


@dataclass(frozen=True)
class Piece:
    name: str
    a: str
    b: str
    w: float
    l: float
    segment: int        # -1 for a dummy


@dataclass(frozen=True)
class Segment:
    low: str
    high: str
    target_ohm: float
    pieces: int
    l: float


def node(code):
    if code < 0:
        return "vss"
    if code >= TAPS:
        return "vdd"
    return f"d{code}"


def section(sizes) -> dict:
    if not isinstance(sizes, dict) or not isinstance(sizes.get("divider"), dict):
        raise DayvarError("sizes: section [divider] is missing or not a table")
    divider = sizes["divider"]
    for key in [f"tap{code}" for code in range(TAPS)] + ["w", "r_total"]:
        value = divider.get(key)
        if value is None:
            raise DayvarError(f"sizes: missing key divider.{key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DayvarError(f"sizes: divider.{key} = {value!r} is not a number")

    taps = [float(divider[f"tap{code}"]) for code in range(TAPS)]
    if not all(0.0 < tap < 1.0 for tap in taps):
        raise DayvarError("sizes: divider taps must lie between 0 and 1 of vdd")
    if any(above <= below for below, above in zip(taps, taps[1:])):
        raise DayvarError("sizes: divider taps must rise with the code")
    if divider["w"] < W_MIN_UM:
        raise DayvarError(f"sizes: divider.w = {divider['w']} um is below the kit's {W_MIN_UM} um")
    if divider["r_total"] <= 0:
        raise DayvarError(f"sizes: divider.r_total = {divider['r_total']} ohm is not positive")
    return divider


def taps_of(sizes) -> list[float]:
    divider = section(sizes)
    return [float(divider[f"tap{code}"]) for code in range(TAPS)]


def on_grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


def body_ohm_per_um(width):
    return rppd_ohm(width, 1.0) - rppd_ohm(width, 0.0)


def length_of(width, ohm):
    """Drawn length of one straight rppd of the given resistance, heads included."""
    return on_grid((ohm - rppd_ohm(width, 0.0)) / body_ohm_per_um(width))

# ==============================================================================
# Segments and pieces
# ==============================================================================

def segments(sizes) -> list[Segment]:
    divider = section(sizes)
    width, total = float(divider["w"]), float(divider["r_total"])
    bounds = [0.0] + taps_of(sizes) + [1.0]

    found = []
    for code in range(TAPS + 1):
        target = (bounds[code + 1] - bounds[code]) * total
        count = max(1, math.ceil(target / PIECE_LIMIT_OHM - 1e-9))
        length = length_of(width, target / count)
        low, high = node(code - 1), node(code)
        if length < L_MIN_UM - 1e-9:
            raise DayvarError(f"divider: {low} to {high} needs {target:.0f} ohm, a {length:.3f} um rppd "
                              f"of {width:g} um, shorter than the kit's {L_MIN_UM} um")
        found.append(Segment(low, high, target, count, length))
    return found


def pieces(sizes) -> list[Piece]:
    """Active pieces from vss up to vdd, then the dummies on vss."""
    width = float(section(sizes)["w"])
    chain = []
    for code, segment in enumerate(segments(sizes)):
        for index in range(segment.pieces):
            a = segment.low if index == 0 else f"s{code}_{index}"
            b = segment.high if index == segment.pieces - 1 else f"s{code}_{index + 1}"
            chain.append(Piece(f"xr{code}_{index}", a, b, width, segment.l, code))

    # Each dummy is as long as the longest piece, so that it shades the row
    # ends the whole height.
    longest = max(piece.l for piece in chain)
    dummies = [Piece(f"xrdummy_{index}", "vss", "vss", width, longest, -1) for index in range(DUMMIES)]
    return chain + dummies

# ==============================================================================
# Ratios
# ==============================================================================

def piece_ohm(piece, head_scale=1.0):
    heads = rppd_ohm(piece.w, 0.0)
    return rppd_ohm(piece.w, piece.l) + (head_scale - 1.0) * heads


def realised(sizes, head_scale=1.0) -> list[float]:
    """Tap ratios of the drawn pieces, with the heads scaled against the sheet."""
    active = [piece for piece in pieces(sizes) if piece.segment >= 0]
    per_segment = [0.0] * (TAPS + 1)
    for piece in active:
        per_segment[piece.segment] += piece_ohm(piece, head_scale)
    total = sum(per_segment)
    return [sum(per_segment[:code + 1]) / total for code in range(TAPS)]


def head_shifts(sizes) -> dict[float, list[float]]:
    """Shift of each tap ratio at heads HEAD_SPREAD above and below nominal."""
    nominal = realised(sizes)
    shifts = {}
    for scale in (1.0 + HEAD_SPREAD, 1.0 - HEAD_SPREAD):
        shifts[scale] = [moved - base for moved, base in zip(realised(sizes, scale), nominal)]
    return shifts


def worst_head_shift(sizes) -> float:
    return max(abs(shift) for shifts in head_shifts(sizes).values() for shift in shifts)


# ==============================================================================
# Netlist
# ==============================================================================

def render_divider(sizes) -> str:
    return render("divider.spice.j2", HEADER, pieces=pieces(sizes), segments=segments(sizes), **sizes)
