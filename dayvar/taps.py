# ------------------------------------------------------------------------------
# taps.py : divider taps placed by the corner picks
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from dayvar import DayvarError
from dayvar.authority import REACH, number, records

CODES            = 8
PICK_MARGIN_PPM  = 5.0     # a corner's pick over the least box TC it can reach
NEIGHBOUR_PPM    = 10.0    # box TC at tt between the tt pick and the taps next to it
NEIGHBOUR_AIM    = 8.0     # where those taps are placed, under the limit by the grid's loss
RATIO_GRID       = 0.0005  # tap ratios are multiples of this
LEAST_STEP       = 0.002   # least ratio between two taps
SEARCH_SPAN      = 0.1     # V either side of a root searched for the least box TC


@dataclass
class CornerTaps:
    """One corner's predicted box TC and equivalent TC against vbias."""
    name:   str
    vdd:    float
    box:    object          # box(bias) in ppm/K
    tc:     object          # tc(bias), the equivalent varactor TC in ppm/K
    roots:  tuple           # biases where the Taylor requirement is met
    least:  tuple = None    # (ratio, box) of the least box TC within the reach
    tank:   object = None   # tank(bias), the Taylor tank whose source lies nearest


def on_grid(ratio) -> float:
    return round(round(ratio / RATIO_GRID) * RATIO_GRID, 6)


def least_box(corner) -> tuple:
    """(ratio, box) of the least predicted box TC near the roots and within
    the divider's reach; the lower ratio on a tie."""
    low, high = REACH
    best = None
    for root in corner.roots:
        start = on_grid(max(low, (root - SEARCH_SPAN) / corner.vdd))
        end = on_grid(min(high, (root + SEARCH_SPAN) / corner.vdd))
        steps = int(round((end - start) / RATIO_GRID))
        for index in range(steps + 1):
            ratio = on_grid(start + index * RATIO_GRID)
            box = corner.box(ratio * corner.vdd)
            if best is None or (box, ratio) < best:
                best = (box, ratio)
    if best is None:
        raise DayvarError(f"{corner.name}: no root of the Taylor requirement inside the divider's reach")
    return best[1], best[0]


def outward(corner, ratio, direction) -> float:
    """The farthest grid ratio from a pick, in one direction, up to which the
    box TC at the corner stays within NEIGHBOUR_AIM of the pick's."""
    low, high = REACH
    centre = corner.box(ratio * corner.vdd)
    last = None
    step = 1
    while True:
        candidate = on_grid(ratio + direction * step * RATIO_GRID)
        if not low <= candidate <= high or abs(corner.box(candidate * corner.vdd) - centre) > NEIGHBOUR_AIM:
            return last
        last = candidate
        step += 1


def place(corners, typical) -> list[float]:
    """Tap ratios, ascending: each corner's least box TC, the taps next to the
    tt pick, and the rest in the widest gaps."""
    by_name = {corner.name: corner for corner in corners}
    if typical not in by_name:
        raise DayvarError(f"no corner named {typical} among the tap picks")
    for corner in corners:
        corner.least = least_box(corner)

    # One tap a corner, or one shared by corners whose least lie closer
    # than a step where it keeps each within its margin
    ratios, groups = [], []
    for corner in sorted(corners, key=lambda corner: (corner.least[0], corner.name)):
        if groups and corner.least[0] - groups[-1][-1].least[0] < LEAST_STEP:
            groups[-1].append(corner)
        else:
            groups.append([corner])
    for group in groups:
        if len(group) == 1:
            ratios.append(group[0].least[0])
            continue
        low, high = group[0].least[0], group[-1].least[0]
        steps = int(round((high - low) / RATIO_GRID))
        shared = min((max(corner.box(ratio * corner.vdd) - corner.least[1] for corner in group), ratio)
                     for ratio in (on_grid(low + index * RATIO_GRID) for index in range(steps + 1)))
        if shared[0] > PICK_MARGIN_PPM:
            names = ", ".join(corner.name for corner in group)
            raise DayvarError(f"taps: the least box TCs of {names} lie within {LEAST_STEP:g} of vdd, and a shared "
                              f"tap leaves one of them {shared[0]:.2f} ppm/K over its least")
        ratios.append(shared[1])
    if any(above - below < LEAST_STEP for below, above in zip(ratios, ratios[1:])):
        raise DayvarError(f"taps: the corner picks at {', '.join(f'{ratio:.4f}' for ratio in ratios)} of vdd "
                          f"do not leave {LEAST_STEP:g} of vdd between taps")

    # Taps next to the tt pick
    pick = min(ratios, key=lambda ratio: (abs(ratio - by_name[typical].least[0]), ratio))
    for direction in (-1, 1):
        side = [ratio for ratio in ratios if (ratio - pick) * direction > 0]
        limit = outward(by_name[typical], pick, direction)
        if limit is None or abs(limit - pick) < LEAST_STEP:
            raise DayvarError(f"taps: the box TC at {typical} rises by more than {NEIGHBOUR_AIM:g} ppm/K "
                              f"within {LEAST_STEP:g} of vdd of its pick at {pick:.4f}")
        if side and abs(min(side, key=lambda ratio: abs(ratio - pick)) - pick) <= abs(limit - pick):
            continue
        ratios.append(limit)
    ratios.sort()
    if len(ratios) > CODES:
        raise DayvarError(f"taps: the corner picks and the taps next to the {typical} pick need "
                          f"{len(ratios)} taps, more than {CODES}")

    # The rest halve the widest gaps
    while len(ratios) < CODES:
        if len(ratios) < 2:
            raise DayvarError("taps: fewer than two taps to fill between")
        gap, low = max((high - low, low) for low, high in zip(ratios, ratios[1:]))
        middle = on_grid(low + gap / 2)
        if middle - low < LEAST_STEP or low + gap - middle < LEAST_STEP:
            raise DayvarError(f"taps: no gap of {2 * LEAST_STEP:g} of vdd is left for tap {len(ratios)}")
        ratios = sorted(ratios + [middle])
    return ratios


