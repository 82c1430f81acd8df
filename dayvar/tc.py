# ------------------------------------------------------------------------------
# tc.py : frequency over temperature bench of the top cell
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from dayvar import ROOT, DayvarError, ngspice
from dayvar.authority import SPAN_C, box_ppm, slope_ppm
from dayvar.characterise import load_corners
from dayvar.frequency import (HOLD_NS, HOLD_OHM, LOAD_FF, PIN_HIGH_V, WINDOW_PERIODS, pin_source,
                              run_settled, settle_held)
from dayvar.spec import load_spec
from dayvar.taps import picked, read_taps

TEMPERATURES = (-20.0, 0.0, 27.0, 60.0, 90.0, 120.0)
STEPS        = 400        # of a period at the spec's target frequency
STOPS        = (288, 512, 1024, 1536)
KIT_MOS      = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
LIMITS       = "signoff/lcosc.limits.toml"
SPEC         = "specs/lcosc.toml"
TAPS         = "design/taps.csv"
START_TABLE  = "benches/tc_start.csv"

# Inner nets of the top held during the start
HELD_NETS = {"vbias": "xdut.vbias", "pbiasf": "xdut.xcore.pbiasf"}

# ==============================================================================
# Netlist
# ==============================================================================

def merge_fingers(text) -> tuple[str, int]:
    """Kit MOS instances of one subcircuit with equal nets, model and
    parameters joined onto the first with m=; the number of lines removed."""
    lines = text.splitlines()
    kept, first, counts = [], {}, {}
    scope = None
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            scope = fields[1]
        elif head == ".ends":
            scope = None
        mergeable = (scope is not None and head.startswith("x") and len(fields) >= 6
                     and fields[5] in KIT_MOS and not any(field.lower().startswith("m=") for field in fields[6:]))
        if not mergeable:
            kept.append(line)
            continue
        key = (scope, tuple(fields[1:]))
        if key in first:
            counts[key] += 1
            continue
        first[key] = len(kept)
        counts[key] = 1
        kept.append(line)
    for key, index in first.items():
        if counts[key] > 1:
            kept[index] = f"{kept[index]} m={counts[key]}"
    return "\n".join(kept) + "\n", len(lines) - len(kept)

# ==============================================================================
# Deck
# ==============================================================================

RELEASE_NS   = 1.0      # the hold's conductance falls by e in this time from HOLD_NS on
OPEN_NS      = HOLD_NS + 25 * RELEASE_NS    # over 7e12 ohm from here on


def hold_lines(labels) -> list[str]:
    """A bench switch of HOLD_OHM from each held net to its own source. Its
    conductance decays exponentially from HOLD_NS, because an abrupt opening
    keeps whatever part of the ripple on vbias the instant catches (up to
    +-250 uV). vrelease is 0 in the operating points, so the switches are
    open there."""
    lines = ["vrelease release 0 dc 0 pwl(0 1 1 1)"]
    for label in labels:
        lines += [f"vhold_{label} hold_{label} 0 0",
                  f"bhold_{label} {HELD_NETS[label]} hold_{label} i = v({HELD_NETS[label]}, hold_{label}) "
                  f"* v(release) / {HOLD_OHM:g} * exp(-min(max(time - {HOLD_NS:g}n, 0), {4 * (OPEN_NS - HOLD_NS):g}n) "
                  f"/ {RELEASE_NS:g}n)"]
    return lines


