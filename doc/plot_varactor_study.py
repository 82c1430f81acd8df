# ------------------------------------------------------------------------------
# plot_varactor_study.py : figures of the varactor TC study
# ------------------------------------------------------------------------------

import argparse
import bisect
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter

from dayvar import DayvarError
from dayvar.regions import FLAT_PPM_K, label_points, spans
from dayvar.tables import AMPLITUDE_COLUMNS, REFERENCE_C, TEMPERATURES, fit_tc, read_table

# ==============================================================================
# Settings
# ==============================================================================

FOOTER = "python3 doc/plot_varactor_study.py (tables from python3 -m dayvar characterise)"

FIGURE_SIZE = (7.0, 4.5)
DPI         = 110

LINTHRESH_PPM_K = 100.0
TC_LIMITS       = (-250, 20000)
TC_TICKS        = (-3000, -1000, -300, -100, -50, 0, 50, 100, 300, 1000, 3000, 10000)
TC_MINOR        = (-2000, -900, -800, -700, -600, -500, -400, -200, -150,
                   -90, -80, -70, -60, -40, -30, -20, -10, 10, 20, 30, 40, 60, 70, 80, 90,
                   200, 400, 500, 600, 700, 800, 900, 2000, 4000, 5000, 6000, 7000, 8000, 9000)

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
DRIFTS_MV_K  = (1.0, 1.5)
VBIAS_STEP_V = 0.01

UNIT = "one sg13_hv_pmos finger, 10 um x 1 um"

REGION_COLOURS  = {"negative": "#cfe0f3", "flat": "#d5efd0", "positive": "#fbe0c8"}
PROCESS_COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:purple"}
AMPLITUDE_STYLES = {0.0: "-", 0.3: "--", 0.5: "-.", 0.7: ":"}

# ==============================================================================
# Tables
# ==============================================================================

def key_number(row, column, table) -> float:
    """A key column read as a number."""
    try:
        return float(row[column])
    except ValueError:
        raise DayvarError(f"{table} table: {column} = {row[column]!r} is not a number") from None


def window_row(rows, amplitude, corner) -> dict:
    """The one window row of a corner at an amplitude."""
    found = [row for row in rows
             if key_number(row, "amplitude_v", "window") == amplitude and row["corner"] == corner]
    if len(found) != 1:
        raise DayvarError(f"window table: {len(found)} rows for corner {corner} at {amplitude:g} V, "
                          "expected 1")
    return found[0]


def corner_rows(rows, amplitude) -> list[dict]:
    """One window row per corner at an amplitude, in table order."""
    found = [row for row in rows if key_number(row, "amplitude_v", "window") == amplitude]
    if not found:
        raise DayvarError(f"window table: no rows at {amplitude:g} V")
    names = [row["corner"] for row in found]
    if len(set(names)) != len(names):
        raise DayvarError(f"window table: a corner appears twice at {amplitude:g} V")
    return found


def curve(rows, process, temperature, amplitude) -> tuple[list[float], list[float]]:
    """Vgb grid and C of one process, temperature and amplitude column."""
    column = AMPLITUDE_COLUMNS[amplitude]
    points = {}
    for row in rows:
        if row["process"] != process or key_number(row, "temp_c", "varactor") != temperature:
            continue
        vgb = key_number(row, "vgb_v", "varactor")
        if vgb in points:
            raise DayvarError(f"varactor table: {process}, {temperature} C, {vgb:g} V appears twice")
        points[vgb] = row[column]
    if len(points) < 2:
        raise DayvarError(f"varactor table: fewer than two rows for {process} at {temperature} C")
    grid = sorted(points)
    return grid, [points[vgb] for vgb in grid]


def interpolate(grid, values, vgb) -> float:
    if vgb < grid[0] - 1e-9 or vgb > grid[-1] + 1e-9:
        raise DayvarError(f"Vgb = {vgb:.3f} V is outside the table ({grid[0]:g} to {grid[-1]:g} V)")
    index = min(max(bisect.bisect_right(grid, vgb) - 1, 0), len(grid) - 2)
    part = (vgb - grid[index]) / (grid[index + 1] - grid[index])
    return values[index] * (1 - part) + values[index + 1] * part

