# ------------------------------------------------------------------------------
# extraction_gap.py : tc bench on the extracted core and the schematic
# ------------------------------------------------------------------------------
#
# Run from the project's root after the build views and
# 'signoff extract signoff/lcosc.toml lcosc_core':
#   python3 doc/runs/extraction_gap.py > doc/runs/extraction_gap.txt
# --corners runs some corners alone; --report then judges the runs that the
# scratch folders hold, without running ngspice, and prints the report.

import argparse
import sys
import time
from dataclasses import replace

from dayvar import ROOT, DayvarError, ngspice
from dayvar.authority import box_ppm, slope_ppm, zero_crossing
from dayvar.characterise import load_corners
from dayvar.taps import read_taps
from dayvar.frequency import read_trace, settle_held
from dayvar.tc import (LIMITS, OPEN_NS, START_TABLE, TAPS, TEMPERATURES, Point, corner_settings, corrected,
                       merge_fingers, read_start, run_bench, start_of, step_of)

SCRATCH   = ROOT / "build" / "extraction_gap"
EXTRACTED = ROOT / "build" / "extracted" / "lcosc_core.spice"
CELLS     = ("divider", "selector", "lcosc")
SLOPE_AT  = (-20.0, 27.0, 120.0)
WORKERS   = 3
REPORT_ONLY = False

# Picked code and its neighbours
CORNERS = {"tt":       (4, (3, 5)),
           "slow_hot": (7, (5, 6))}

# ==============================================================================
# Netlists
# ==============================================================================

def schematic_text() -> str:
    return "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("lcosc_core", *CELLS))


def extracted_text() -> str:
    if not EXTRACTED.is_file():
        raise DayvarError(f"{EXTRACTED}: no extracted core; run 'signoff extract signoff/lcosc.toml lcosc_core'")
    return EXTRACTED.read_text() + "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)


def extracted_setting(setting):
    """The schematic setting with the drawn core in place of its schematic."""
    folder = SCRATCH / "extracted" / setting.corner
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "merged.spice"
    netlist.write_text(merge_fingers(extracted_text())[0])
    return replace(setting, netlist=netlist, folder=folder)


def mos_lines(text) -> int:
    return sum(1 for line in text.splitlines()
               if line.split()[:1] and line.split()[0].lower().startswith("x") and len(line.split()) > 5
               and line.split()[5].startswith("sg13_"))

# ==============================================================================
# Runs
# ==============================================================================

def bench(setting, label, code, table, temperatures):
    """Points of one tap, or the error that stopped its runs."""
    if code != setting.code:
        setting = replace(setting, code=code, folder=setting.folder / f"code{code}")
    try:
        if REPORT_ONLY:
            return read_bench(setting, table, temperatures)
        return run_bench(setting, table, temperatures=temperatures, workers=WORKERS)
    except DayvarError as error:
        return DayvarError(f"{label} netlist, code {code}, {error}")


def read_bench(setting, table, temperatures) -> list:
    """Points judged from the last stop count that each run's folder holds."""
    points = []
    for temperature in temperatures:
        folders = sorted((setting.folder / f"t{temperature:g}").glob("p*"), key=lambda path: int(path.name[1:]))
        if not folders:
            raise DayvarError(f"{setting.corner} at {temperature:g} C: no run in {setting.folder}")
        folder = folders[-1]
        ngspice.check_log((folder / "deck.log").read_text(), temperature, folder / "deck.sp")
        tau = start_of(table, setting.corner, temperature).tau_s
        try:
            found = settle_held(read_trace(folder / "wave.txt"), OPEN_NS * 1e-9, tau)
        except DayvarError as error:
            raise DayvarError(f"{setting.corner} at {temperature:g} C: {error}") from None
        points.append(Point(temperature, corrected(found.frequency_hz, step_of(setting)), found.frequency_hz,
                            found.swing_vpp, found.idd_ma, found.vbias, tau))
    return points