def bench_deck(header, netlist, vdd, temperature, code, f_hz, periods, steps=STEPS,
               held=("vbias", "pbiasf"), offsets=None, rf_short=False, extra=()) -> str:
    """The top cell at a tap code, from its operating point at full supply
    with a 100 ps, 50 uA kick into outp. The held nets are switched to their
    own operating-point values, plus offsets {label: V}, until HOLD_NS.
    rf_short shorts the tail-gate
    filter's resistor until HOLD_NS instead."""
    if not 0 <= code <= 7:
        raise DayvarError(f"tap code {code} is not one of 0 to 7")
    step = 1 / f_hz / steps
    high = min(vdd, PIN_HIGH_V)
    lines = [f"* tc bench: lcosc at {temperature:g} C, tap {code}",
             f".include {header}",
             f".temp {temperature:g}",
             f".include {netlist}",
             f"vdd vdd 0 {vdd:g}",
             *[pin_source(bit, code, high) for bit in range(3)],
             f"cloadp outp 0 {LOAD_FF}f",
             f"cloadn outn 0 {LOAD_FF}f",
             "ikick 0 outp pulse(0 50u 0.1n 1p 1p 100p 1)",
             "xdut vdd 0 outp outn tap0 tap1 tap2 lcosc"]
    if held:
        lines += hold_lines(held)
    if rf_short:
        lines += [f"vshort short 0 pwl(0 1 {HOLD_NS:g}n 1 {HOLD_NS + 0.01:g}n 0)",
                  f".model short_switch sw vt=0.5 vh=0.1 ron={HOLD_OHM:g} roff=1e12",
                  "sshort xdut.xcore.pbias xdut.xcore.pbiasf short 0 short_switch"]
    lines += [".options reltol=1e-4 noopiter", ".control", "set numdgt=10"]

    # The switches are open in this operating point, which sets the held values
    if held:
        lines += ["op"]
        lines += [f"let held_{label} = v({HELD_NETS[label]}) + {(offsets or {}).get(label, 0.0):.6g}"
                  for label in held]
        lines += [f"print held_{label}" for label in held]
        lines += [f"alter vhold_{label} dc = held_{label}" for label in held]
    lines += [f"tran {step:.6g} {periods / f_hz:.6g} 0 {step:.6g}",
              "let vd = v(outp) - v(outn)",
              "let vcm = (v(outp) + v(outn))/2",
              "let vb = v(xdut.vbias)",
              "let idd = -i(vdd)",
              "wrdata wave.txt vd vcm vb idd",
              *extra,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Measurement
# ==============================================================================

def corrected(f_read, step_s) -> float:
    """The trapezoidal rule at a fixed step h turns a tone f into one of
    (2 / h) atan(pi f h) / (2 pi); this undoes it."""
    return math.tan(math.pi * f_read * step_s) / (math.pi * step_s)


def fit_ppm(temperatures, frequencies) -> tuple[float, float]:
    """Least-squares slope (ppm/K) and second-order term (ppm/K2) of f(T)
    over f at 27 C, about 27 C."""
    f27 = frequencies[list(temperatures).index(27)]
    rows = [(1.0, t - 27, (t - 27) ** 2) for t in temperatures]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * f / f27 for row, f in zip(rows, frequencies)) for i in range(3)]
    solution = solve3(normal, right)
    return solution[1] * 1e6, solution[2] * 1e6


def solve3(matrix, right) -> list[float]:
    a = [row[:] + [value] for row, value in zip(matrix, right)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(a[row][column]))
        if abs(a[pivot][column]) < 1e-30:
            raise DayvarError("the temperature fit is singular")
        a[column], a[pivot] = a[pivot], a[column]
        for row in range(3):
            if row != column:
                factor = a[row][column] / a[column][column]
                a[row] = [x - factor * y for x, y in zip(a[row], a[column])]
    return [a[row][3] / a[row][row] for row in range(3)]


@dataclass(frozen=True)
class Point:
    temperature: float
    f_hz:        float      # corrected for the step
    f_read_hz:   float
    swing_vpp:   float
    idd_ma:      float
    vbias:       float
    tau_s:       float