# ==============================================================================
# Equivalent TC along the bias path
# ==============================================================================

def path_vgb(vcm_ref, drift_mv_k, temperature, vbias) -> float:
    """Vgb of the varactor when the tank common mode drifts linearly."""
    return vcm_ref + drift_mv_k * 1e-3 * (temperature - REFERENCE_C) - vbias


def equivalent_tc(curves, vcm_ref, drift_mv_k, vbias) -> float:
    values = [interpolate(*curves[temperature], path_vgb(vcm_ref, drift_mv_k, temperature, vbias))
              for temperature in TEMPERATURES]
    return fit_tc(list(TEMPERATURES), values)[0]


def bias_sweep(vdd) -> list[float]:
    return [round(step * VBIAS_STEP_V, 6) for step in range(int(round(vdd / VBIAS_STEP_V)) + 1)]


def equivalent_sweep(curves, vcm_ref, drift_mv_k, vdd) -> list[tuple[float, float]]:
    """(vbias, equivalent TC) from 0 to vdd."""
    return [(vbias, equivalent_tc(curves, vcm_ref, drift_mv_k, vbias)) for vbias in bias_sweep(vdd)]


def sweep_extremes(sweep):
    """(vbias, least TC), (vbias, greatest TC) of a sweep."""
    if not sweep:
        raise DayvarError("the vbias sweep is empty")
    return min(sweep, key=lambda pair: pair[1]), max(sweep, key=lambda pair: pair[1])

# ==============================================================================
# Figure helpers
# ==============================================================================

def new_figure(title, rows=1, ratios=None):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, sharex=True,
                                gridspec_kw={"height_ratios": ratios} if ratios else None)
    figure.suptitle(title, fontsize=11)
    return figure, axes


def tc_axis(axes, label="first-order TC at 27 C (ppm/K)"):
    axes.set_yscale("symlog", linthresh=LINTHRESH_PPM_K, linscale=1.0)
    axes.yaxis.set_major_locator(FixedLocator(TC_TICKS))
    axes.yaxis.set_minor_locator(FixedLocator(TC_MINOR))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_ylabel(label)
    axes.axhline(0.0, color="0.5", linewidth=0.6)
    axes.grid(True, which="major", color="0.88", linewidth=0.6)
    axes.tick_params(labelsize=8)


