# ------------------------------------------------------------------------------
# study.py : TC budget and slope sweep of the sized oscillator
# ------------------------------------------------------------------------------

import math
import os
import time
from pathlib import Path

from dayvar import ROOT, DayvarError, ngspice
from dayvar.characterise import load_corners
from dayvar.frequency import (STEPS_PER_PERIOD, STOP_PERIODS, WINDOW_PERIODS, measure,
                              transient_deck)
from dayvar.netlist import render_core
from dayvar.ngspice import Run
from dayvar.size import Varactor, core_deck
from dayvar.tables import TEMPERATURES, read_table

MERGE_TOLERANCE = 0.05
STEP_LIMIT_PPM  = 0.5     # box TC, bench step against half step and twice the window
SWEEP_BIASES    = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.3)
SWEEP_TEMPS     = (-20, 27, 120)
EXTRA_TEMPS     = (0, 60)
SPAN_C          = 140.0

# Device groups of the core, by instance name
GROUPS = {
    "pair":      ("mp1", "mp2", "mn1", "mn2"),
    "varactors": ("mv1", "mv2"),
    "reference": ("mt", "mr1", "mr2", "mr3", "mr4", "rs", "ms1", "ms2", "ms3"),
}
FROZEN = {
    "none":      (),
    "pair":      ("pair",),
    "varactors": ("varactors",),
    "reference": ("reference",),
    "spiral":    ("spiral",),
    "all":       ("pair", "varactors", "reference", "spiral"),
}

# ==============================================================================
# Fits
# ==============================================================================

def slope_ppm(temperatures, frequencies) -> float:
    """Least-squares slope of f(T) over f at 27 C, in ppm/K."""
    if 27 not in temperatures or len(set(temperatures)) < 2:
        raise DayvarError("a slope needs 27 C and one more temperature")
    mean_t = sum(temperatures) / len(temperatures)
    mean_f = sum(frequencies) / len(frequencies)
    spread = sum((t - mean_t) ** 2 for t in temperatures)
    slope = sum((t - mean_t) * (f - mean_f) for t, f in zip(temperatures, frequencies)) / spread
    return slope / frequencies[temperatures.index(27)] * 1e6


def box_ppm(temperatures, frequencies) -> float:
    """(fmax - fmin) / (f27 * 140 C), in ppm/K."""
    return (max(frequencies) - min(frequencies)) / (frequencies[temperatures.index(27)] * SPAN_C) * 1e6


def nearest_zero(summary, count):
    """The `count` rows of (bias, slope, ...) whose slope lies nearest zero."""
    return sorted(summary, key=lambda row: (abs(row[1]), row[0]))[:count]


def zero_crossing(biases, slopes):
    """Biases where the slope changes sign, interpolated linearly, in order."""
    found = []
    for (b1, s1), (b2, s2) in zip(zip(biases, slopes), zip(biases[1:], slopes[1:])):
        if s1 == 0:
            found.append(b1)
        elif s1 * s2 < 0:
            found.append(b1 + (b2 - b1) * s1 / (s1 - s2))
    if slopes and slopes[-1] == 0:
        found.append(biases[-1])
    return found

# ==============================================================================
# Netlists
# ==============================================================================

def trise_text(groups, temperature) -> dict:
    text = f" trise={27 - temperature:g}"
    return {name: text for group in groups if group in GROUPS for name in GROUPS[group]}