def slope_of(points):
    if isinstance(points, DayvarError):
        return points
    chosen = [point for point in points if point.temperature in SLOPE_AT]
    return slope_ppm([point.temperature for point in chosen], [point.f_hz for point in chosen])


def study(setting, label, neighbours, table, ratios) -> dict:
    """Pick at every temperature, its neighbours at the slope temperatures."""
    result = {"code": setting.code}
    pick = bench(setting, label, setting.code, table, TEMPERATURES)
    if isinstance(pick, DayvarError):
        result["pick"] = pick
    else:
        temperatures = [point.temperature for point in pick]
        frequencies = [point.f_hz for point in pick]
        result["pick"] = {"f27":   frequencies[temperatures.index(27.0)],
                          "box":   box_ppm(temperatures, frequencies),
                          "slope": slope_ppm(temperatures, frequencies)}

    # Slope at each of the three taps
    codes = sorted((setting.code, *neighbours))
    slopes = {}
    for code in codes:
        points = pick if code == setting.code else bench(setting, label, code, table, SLOPE_AT)
        slopes[code] = slope_of(points)
    result["slopes"] = slopes

    # Zero-slope bias between them
    if any(isinstance(slope, DayvarError) for slope in slopes.values()):
        result["zeros"] = "no figure, a tap's runs failed"
    else:
        biases = [ratios[code] * setting.vdd for code in codes]
        result["zeros"] = (zero_crossing(biases, [slopes[code] for code in codes])
                           or f"no zero between codes {codes[0]} and {codes[-1]}")
    return result

# ==============================================================================
# Report
# ==============================================================================

def figure(value, form, errors) -> str:
    """The value, or a numbered reference to its error under the table."""
    if not isinstance(value, DayvarError):
        return f"{value:{form}}"
    if str(value) not in errors:
        errors.append(str(value))
    return f"error {errors.index(str(value)) + 1}"


def zero_text(zeros, vdd) -> str:
    if isinstance(zeros, str):
        return zeros
    return ", ".join(f"{bias:.4f} V ({bias / vdd:.4f} vdd)" for bias in zeros)


def print_table(rows, vdds) -> list[str]:
    """The table; the errors it refers to, in order."""
    errors = []
    print(f"{'corner':<10}{'netlist':<11}{'pick':>5}{'f27 (GHz)':>12}{'box (ppm/K)':>13}{'slope (ppm/K)':>15}   "
          f"{'tap slopes (ppm/K)':<39}zero-slope bias")
    for (corner, netlist), row in rows.items():
        pick = row["pick"]
        numbers = ({key: pick for key in ("f27", "box", "slope")} if isinstance(pick, DayvarError)
                   else {"f27": pick["f27"] / 1e9, "box": pick["box"], "slope": pick["slope"]})
        slopes = "  ".join(f"{code}: {figure(slope, '+7.2f', errors):>7}" for code, slope in row["slopes"].items())
        print(f"{corner:<10}{netlist:<11}{row['code']:>5}{figure(numbers['f27'], '.6f', errors):>12}"
              f"{figure(numbers['box'], '.2f', errors):>13}{figure(numbers['slope'], '+.2f', errors):>15}   "
              f"{slopes:<39}{zero_text(row['zeros'], vdds[corner])}")
    for number, error in enumerate(errors, start=1):
        print(f"  error {number}: {error}")
    return errors


def print_gap(rows):
    print(f"{'corner':<10}{'f27 (%)':>10}{'box (ppm/K)':>13}{'zero-slope bias (mV)':>22}")
    for corner in dict.fromkeys(corner for corner, _ in rows):
        schematic, extracted = rows[(corner, "schematic")], rows[(corner, "extracted")]
        f27 = box = zero = "no figure"
        if not any(isinstance(row["pick"], DayvarError) for row in (schematic, extracted)):
            f27 = f"{(extracted['pick']['f27'] / schematic['pick']['f27'] - 1) * 100:+.3f}"
            box = f"{extracted['pick']['box'] - schematic['pick']['box']:+.2f}"
        if all(isinstance(row["zeros"], list) and len(row["zeros"]) == 1 for row in (schematic, extracted)):
            zero = f"{(extracted['zeros'][0] - schematic['zeros'][0]) * 1e3:+.1f}"
        print(f"{corner:<10}{f27:>10}{box:>13}{zero:>22}")