def save(figure, path):
    figure.text(0.01, 0.01, FOOTER, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": FOOTER})
    plt.close(figure)
    print(f"wrote {path}")


def shade_spans(axes, found, step):
    for span in found:
        axes.axvspan(span.vgb_low - step / 2, span.vgb_high + step / 2,
                     color=REGION_COLOURS[span.label], linewidth=0, zorder=0)


def window_bars(axes, rows):
    """Reachable Vgb window of each corner as one bar per row."""
    names = []
    for position, row in enumerate(rows):
        colour = PROCESS_COLOURS.get(row["process"], "0.3")
        axes.plot([row["vgb_low_v"], row["vgb_high_v"]], [position, position],
                  color=colour, linewidth=4, solid_capstyle="butt")
        names.append(f"{row['corner']} ({row['process']})")
    axes.set_yticks(range(len(rows)), names)
    axes.set_ylim(len(rows) - 0.5, -0.5)
    axes.tick_params(labelsize=7)
    axes.grid(True, axis="x", color="0.88", linewidth=0.6)
    axes.set_ylabel("window", fontsize=8)
    axes.set_xlabel("Vgb, gate minus well (V)")

# ==============================================================================
# Figures
# ==============================================================================

def plot_cv(cv_rows, path):
    figure, axes = new_figure(f"Small-signal C of one varactor unit ({UNIT}), process tt")
    colours = plt.cm.coolwarm([index / (len(TEMPERATURES) - 1) for index in range(len(TEMPERATURES))])
    for temperature, colour in zip(TEMPERATURES, colours):
        grid, values = curve(cv_rows, "tt", temperature, 0.0)
        axes.plot(grid, values, color=colour, linewidth=1.3, label=f"{temperature} C")
    axes.set_xlabel("Vgb, gate minus well (V)")
    axes.set_ylabel("C at 2.1 GHz (fF)")
    axes.grid(True, color="0.88", linewidth=0.6)
    axes.tick_params(labelsize=8)
    axes.legend(title="temperature", fontsize=8, title_fontsize=8, loc="lower right")
    save(figure, path)


def plot_tc_tt(cv_rows, window, path):
    figure, axes = new_figure("First-order TC of the varactor unit against Vgb, process tt")
    small = label_points(cv_rows, "tt", 0.0)
    found = spans(small)
    step = small[1].vgb - small[0].vgb
    shade_spans(axes, found, step)

    curves = []
    for amplitude in AMPLITUDE_COLUMNS:
        points = small if amplitude == 0 else label_points(cv_rows, "tt", amplitude)
        name = "small signal" if amplitude == 0 else f"{amplitude:g} V amplitude"
        curves += axes.plot([point.vgb for point in points], [point.tc for point in points],
                            color="black", linestyle=AMPLITUDE_STYLES[amplitude], linewidth=1.2,
                            label=name)

    row = window_row(window, 0.0, "tt")
    edges = [axes.axvline(row[edge], color="tab:red", linestyle="--", linewidth=1.0)
             for edge in ("vgb_low_v", "vgb_high_v")]

    tc_axis(axes)
    low, high = small[0].vgb, small[-1].vgb
    axes.set_ylim(*TC_LIMITS)
    axes.set_xlim(low, high)
    axes.set_xlabel("Vgb, gate minus well (V)")

    # Legends sit in the empty corners: right of the low window edge above the
    # negative run, and under the positive run between its start and the high edge
    def fraction(vgb):
        return (vgb - low) / (high - low)

    first = axes.legend(handles=curves, fontsize=8, loc="upper left", title="TC of", title_fontsize=8,
                        bbox_to_anchor=(fraction(row["vgb_low_v"]) + 0.01, 0.99), framealpha=1)
    axes.add_artist(first)
    rising = next(span.vgb_low for span in found if span.label == "positive")
    handles = [Patch(color=REGION_COLOURS[label], label=label) for label in ("negative", "flat", "positive")]
    handles.append(edges[0])
    edges[0].set_label("window at tt")
    axes.legend(handles=handles, fontsize=8, ncol=2, loc="lower center", framealpha=1,
                bbox_to_anchor=(fraction((rising + row["vgb_high_v"]) / 2), 0.02),
                title=f"small-signal region (flat: |TC| <= {FLAT_PPM_K:g} ppm/K)", title_fontsize=8)
    save(figure, path)
    return found


def plot_tc_corners(cv_rows, window, amplitude, title, path):
    figure, (axes, bars) = new_figure(title, rows=2, ratios=(4, 1.3))
    for process in PROCESSES:
        points = label_points(cv_rows, process, amplitude)
        axes.plot([point.vgb for point in points], [point.tc for point in points],
                  color=PROCESS_COLOURS[process], linewidth=1.1, label=process)
        grid = (points[0].vgb, points[-1].vgb)
    tc_axis(axes)
    axes.set_ylim(*TC_LIMITS)
    axes.set_xlim(*grid)
    axes.legend(fontsize=8, loc="upper right", title="process", title_fontsize=8)
    axes.text(0.01, 0.97, "bars below: reachable Vgb window per corner\n(vbias 0 to vdd, from window.csv)",
              transform=axes.transAxes, ha="left", va="top", fontsize=7.5,
              bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})
    window_bars(bars, corner_rows(window, amplitude))
    save(figure, path)