class Study:
    def __init__(self, spec, sizes, limits, scratch, workers):
        self.spec = spec
        self.sizes = sizes
        self.f_hz = spec.f_target_ghz * 1e9
        self.corners = {corner.process: corner for corner in load_corners(limits)}
        self.corner = self.corners["tt"]
        self.scratch = Path(scratch)
        self.workers = workers
        self.models = (ROOT / "models" / "inductor2.spice").resolve()
        self.runs = 0
        self.wall = 0.0
        self.cpu = 0.0

    def core(self, name, study) -> Path:
        path = self.scratch / "netlists" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(render_core(self.sizes, study))
        return path.resolve()

    def transients(self, cases, periods=STOP_PERIODS, steps=STEPS_PER_PERIOD, window=WINDOW_PERIODS) -> list:
        """cases: (label, core path, temperature, vbias, spiral dtemp). Returns
        a Measurement or the DayvarError of each."""
        jobs = []
        for label, core, temperature, vbias, dtemp in cases:
            deck = transient_deck(core, self.corner, temperature, vbias, self.sizes["spiral"], self.f_hz,
                                  spiral_dtemp=dtemp, models=self.models, periods=periods, steps=steps)
            jobs.append(Run(self.scratch / label, deck, temperature))
        start, cpu = time.monotonic(), _children_cpu()
        outcomes = []
        try:
            ngspice.run_all(jobs, self.workers)
        except DayvarError as error:
            raise DayvarError(f"a transient failed: {error}") from None
        for job in jobs:
            try:
                outcomes.append(measure(job.folder / "wave.txt", window))
            except DayvarError as error:
                outcomes.append(error)
        self.runs += len(jobs)
        self.wall += time.monotonic() - start
        self.cpu += _children_cpu() - cpu
        return outcomes

    # ==========================================================================
    # Merged fingers against the drawn ones
    # ==========================================================================

    def merge_check(self) -> list[dict]:
        """Differential G and C of the core at f0, fingers apart against merged."""
        points = [(self.corners["tt"], 27.0), (self.corners["ss"], self.spec.temp_max_c)]
        netlists = {"apart": self.core("apart", {}), "merged": self.core("merged", {"merge": True})}
        jobs = []
        for corner, temperature in points:
            for kind, path in netlists.items():
                deck = core_deck(path, corner, temperature, corner.vdd / 2, self.f_hz, probes=False)
                jobs.append(Run(self.scratch / f"merge_{kind}_{corner.name}", deck, temperature))
        logs = ngspice.run_all(jobs, self.workers)
        self.runs += len(jobs)
        values = [{name: ngspice.printed(log, name, 1, job.folder)[0] for name in ("g_ms", "c_ff")}
                  for job, log in zip(jobs, logs)]
        rows = []
        for index, (corner, temperature) in enumerate(points):
            apart, merged = values[2 * index], values[2 * index + 1]
            row = {"corner": corner.name, "temp_c": temperature,
                   "g_apart_ms": apart["g_ms"], "g_merged_ms": merged["g_ms"],
                   "c_apart_ff": apart["c_ff"], "c_merged_ff": merged["c_ff"]}
            for name in ("g", "c"):
                unit = "ms" if name == "g" else "ff"
                row[f"{name}_error"] = row[f"{name}_merged_{unit}"] / row[f"{name}_apart_{unit}"] - 1
            rows.append(row)
        worst = max(abs(row[key]) for row in rows for key in ("g_error", "c_error"))
        if worst > MERGE_TOLERANCE:
            raise DayvarError(f"merged fingers differ from the drawn ones by {worst:.1%} at f0, "
                              f"more than {MERGE_TOLERANCE:.0%}, so the study cannot merge them")
        return rows

    # ==========================================================================
    # TC budget
    # ==========================================================================

    def budget(self, vbias) -> dict:
        merged = {"merge": True}
        cases = []
        for name, groups in FROZEN.items():
            for temperature in TEMPERATURES:
                study = dict(merged, trise=trise_text(groups, temperature))
                core = self.core(f"budget_{name}_{temperature}", study)
                dtemp = 27 - temperature if "spiral" in groups else 0
                cases.append((f"budget_{name}_{temperature}", core, temperature, vbias, dtemp))
        outcomes = self.transients(cases)
        table = {}
        for (label, _, temperature, _, _), outcome in zip(cases, outcomes):
            name = label.split("_")[1]
            table.setdefault(name, {})[temperature] = outcome
        return table

    def linear_varactors(self, vbias, reference) -> tuple[float, list]:
        """a_osc cases: each varactor replaced by its first-harmonic C at 27 C."""
        rows = read_table(ROOT / "tables" / "varactor_cv.csv", "varactor_cv")
        unit = Varactor(rows, "tt").capacitance(reference.vcm - vbias, reference.swing_vpp / 4)
        per_side = unit * self.sizes["varactor"]["fingers"]
        core = self.core("linear", {"merge": True, "varactor_ff": f"{per_side:.6g}"})
        cases = [(f"linear_{temperature}", core, temperature, vbias, 0) for temperature in TEMPERATURES]
        return per_side, self.transients(cases)

    # ==========================================================================
    # Step check
    # ==========================================================================

    def step_check(self, vbias, temperatures=SWEEP_TEMPS) -> dict:
        """Box TC at the bench's step and window against half the step and twice the window."""
        core = self.core("step", {"merge": True})
        found = {}
        for name, periods, steps, window in (("normal", STOP_PERIODS, STEPS_PER_PERIOD, WINDOW_PERIODS),
                                             ("fine", 2 * STOP_PERIODS, 2 * STEPS_PER_PERIOD, 2 * WINDOW_PERIODS)):
            cases = [(f"step_{name}_{temperature}", core, temperature, vbias, 0) for temperature in temperatures]
            outcomes = self.transients(cases, periods, steps, window)
            failed = [str(outcome) for outcome in outcomes if isinstance(outcome, Exception)]
            if failed:
                raise DayvarError(f"step check, {name} run: {failed[0]}")
            found[name] = box_ppm(list(temperatures), [outcome.frequency_hz for outcome in outcomes])
        found["difference"] = found["fine"] - found["normal"]
        return found

    # ==========================================================================
    # Sweep of the slope against vbias
    # ==========================================================================

    def sweep(self, biases=SWEEP_BIASES, temperatures=SWEEP_TEMPS):
        core = self.core("sweep", {"merge": True})
        cases = [(f"sweep_{bias:g}_{temperature}", core, temperature, bias, 0)
                 for bias in biases for temperature in temperatures]
        outcomes = self.transients(cases)
        found = {}
        for (_, _, temperature, bias, _), outcome in zip(cases, outcomes):
            found.setdefault(bias, {})[temperature] = outcome
        return core, found