def figures(points) -> dict:
    temperatures = [point.temperature for point in points]
    if sorted(temperatures) != sorted(TEMPERATURES):
        missing = sorted(set(TEMPERATURES) - set(temperatures))
        raise DayvarError(f"no settled run at {', '.join(f'{value:g}' for value in missing)} C")
    frequencies = [point.f_hz for point in points]
    _, curvature = fit_ppm(temperatures, frequencies)
    return {"f27_ghz":       frequencies[temperatures.index(27)] / 1e9,
            "tc_ppm":        box_ppm(temperatures, frequencies),
            "tc_slope_ppm":  slope_ppm(temperatures, frequencies),
            "tc_curv_ppm":   curvature,
            "swing_min_vpp": min(point.swing_vpp for point in points),
            "idd_max_ma":    max(point.idd_ma for point in points)}

# ==============================================================================
# Start table
# ==============================================================================

@dataclass(frozen=True)
class Start:
    code:    int
    vbias:   float    # settled mean less the operating point, V
    pbiasf:  float
    tau_s:   float    # slowest time constant of the frequency after the release


START_COLUMNS = ("corner", "temp_c", "code", "steps", "vbias_uv", "pbiasf_uv", "tau_ns")


def read_start(path) -> dict:
    """{(corner, temperature): Start} of the start table."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DayvarError(f"{path}: cannot read the start table ({error})") from None
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body or tuple(field.strip() for field in body[0].split(",")) != START_COLUMNS:
        raise DayvarError(f"{path}: the header is not {','.join(START_COLUMNS)}")
    found = {}
    for number, line in enumerate(body[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(START_COLUMNS):
            raise DayvarError(f"{path}: row {number} has {len(fields)} fields, not {len(START_COLUMNS)}")
        try:
            temperature, code, steps = float(fields[1]), int(fields[2]), int(fields[3])
            vbias, pbiasf, tau = (float(field) for field in fields[4:])
        except ValueError:
            raise DayvarError(f"{path}: row {number} holds a field that is no number") from None
        if not all(math.isfinite(value) for value in (temperature, vbias, pbiasf, tau)) or not tau > 0:
            raise DayvarError(f"{path}: row {number} needs finite offsets and a positive time constant")
        if steps != STEPS:
            raise DayvarError(f"{path}: row {number} was measured at {steps} steps a period, the bench "
                              f"runs {STEPS}")
        key = (fields[0], temperature)
        if key in found:
            raise DayvarError(f"{path}: {fields[0]} at {temperature:g} C is given twice")
        found[key] = Start(code, vbias * 1e-6, pbiasf * 1e-6, tau * 1e-9)
    return found


def start_of(table, corner, temperature) -> Start:
    try:
        return table[(corner, float(temperature))]
    except KeyError:
        raise DayvarError(f"the start table holds no time constant for {corner} at {temperature:g} C") from None

# ==============================================================================
# Bench
# ==============================================================================

@dataclass(frozen=True)
class Setting:
    corner:  str
    vdd:     float
    code:    int
    header:  Path
    netlist: Path       # fingers merged
    folder:  Path
    f_hz:    float      # sets the step and the stop times


def step_of(setting) -> float:
    return 1 / setting.f_hz / STEPS


def run_bench(setting, table, temperatures=TEMPERATURES, workers=1, held=("vbias", "pbiasf"),
              stops=STOPS) -> list[Point]:
    """One settled transient per temperature; a run that has not settled at
    the last stop count raises."""
    starts = [start_of(table, setting.corner, temperature) for temperature in temperatures]
    cases, judges = [], []
    for temperature, start in zip(temperatures, starts):
        offsets = {"vbias": start.vbias, "pbiasf": start.pbiasf} if start.code == setting.code else {}

        def deck(periods, temperature=temperature, offsets=offsets):
            return bench_deck(setting.header, setting.netlist, setting.vdd, temperature, setting.code,
                              setting.f_hz, periods, held=held, offsets=offsets)

        def judge(trace, tau=start.tau_s):
            return settle_held(trace, OPEN_NS * 1e-9, tau)

        cases.append((setting.folder / f"t{temperature:g}", deck, temperature))
        judges.append(judge)
    outcomes, _ = run_settled(cases, workers, stops=stops, judge=judges)

    points = []
    for temperature, start, outcome in zip(temperatures, starts, outcomes):
        if isinstance(outcome, DayvarError):
            raise DayvarError(f"{setting.corner} at {temperature:g} C: {outcome}")
        points.append(Point(temperature, corrected(outcome.frequency_hz, step_of(setting)),
                            outcome.frequency_hz, outcome.swing_vpp, outcome.idd_ma, outcome.vbias,
                            start.tau_s))
    return points


# ==============================================================================
# Start table runs
# ==============================================================================

SETTLE_PERIODS = 1024
TAU_PERIODS    = 640
TAU_KICK_V     = 1e-3     # pbiasf held this far off, to excite the slowest mode alone
TAU_SKIP_NS    = 40.0     # windows this long after the switches open are left out of the fit
GROUP          = 4        # windows in each of the three means that settled_value extrapolates
PBIASF         = HELD_NETS["pbiasf"]


def decay_tau(trace, times, values, settled, release_s) -> float:
    """Time constant of values (sampled at times) approaching settled, from a
    straight-line fit of the logarithm of the distance over the windows of
    trace from TAU_SKIP_NS after release_s; the distance must keep one sign."""
    from dayvar.frequency import window_mean

    late = trace.after(release_s + TAU_SKIP_NS * 1e-9)
    if len(late.starts) < 4:
        raise DayvarError(f"{len(late.starts)} windows to fit a time constant, 4 are needed")
    middles = [(start + end) / 2 for start, end in zip(late.starts, late.ends)]
    distances = [window_mean(times, values, start, end) - settled for start, end in zip(late.starts, late.ends)]
    if not (all(value > 0 for value in distances) or all(value < 0 for value in distances)):
        raise DayvarError("the held node does not approach its settled value from one side")
    logs = [math.log(abs(value)) for value in distances]
    mean_t, mean_l = sum(middles) / len(middles), sum(logs) / len(logs)
    slope = (sum((x - mean_t) * (y - mean_l) for x, y in zip(middles, logs))
             / sum((x - mean_t) ** 2 for x in middles))
    if not slope < 0:
        raise DayvarError("the held node moves away from its settled value after the release")
    return -1 / slope


def cached(job) -> str:
    """Runs a job unless its folder holds the same deck with its log and
    waveform; the log either way."""
    deck, log = job.folder / "deck.sp", job.folder / "deck.log"
    if deck.is_file() and deck.read_text() == job.deck and log.is_file() and (job.folder / "wave.txt").is_file():
        text = log.read_text()
        ngspice.check_log(text, job.temperature, deck)
        return text
    return ngspice.run(job)


def settled_value(values) -> float:
    """Final value of a single exponential approach, from the means of the
    last three groups of GROUP windows (Aitken's extrapolation); the last
    mean where the three do not approach a limit."""
    if len(values) < 3 * GROUP:
        raise DayvarError(f"{len(values)} windows, {3 * GROUP} are needed to extrapolate")
    first, second, third = (sum(values[len(values) - (3 - index) * GROUP:len(values) - (2 - index) * GROUP])
                            / GROUP for index in range(3))
    before, after = second - first, third - second
    if before == 0 or not 0 < after / before < 1:
        return third
    return third + after * (after / before) / (1 - after / before)


def pbiasf_lines(stop_s, window_s) -> list[str]:
    return [f"meas tran pbiasf_end avg v({PBIASF}) from={stop_s - window_s:.6g} to={stop_s:.6g}"]


def start_runs(settings, workers) -> list[dict]:
    """Settled offsets of vbias and pbiasf after an operating-point hold, then
    the slowest time constant from the decay of pbiasf after a hold
    TAU_KICK_V off its settled value, at every setting and temperature."""
    from concurrent.futures import ThreadPoolExecutor

    from dayvar.frequency import read_columns, read_trace

    pairs = [(setting, temperature) for setting in settings for temperature in TEMPERATURES]
    jobs = []
    for setting, temperature in pairs:
        extra = [*pbiasf_lines(SETTLE_PERIODS / setting.f_hz, WINDOW_PERIODS / setting.f_hz), "print pbiasf_end"]
        deck = bench_deck(setting.header, setting.netlist, setting.vdd, temperature, setting.code, setting.f_hz,
                          SETTLE_PERIODS, extra=extra)
        jobs.append(ngspice.Run(setting.folder / f"settle_t{temperature:g}", deck, temperature))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        logs = list(pool.map(cached, jobs))
    rows = []
    for (setting, temperature), job, log in zip(pairs, jobs, logs):
        trace = read_trace(job.folder / "wave.txt")
        held_vbias = ngspice.printed(log, "held_vbias", 1, job.folder)[0]
        held_pbiasf = ngspice.printed(log, "held_pbiasf", 1, job.folder)[0]
        end_pbiasf = ngspice.printed(log, "pbiasf_end", 1, job.folder)[0]
        rows.append({"corner": setting.corner, "code": setting.code, "temperature": temperature,
                     "vbias": settled_value(trace.biases) - held_vbias, "pbiasf": end_pbiasf - held_pbiasf})

    jobs = []
    for (setting, temperature), row in zip(pairs, rows):
        offsets = {"vbias": row["vbias"], "pbiasf": row["pbiasf"] + TAU_KICK_V}
        deck = bench_deck(setting.header, setting.netlist, setting.vdd, temperature, setting.code, setting.f_hz,
                          TAU_PERIODS, offsets=offsets, extra=[f"wrdata pbiasf.txt v({PBIASF})"])
        jobs.append(ngspice.Run(setting.folder / f"tau_t{temperature:g}", deck, temperature))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        logs = list(pool.map(cached, jobs))
    for job, log, row in zip(jobs, logs, rows):
        held = ngspice.printed(log, "held_pbiasf", 1, job.folder)[0]
        times, (values,) = read_columns(job.folder / "pbiasf.txt", 1)
        row["tau"] = decay_tau(read_trace(job.folder / "wave.txt"), times, values, held - TAU_KICK_V,
                               OPEN_NS * 1e-9)

    # pbiasf is still on its way after the first run, so its offset is scaled
    # up to the end of the exponential that the time constant gives
    for (setting, _), row in zip(pairs, rows):
        middle = (SETTLE_PERIODS - WINDOW_PERIODS / 2) / setting.f_hz
        row["pbiasf"] /= 1 - math.exp(-(middle - (HOLD_NS + RELEASE_NS) * 1e-9) / row["tau"])
    return rows


def schematic_setting(corner, code, folder) -> Setting:
    """The top schematic from cells/ with its fingers merged, and a header of
    the corner's models, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner.name}",
                                  *ngspice.model_lines(ngspice.Corner(corner.process, corner.res, corner.cap)),
                                  f".include {(ROOT / 'models' / 'inductor2.spice').resolve()}"]) + "\n")
    text = "".join((ROOT / "cells" / f"{cell}.spice").read_text()
                   for cell in ("lcosc_core", "divider", "selector", "lcosc"))
    netlist = folder / "merged.spice"
    netlist.write_text(merge_fingers(text)[0])
    return Setting(corner.name, corner.vdd, code, header, netlist, folder, load_spec(ROOT / SPEC).f_target_ghz * 1e9)