def plot_equivalent(cv_rows, window, path):
    row = window_row(window, 0.0, "tt")
    drifts = ((row["dvcm_dt_mv_k"], f"core as drawn, k = {row['dvcm_dt_mv_k']:.3g} mV/K"),) \
        + tuple((drift, f"k = {drift:g} mV/K") for drift in DRIFTS_MV_K)
    colours = ("black", "tab:blue", "tab:orange")

    figure, axes = new_figure(f"Equivalent varactor TC against vbias, process tt, vdd {row['vdd_v']:g} V")
    results = []
    for amplitude in (0.0, 0.5):
        curves = {temperature: curve(cv_rows, "tt", temperature, amplitude) for temperature in TEMPERATURES}
        for (drift, name), colour in zip(drifts, colours):
            sweep = equivalent_sweep(curves, row["vcm_27_v"], drift, row["vdd_v"])
            axes.plot([vbias for vbias, _ in sweep], [tc for _, tc in sweep], color=colour,
                      linestyle=AMPLITUDE_STYLES[amplitude], linewidth=1.2)
            results.append((drift, name, amplitude, sweep_extremes(sweep)))

    tc_axis(axes, "equivalent TC at 27 C (ppm/K)")
    axes.set_ylim(-3000, 20000)
    axes.set_xlim(0, row["vdd_v"])
    axes.set_xlabel("vbias (V)")

    handles = [Line2D([], [], color=colour, label=name) for (_, name), colour in zip(drifts, colours)]
    handles += [Line2D([], [], color="0.3", linestyle=AMPLITUDE_STYLES[amplitude], label=name)
                for amplitude, name in ((0.0, "small signal"), (0.5, "0.5 V amplitude"))]
    axes.legend(handles=handles, fontsize=7.5, loc="lower left", framealpha=1, title_fontsize=7.5,
                title=f"Vgb(T) = Vcm(27 C) + k (T - 27 C) - vbias\nVcm(27 C) = {row['vcm_27_v']:.3f} V")
    save(figure, path)
    return results

# ==============================================================================
# Command line
# ==============================================================================

def report(found, results):
    print("small-signal spans at tt:")
    for span in found:
        print(f"  {span.label:8s} Vgb {span.vgb_low:+.2f} to {span.vgb_high:+.2f} V, "
              f"extreme TC {span.extreme_tc:+9.1f} ppm/K at {span.extreme_vgb:+.2f} V")
    print(f"equivalent TC at tt, vbias step {VBIAS_STEP_V * 1e3:g} mV:")
    for drift, name, amplitude, ((low_bias, low_tc), (high_bias, high_tc)) in results:
        print(f"  k {drift:5.3f} mV/K, amplitude {amplitude:g} V: "
              f"least {low_tc:+8.1f} ppm/K at {low_bias:.2f} V, "
              f"greatest {high_tc:+8.1f} ppm/K at {high_bias:.2f} V")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Figures of the varactor TC study")
    parser.add_argument("--tables", default=ROOT / "tables", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "plots", type=Path)
    args = parser.parse_args(argv)
    try:
        cv_rows = read_table(args.tables / "varactor_cv.csv", "varactor_cv")
        window = read_table(args.tables / "window.csv", "window")

        # Window rows are looked up first so that a short window table writes no figure
        window_row(window, 0.0, "tt")
        corner_rows(window, 0.0)
        corner_rows(window, 0.5)

        args.out.mkdir(parents=True, exist_ok=True)
        plot_cv(cv_rows, args.out / "cv_tt.png")
        found = plot_tc_tt(cv_rows, window, args.out / "tc_tt.png")
        plot_tc_corners(cv_rows, window, 0.0, "Small-signal first-order TC of the varactor unit, "
                        "five processes", args.out / "tc_corners.png")
        plot_tc_corners(cv_rows, window, 0.5, "First-order TC of the varactor unit at 0.5 V amplitude, "
                        "five processes", args.out / "tc_amplitude_corners.png")
        results = plot_equivalent(cv_rows, window, args.out / "equivalent_tt.png")
    except DayvarError as error:
        print(f"plot_varactor_study: {error}", file=sys.stderr)
        return 2
    report(found, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
