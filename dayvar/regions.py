# ------------------------------------------------------------------------------
# regions.py : TC regions of the varactor by bias
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from dayvar import DayvarError
from dayvar.tables import AMPLITUDE_COLUMNS, TEMPERATURES, fit_tc

# A varactor TC within this band moves the frequency by at most 5 ppm/K
# (the tc_tight row) when the varactors are half of the tank.
FLAT_PPM_K = 20.0

LABELS = ("negative", "flat", "positive")


def classify(tc_ppm_k: float) -> str:
    if tc_ppm_k > FLAT_PPM_K:
        return "positive"
    if tc_ppm_k < -FLAT_PPM_K:
        return "negative"
    return "flat"


@dataclass(frozen=True)
class Point:
    vgb:   float
    tc:    float
    curve: float
    label: str


@dataclass(frozen=True)
class Span:
    label:       str
    vgb_low:     float
    vgb_high:    float
    extreme_tc:  float
    extreme_vgb: float


def label_points(rows, process, amplitude) -> list[Point]:
    """First-order TC and label at every Vgb of the varactor table."""
    if amplitude not in AMPLITUDE_COLUMNS:
        raise DayvarError(f"no column for an amplitude of {amplitude:g} V")
    column = AMPLITUDE_COLUMNS[amplitude]
    by_bias = {}
    for row in rows:
        if row["process"] != process:
            continue
        try:
            temperature = int(row["temp_c"])
            vgb = float(row["vgb_v"])
        except ValueError:
            raise DayvarError(f"varactor table: temp_c {row['temp_c']!r} or vgb_v {row['vgb_v']!r} "
                              "is not a number") from None
        seen = by_bias.setdefault(vgb, {})
        if temperature in seen:
            raise DayvarError(f"varactor table: {process}, {temperature} C, {vgb:g} V appears twice")
        seen[temperature] = row[column]
    if not by_bias:
        raise DayvarError(f"varactor table: no rows for process {process}")

    points = []
    for vgb in sorted(by_bias):
        seen = by_bias[vgb]
        missing = [temperature for temperature in TEMPERATURES if temperature not in seen]
        if missing:
            raise DayvarError(f"varactor table: {process}, {vgb:g} V lacks {missing[0]} C")
        tc, curve = fit_tc(list(TEMPERATURES), [seen[temperature] for temperature in TEMPERATURES])
        points.append(Point(vgb, tc, curve, classify(tc)))
    return points


def spans(points) -> list[Span]:
    """Runs of one label, each with its most extreme TC: the greatest of a
    positive run, the least of a negative run, the nearest zero of a flat run."""
    found = []
    start = 0
    for index in range(1, len(points) + 1):
        if index < len(points) and points[index].label == points[start].label:
            continue
        run = points[start:index]
        label = run[0].label
        if label == "positive":
            extreme = max(run, key=lambda point: point.tc)
        elif label == "negative":
            extreme = min(run, key=lambda point: point.tc)
        else:
            extreme = min(run, key=lambda point: abs(point.tc))
        found.append(Span(label, run[0].vgb, run[-1].vgb, extreme.tc, extreme.vgb))
        start = index
    return found