def corner_settings(names, scratch) -> list[Setting]:
    """A schematic setting at each named corner's picked tap."""
    corners = {entry.name: entry for entry in load_corners(ROOT / LIMITS)}
    taps = read_taps(ROOT / TAPS, list(corners))
    settings = []
    for name in names:
        if name not in corners:
            raise DayvarError(f"no corner named {name}")
        settings.append(schematic_setting(corners[name], picked(taps, name).code, scratch / name))
    return settings


def start_main(args):
    names = args.corners.split(",") if args.corners else [entry.name for entry in load_corners(ROOT / LIMITS)]
    started, cpu = time.monotonic(), ngspice.children_cpu()
    lines = [f"# Generated by 'python3 -m dayvar.tc start'; do not edit. Top schematic, fingers merged, each "
             f"corner's picked tap, {STEPS} steps a period. Offsets: settled mean less the operating point "
             f"extrapolated from a {SETTLE_PERIODS}-period run held {HOLD_NS:g} ns (vbias as one exponential from its "
             f"window means, pbiasf from its last window with the time constant). tau: decay of v(pbiasf) after "
             f"a hold {TAU_KICK_V * 1e3:g} mV off its settled value",
             ",".join(START_COLUMNS)]
    for row in start_runs(corner_settings(names, ROOT / "build" / "tc_start"), args.jobs):
        lines.append(f"{row['corner']},{row['temperature']:g},{row['code']},{STEPS},{row['vbias'] * 1e6:.2f},"
                     f"{row['pbiasf'] * 1e6:.2f},{row['tau'] * 1e9:.1f}")
        print(lines[-1], flush=True)
    print(f"{time.monotonic() - started:.0f} s, {ngspice.children_cpu() - cpu:.0f} CPU-s")
    Path(args.out).write_text("\n".join(lines) + "\n")