def picks(ratios, corners) -> dict:
    """The code of the least predicted box TC at each corner; the lower code on a tie."""
    return {corner.name: min(range(len(ratios)), key=lambda code: (corner.box(ratios[code] * corner.vdd), code))
            for corner in corners}


def judge(ratios, corners, typical) -> dict:
    """Rule 7 on placed taps; returns the picks, or raises naming the first miss."""
    if len(ratios) != CODES:
        raise DayvarError(f"taps: {len(ratios)} taps, the selector has {CODES}")
    low, high = REACH
    for code, ratio in enumerate(ratios):
        if not low <= ratio <= high:
            raise DayvarError(f"taps: tap {code} at {ratio:.4f} of vdd is outside the reach of {low:g} to {high:g}")
    for code, (below, above) in enumerate(zip(ratios, ratios[1:])):
        if above - below < LEAST_STEP - 1e-9:
            raise DayvarError(f"taps: taps {code} and {code + 1} lie {above - below:.4f} of vdd apart, "
                              f"less than {LEAST_STEP:g}")
    chosen = picks(ratios, corners)
    for corner in corners:
        if corner.least is None:
            corner.least = least_box(corner)
        box = corner.box(ratios[chosen[corner.name]] * corner.vdd)
        if box - corner.least[1] > PICK_MARGIN_PPM:
            raise DayvarError(f"taps: the best tap of {corner.name} (code {chosen[corner.name]}) has a predicted "
                              f"box TC of {box:.2f} ppm/K, more than {PICK_MARGIN_PPM:g} ppm/K over the least "
                              f"of {corner.least[1]:.2f} ppm/K at {corner.least[0]:.4f} of vdd")
    tt = next(corner for corner in corners if corner.name == typical)
    code = chosen[typical]
    centre = tt.box(ratios[code] * tt.vdd)
    for other in (code - 1, code + 1):
        if 0 <= other < len(ratios):
            step = abs(tt.box(ratios[other] * tt.vdd) - centre)
            if step > NEIGHBOUR_PPM:
                raise DayvarError(f"taps: tap {other} differs from the {typical} pick (code {code}) by "
                                  f"{step:.2f} ppm/K of predicted box TC at {typical}, more than "
                                  f"{NEIGHBOUR_PPM:g} ppm/K")
    return chosen

# ==============================================================================
# Tap table
# ==============================================================================

def columns(names) -> tuple:
    return (("code", "ratio") + tuple(f"vbias_{name}_v" for name in names)
            + tuple(f"eq_tc_{name}_ppm_k" for name in names)
            + tuple(f"box_{name}_ppm_k" for name in names) + ("picked_by",))


def write_taps(path, command, ratios, corners, chosen) -> None:
    names = [corner.name for corner in corners]
    lines = [f"# Generated by '{command}'; do not edit. Tap ratios of vdd, code 0 lowest; equivalent "
             "varactor TC and box TC are predictions of the Taylor step",
             ",".join(columns(names))]
    for code, ratio in enumerate(ratios):
        fields = [str(code), f"{ratio:.4f}"]
        fields += [f"{ratio * corner.vdd:.4f}" for corner in corners]
        fields += [f"{corner.tc(ratio * corner.vdd):.1f}" for corner in corners]
        fields += [f"{corner.box(ratio * corner.vdd):.2f}" for corner in corners]
        fields.append(" ".join(name for name in names if chosen[name] == code) or "-")
        lines.append(",".join(fields))
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass(frozen=True)
class TapRow:
    code:      int
    ratio:     float
    vbias:     dict
    tc:        dict
    box:       dict
    picked_by: tuple


def read_taps(path, names) -> list[TapRow]:
    """Rows of a tap table with the corners given, in code order."""
    path = Path(path)
    expected = columns(names)
    rows = []
    for line, fields in records(path, expected, "the tap table"):
        values = [number(field, path, line, name) for field, name in zip(fields[1:-1], expected[1:-1])]
        if fields[0].strip() != str(len(rows)):
            raise DayvarError(f"{path}:{line}: code {fields[0]!r} where {len(rows)} was expected")
        count = len(names)
        picked = tuple(fields[-1].split()) if fields[-1].strip() != "-" else ()
        unknown = [name for name in picked if name not in names]
        if unknown or not fields[-1].strip():
            raise DayvarError(f"{path}:{line}: picked_by names {fields[-1]!r}, not corners or '-'")
        rows.append(TapRow(len(rows), values[0], dict(zip(names, values[1:1 + count])),
                           dict(zip(names, values[1 + count:1 + 2 * count])),
                           dict(zip(names, values[1 + 2 * count:])), picked))
    if len(rows) != CODES:
        raise DayvarError(f"{path}: {len(rows)} codes, expected {CODES}")
    for name in names:
        holders = [row.code for row in rows if name in row.picked_by]
        if len(holders) != 1:
            raise DayvarError(f"{path}: {name} is picked by {len(holders)} codes, expected one")
    if any(not math.isfinite(row.ratio) or not 0 < row.ratio < 1 for row in rows):
        raise DayvarError(f"{path}: a tap ratio lies outside 0 to 1")
    return rows


def picked(rows, name) -> TapRow:
    return next(row for row in rows if name in row.picked_by)
