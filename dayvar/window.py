# ------------------------------------------------------------------------------
# window.py : reachable varactor bias window per signoff corner
# ------------------------------------------------------------------------------

from dayvar import DayvarError
from dayvar.regions import LABELS, classify
from dayvar.tables import AMPLITUDES, REFERENCE_C, TEMPERATURES, VARACTOR_GRID, describing_c, fit_tc

VBIAS_STEP_V = 0.05


def linear_slope(xs, ys) -> float:
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def extremes(pairs):
    """(least value, its place), (greatest value, its place) of (value, place) pairs."""
    if not pairs:
        raise DayvarError("the bias window holds no table point")
    least = min(pairs, key=lambda pair: pair[0])
    greatest = max(pairs, key=lambda pair: pair[0])
    return least, greatest


def window_rows(corners, curves, common_mode):
    rows = []
    for corner in corners:
        vcm = [common_mode[(corner.name, temperature)] for temperature in TEMPERATURES]
        vcm_ref = vcm[TEMPERATURES.index(REFERENCE_C)]
        slope = linear_slope(TEMPERATURES, vcm)
        low, high = vcm_ref - corner.vdd, vcm_ref
        inside = [vgb for vgb in VARACTOR_GRID if low <= vgb <= high]
        biases = [round(step * VBIAS_STEP_V, 6) for step in range(int(corner.vdd / VBIAS_STEP_V + 1e-9) + 1)]
        process_curves = [curves[(corner.process, temperature)] for temperature in TEMPERATURES]

        for amplitude in AMPLITUDES:
            intrinsic = []
            for vgb in inside:
                values = [describing_c(curve, vgb, amplitude) for curve in process_curves]
                intrinsic.append((fit_tc(TEMPERATURES, values)[0], vgb))
            equivalent = []
            for vbias in biases:
                values = [describing_c(curve, level - vbias, amplitude)
                          for curve, level in zip(process_curves, vcm)]
                equivalent.append((fit_tc(TEMPERATURES, values)[0], vbias))

            (tc_min, vgb_min), (tc_max, vgb_max) = extremes(intrinsic)
            (eq_min, vbias_min), (eq_max, vbias_max) = extremes(equivalent)
            present = {classify(tc) for tc, _ in intrinsic}
            regions = " ".join(label for label in LABELS if label in present)
            rows.append([corner.name, corner.process, f"{amplitude:g}", corner.vdd,
                         vcm[0], vcm_ref, vcm[-1], slope * 1e3, low, high,
                         tc_min, vgb_min, tc_max, vgb_max, eq_min, vbias_min, eq_max, vbias_max,
                         regions])
    return rows