def environment() -> dict:
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DayvarError(f"{', '.join(missing)} not set; the tc bench runs under signoff")
    return {name: os.environ[name] for name in names}


def report_lines(setting, points, found) -> list[str]:
    lines = [f"# tc bench at {setting.corner}, tap {setting.code}, {STEPS} steps a period, "
             f"held {HOLD_NS:g} ns through {HOLD_OHM:g} ohm",
             "# temp_c  f_ghz         f_read_ghz    swing_vpp  idd_ma   vbias_v    tau_ns"]
    for point in points:
        lines.append(f"# {point.temperature:6g}  {point.f_hz / 1e9:.9f}  {point.f_read_hz / 1e9:.9f}  "
                     f"{point.swing_vpp:9.4f}  {point.idd_ma:7.4f}  {point.vbias:.6f}  {point.tau_s * 1e9:6.0f}")
    lines += [f"{name} = {value:.9g}" for name, value in found.items()]
    lines.append(f"tap_code = {setting.code}")
    return lines


def bench_main(args):
    values = environment()
    corner = values["SIGNOFF_CORNER"]
    names = [entry.name for entry in load_corners(ROOT / LIMITS)]
    if corner not in names:
        raise DayvarError(f"corner {corner} is not in {LIMITS}")
    code = picked(read_taps(ROOT / TAPS, names), corner).code
    folder = Path(values["SIGNOFF_DIR"])
    text, removed = merge_fingers(Path(values["SIGNOFF_NETLIST"]).read_text())
    netlist = folder / "merged.spice"
    netlist.write_text(text)
    setting = Setting(corner, float(values["SIGNOFF_VDD"]), code, Path(values["SIGNOFF_HEADER"]), netlist,
                      folder, load_spec(ROOT / SPEC).f_target_ghz * 1e9)
    started, cpu = time.monotonic(), ngspice.children_cpu()
    points = run_bench(setting, read_start(ROOT / START_TABLE), workers=args.jobs)
    lines = report_lines(setting, points, figures(points))
    lines.append(f"# {removed} finger lines merged; {time.monotonic() - started:.0f} s, "
                 f"{ngspice.children_cpu() - cpu:.0f} CPU-s")
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dayvar.tc")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="the tc bench, under signoff")
    bench.add_argument("--jobs", type=int, default=min(len(TEMPERATURES), len(os.sched_getaffinity(0))))
    bench.set_defaults(run=bench_main)
    start = commands.add_parser("start", help="settled offsets and time constants of the start table")
    start.add_argument("--corners", default="", help="names, comma-separated; every corner if empty")
    start.add_argument("--out", default=START_TABLE)
    start.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    start.set_defaults(run=start_main)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except DayvarError as error:
        print(f"tc: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