def main():
    global REPORT_ONLY
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--report", action="store_true", help="judge the runs in the scratch folders only")
    args = parser.parse_args()
    REPORT_ONLY = args.report
    chosen = args.corners.split(",")
    started, cpu = time.monotonic(), ngspice.children_cpu()
    names = [entry.name for entry in load_corners(ROOT / LIMITS)]
    ratios = {row.code: row.ratio for row in read_taps(ROOT / TAPS, names)}
    table = read_start(ROOT / START_TABLE)
    rows, vdds = {}, {}
    for schematic in corner_settings(chosen, SCRATCH / "schematic"):
        code, neighbours = CORNERS[schematic.corner]
        if schematic.code != code:
            raise DayvarError(f"{schematic.corner} picks code {schematic.code} in {TAPS}, not {code}")
        vdds[schematic.corner] = schematic.vdd
        for netlist, setting in (("schematic", schematic), ("extracted", extracted_setting(schematic))):
            rows[(schematic.corner, netlist)] = study(setting, netlist, neighbours, table, ratios)
            print(f"{schematic.corner} {netlist}: {ngspice.children_cpu() - cpu:.0f} CPU-s so far", file=sys.stderr,
                  flush=True)
    wall, cpu = time.monotonic() - started, ngspice.children_cpu() - cpu

    # Report
    extracted, counts = extracted_text(), {}
    for netlist, text in (("schematic", schematic_text()), ("extracted", extracted)):
        counts[netlist] = (mos_lines(text), mos_lines(merge_fingers(text)[0]))
    print("# Generated by 'python3 doc/runs/extraction_gap.py'; do not edit.")
    print(f"tc bench of the top cell on the schematic core and on the extracted core, at "
          f"{' and '.join(f'{corner} (vdd {vdds[corner]:g} V)' for corner in vdds)}. f27, box TC and slope at "
          f"the picked tap over {', '.join(f'{value:g}' for value in TEMPERATURES)} C. Tap slopes over "
          f"{', '.join(f'{value:g}' for value in SLOPE_AT)} C, and the zero-slope bias interpolated between the "
          f"three taps at their ratios of vdd in {TAPS}.")
    print()
    errors = print_table(rows, vdds)
    print()
    print("Extracted less schematic")
    print_gap(rows)
    print()
    print(f"{len(errors)} tap benches failed, errors above" if errors else "Every run settled")
    print(f"{cpu:.0f} CPU-s of ngspice, {wall:.0f} s wall, {WORKERS} runs at a time")
    print(f"The extracted core is 'signoff extract signoff/lcosc.toml lcosc_core' (Magic, flat), its fingers "
          f"merged exactly, with the divider and selector from their schematics and the spiral from "
          f"models/inductor2.spice. Kit MOS lines before and after the merge: {counts['extracted'][0]} to "
          f"{counts['extracted'][1]} extracted, {counts['schematic'][0]} to {counts['schematic'][1]} schematic. "
          f"Both netlists start from the offsets and time constants of {START_TABLE}, which were measured on "
          "the schematic.")
    if "pre_layout=0" in extracted:
        print("The extracted MOS lines carry Magic's diffusion areas and pre_layout=0, which drops the kit's "
              "pre-layout overlap and fringe allowances. The schematic lines keep the kit's default, "
              "pre_layout=1, with areas estimated for separate fingers.")
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DayvarError as error:
        print(f"extraction_gap: {error}", file=sys.stderr)
        sys.exit(2)