def _children_cpu() -> float:
    times = os.times()
    return times.children_user + times.children_system

# ==============================================================================
# Records
# ==============================================================================

RUN_COLUMNS = ("vbias_v", "temp_c", "f_ghz", "vcm_v", "swing_vpp", "idd_ma")


def run_rows(key_name, outcomes) -> list[list]:
    """Rows of settled runs; an unsettled run is written with its reason."""
    rows = []
    for key, per in outcomes.items():
        for temperature in sorted(per):
            found = per[temperature]
            if isinstance(found, Exception):
                rows.append([key, temperature, "", "", "", "", str(found).replace(",", ";")])
            else:
                rows.append([key, temperature, f"{found.frequency_hz / 1e9:.9g}", f"{found.vcm:.6g}",
                             f"{found.swing_vpp:.6g}", f"{found.idd_ma:.6g}", ""])
    return rows


def write_runs(path, command, description, key_name, outcomes) -> None:
    lines = [f"# Generated by '{command}'; do not edit. {description}",
             ",".join((key_name,) + RUN_COLUMNS[1:] + ("failure",))]
    lines += [",".join(str(value) for value in row) for row in run_rows(key_name, outcomes)]
    Path(path).write_text("\n".join(lines) + "\n")


def slopes(outcomes) -> list[tuple]:
    """(key, slope, box, f27) of every key whose runs all settled."""
    found = []
    for key, per in outcomes.items():
        if any(isinstance(value, Exception) for value in per.values()):
            continue
        temperatures = sorted(per)
        frequencies = [per[t].frequency_hz for t in temperatures]
        found.append((key, slope_ppm(temperatures, frequencies), box_ppm(temperatures, frequencies),
                      per[27].frequency_hz))
    return found


def loop_gain(spec, sizes, limits, scratch, workers) -> float:
    """Predicted gain at the ss corner's hottest point, as the sizing step computes it."""
    from dayvar import spiral
    from dayvar.design import spiral_geometry
    from dayvar.size import Simulator, gain_db

    slow = next(corner for corner in load_corners(limits) if corner.process == "ss")
    geometry = spiral_geometry(sizes)
    f_hz = spec.f_target_ghz * 1e9
    hot = spec.temp_max_c
    series = spiral.resistance(geometry, f_hz, hot)
    quality = 2 * math.pi * f_hz * spiral.inductance_wheeler(geometry) / series
    (point,), = Simulator(Path(scratch) / "gain", workers, f_hz).points([(sizes, [(slow, hot, slow.vdd / 2)])])
    return gain_db(point.g_ms, series * (1 + quality ** 2))


def run_study(spec, sizes, limits, scratch, workers, out, label, command) -> dict:
    study = Study(spec, sizes, limits, scratch, workers)
    merge = study.merge_check()
    gain = loop_gain(spec, sizes, limits, scratch, workers)

    # Sweep, then 0 and 60 C at the two biases nearest zero slope
    _, sweep = study.sweep()
    summary = slopes(sweep)
    if not summary:
        raise DayvarError("no bias of the sweep settled at every temperature")
    nearest = nearest_zero(summary, 2)
    _, extra = study.sweep(biases=tuple(row[0] for row in nearest), temperatures=EXTRA_TEMPS)
    for bias, per in extra.items():
        sweep[bias].update(per)
    summary = slopes(sweep)
    biases = [row[0] for row in summary]
    crossings = zero_crossing(biases, [row[1] for row in summary])

    # Budget and the rest of the tank at the bias nearest zero slope
    best, = nearest_zero(summary, 1)
    budget = study.budget(best[0])
    if isinstance(budget["none"][27], Exception):
        raise DayvarError(f"the budget's own run at 27 C failed: {budget['none'][27]}")
    varactor_ff, linear = study.linear_varactors(best[0], budget["none"][27])
    budget["linear"] = dict(zip(TEMPERATURES, linear))

    step = study.step_check(best[0])

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_runs(out / f"{label}_sweep.csv", command,
               f"tt; merged fingers; vbias from an ideal source; one row per transient", "vbias_v", sweep)
    write_runs(out / f"{label}_budget.csv", command,
               f"tt; vbias {best[0]:g} V; groups frozen at 27 C with trise; linear: varactors replaced by "
               f"{varactor_ff:.6g} fF per side", "frozen", budget)
    return {"merge": merge, "gain": gain, "summary": summary, "crossings": crossings, "best": best,
            "budget": {key: row for key, *row in slopes(budget)}, "varactor_ff": varactor_ff, "step": step,
            "runs": study.runs, "wall": study.wall, "cpu": study.cpu}
