# ------------------------------------------------------------------------------
# study.py : TC budget and slope sweep of the sized oscillator
# ------------------------------------------------------------------------------

import math
import shutil
import time
from pathlib import Path

from dayvar import ROOT, DayvarError, ngspice
from dayvar.authority import SLOPE_TEMPS, box_ppm, judge, slope_ppm, sweep_path, zero_crossing
from dayvar.characterise import load_corners
from dayvar.frequency import (STEPS_PER_PERIOD, STOP_PERIODS, WINDOW_PERIODS, run_settled,
                              transient_deck)
from dayvar.netlist import render_core
from dayvar.ngspice import Run
from dayvar.size import core_deck
from dayvar.tables import TEMPERATURES, Varactor, read_table

MERGE_TOLERANCE = 0.05
STEP_LIMIT_PPM  = 0.5     # box TC, bench step against half step and twice the window
SWEEP_TEMPS     = SLOPE_TEMPS
EXTRA_TEMPS     = (0, 60)

# Biases of the corner sweeps, as fractions of each corner's vdd; finer where
# the zeros of the measured points lay
SWEEP_FRACTIONS = (0.10, 0.20, 0.30, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.90)

# Device groups of the core, by instance name
GROUPS = {
    "pair":            ("mp1", "mp2", "mn1", "mn2"),
    "varactors":       ("mv1", "mv2"),
    "reference":       ("mt", "mr1", "mr2", "mr3", "mr4", "rs", "ms1", "ms2", "ms3"),
    "source_resistor": ("rsrc",),
}
FROZEN = {
    "none":            (),
    "pair":            ("pair",),
    "varactors":       ("varactors",),
    "reference":       ("reference",),
    "source":          ("source_resistor",),
    "spiral":          ("spiral",),
    "all":             ("pair", "varactors", "reference", "source_resistor", "spiral"),
}

# ==============================================================================
# Netlists
# ==============================================================================

def scratch_core(name, sizes) -> tuple[Path, Path]:
    """A fresh build/NAME folder with the merged core of a study deck, RF
    bypassed; returns the folder and the core's path."""
    scratch = ROOT / "build" / name
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    core = scratch / "lcosc_core.spice"
    core.write_text(render_core(sizes, {"merge": True, "filter_bypass": True}))
    return scratch, core.resolve()


def trise_text(groups, temperature) -> dict:
    text = f" trise={27 - temperature:g}"
    return {name: text for group in groups if group in GROUPS for name in GROUPS[group]}


class Study:
    def __init__(self, spec, sizes, limits, scratch, workers, corner="tt"):
        self.spec = spec
        self.sizes = sizes
        self.f_hz = spec.f_target_ghz * 1e9
        self.all_corners = load_corners(limits)
        self.corners = {entry.process: entry for entry in self.all_corners}
        named = [entry for entry in self.all_corners if entry.name == corner]
        if not named:
            raise DayvarError(f"{limits}: no corner named {corner}")
        self.corner = named[0]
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
        """cases: (label, core path, temperature, vbias, spiral dtemp), with the
        corner as a sixth field where it is not the study's own. Returns a
        Measurement or the DayvarError of each; an unsettled run at the
        bench's stop count is run once more at twice as many periods."""
        runs = []
        for label, core, temperature, vbias, dtemp, *corner in cases:
            corner = corner[0] if corner else self.corner

            def deck(stop, core=core, corner=corner, temperature=temperature, vbias=vbias, dtemp=dtemp):
                return transient_deck(core, corner, temperature, vbias, self.sizes["spiral"], self.f_hz,
                                      spiral_dtemp=dtemp, models=self.models, periods=stop, steps=steps)

            if periods == STOP_PERIODS:
                runs.append((self.scratch / label, deck, temperature))
            else:
                runs.append((self.scratch / label,
                             lambda stop, deck=deck: deck(periods * stop // STOP_PERIODS), temperature))
        start, cpu = time.monotonic(), ngspice.children_cpu()
        try:
            outcomes, count = run_settled(runs, self.workers, window)
        except DayvarError as error:
            raise DayvarError(f"a transient failed: {error}") from None
        self.runs += count
        self.wall += time.monotonic() - start
        self.cpu += ngspice.children_cpu() - cpu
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
        merged = {"merge": True, "filter_bypass": True}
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
            name = label[len("budget_"):label.rindex("_")]
            table.setdefault(name, {})[temperature] = outcome
        return table

    def linear_varactors(self, vbias, reference) -> tuple[float, list]:
        """a_osc cases: each varactor replaced by its first-harmonic C at 27 C."""
        rows = read_table(ROOT / "tables" / "varactor_cv.csv", "varactor_cv")
        unit = Varactor(rows, "tt").capacitance(reference.vcm - vbias, reference.swing_vpp / 4)
        per_side = unit * self.sizes["varactor"]["fingers"]
        core = self.core("linear", {"merge": True, "filter_bypass": True, "varactor_ff": f"{per_side:.6g}"})
        cases = [(f"linear_{temperature}", core, temperature, vbias, 0) for temperature in TEMPERATURES]
        return per_side, self.transients(cases)

    # ==========================================================================
    # Step check
    # ==========================================================================

    def step_check(self, vbias, temperatures=SWEEP_TEMPS) -> dict:
        """Box TC at the bench's step and window against half the step and twice the window."""
        core = self.core("step", {"merge": True, "filter_bypass": True})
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


def corner_curve(per_bias):
    """Biases whose slope runs all settled, and their slopes over SWEEP_TEMPS."""
    biases, values = [], []
    for bias in sorted(per_bias):
        per = per_bias[bias]
        if any(isinstance(per.get(t), Exception) or t not in per for t in SWEEP_TEMPS):
            continue
        biases.append(bias)
        values.append(slope_ppm(list(SWEEP_TEMPS), [per[t].frequency_hz for t in SWEEP_TEMPS]))
    return biases, values


def next_to(biases, zeros):
    """The two sweep biases on either side of each zero, in order."""
    found = []
    for zero in zeros:
        below = [bias for bias in biases if bias <= zero]
        above = [bias for bias in biases if bias >= zero]
        for bias in (below[-1:] + above[:1]):
            if bias not in found:
                found.append(bias)
    return sorted(found)


def sweep_corners(study, corners, core):
    """Every corner's sweep at SWEEP_TEMPS, then EXTRA_TEMPS at the biases next to its zeros."""
    cases = []
    for corner in corners:
        for fraction in SWEEP_FRACTIONS:
            bias = round(fraction * corner.vdd, 4)
            for temperature in SWEEP_TEMPS:
                cases.append((f"sweep_{corner.name}_{bias:g}_{temperature}", core, temperature, bias, 0, corner))
    found = {corner.name: {} for corner in corners}
    for case, outcome in zip(cases, study.transients(cases)):
        found[case[5].name].setdefault(case[3], {})[case[2]] = outcome

    cases = []
    for corner in corners:
        biases, values = corner_curve(found[corner.name])
        for bias in next_to(biases, zero_crossing(biases, values)):
            for temperature in EXTRA_TEMPS:
                cases.append((f"extra_{corner.name}_{bias:g}_{temperature}", core, temperature, bias, 0, corner))
    for case, outcome in zip(cases, study.transients(cases)):
        found[case[5].name][case[3]][case[2]] = outcome
    return found


def corner_summary(corner, per_bias) -> dict:
    """Zeros, peak, and the box TC and drift at the bias nearest each zero."""
    biases, values = corner_curve(per_bias)
    if len(biases) < 2:
        raise DayvarError(f"{corner.name}: fewer than two biases settled at every temperature")
    verdict = judge(corner.name, corner.vdd, biases, values)
    nearest = []
    for zero in verdict.zeros:
        bias = min(next_to(biases, [zero]), key=lambda value: (abs(value - zero), value))
        per = per_bias[bias]
        temperatures = sorted(t for t in per if not isinstance(per[t], Exception))
        frequencies = [per[t].frequency_hz for t in temperatures]
        drift = (per[max(temperatures)].vcm - per[min(temperatures)].vcm) / (max(temperatures) - min(temperatures))
        nearest.append({"zero": zero, "bias": bias, "temperatures": temperatures,
                        "box": box_ppm(temperatures, frequencies), "f27_ghz": per[27].frequency_hz / 1e9,
                        "drift_mv_k": drift * 1e3})
    failed = sum(isinstance(value, Exception) for per in per_bias.values() for value in per.values())
    return {"corner": corner.name, "vdd": corner.vdd, "curve": list(zip(biases, values)), "verdict": verdict,
            "nearest": nearest, "failed": failed}


def run_study(spec, sizes, limits, scratch, workers, out, label, command, names=None) -> dict:
    study = Study(spec, sizes, limits, scratch, workers)
    merge = study.merge_check()
    gain = loop_gain(spec, sizes, limits, scratch, workers)
    corners = [corner for corner in study.all_corners if names is None or corner.name in names]
    if names is not None and len(corners) != len(set(names)):
        raise DayvarError(f"unknown corner among {', '.join(names)}")

    # Sweeps of every corner, written as they are
    core = study.core("sweep", {"merge": True, "filter_bypass": True})
    found = sweep_corners(study, corners, core)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    summaries = []
    for corner in corners:
        path = sweep_path(out, label, corner.name)
        write_runs(path, command,
                   f"{corner.name}: {corner.process}, vdd {corner.vdd:g} V, res {corner.res}, cap {corner.cap}; "
                   f"merged fingers; vbias from an ideal source; one row per transient", "vbias_v",
                   found[corner.name])
        summaries.append(corner_summary(corner, found[corner.name]))

    # Budget, the rest of the tank and the step at tt's bias nearest zero slope
    typical = next(summary for summary in summaries if summary["corner"] == study.corner.name) \
        if any(summary["corner"] == study.corner.name for summary in summaries) else None
    result = {"merge": merge, "gain": gain, "summaries": summaries, "runs": 0}
    if typical is not None:
        curve = typical["curve"]
        best = min(curve, key=lambda row: (abs(row[1]), row[0]))[0]
        budget = study.budget(best)
        if isinstance(budget["none"][27], Exception):
            raise DayvarError(f"the budget's own run at 27 C failed: {budget['none'][27]}")
        varactor_ff, linear = study.linear_varactors(best, budget["none"][27])
        budget["linear"] = dict(zip(TEMPERATURES, linear))
        step = study.step_check(best)
        write_runs(out / f"{label}_budget.csv", command,
                   f"{study.corner.name}; vbias {best:g} V; groups frozen at 27 C with trise; linear: varactors "
                   f"replaced by {varactor_ff:.6g} fF per side", "frozen", budget)
        result.update({"best": best, "budget": {key: row for key, *row in slopes(budget)},
                       "varactor_ff": varactor_ff, "step": step})
    result.update({"runs": study.runs, "wall": study.wall, "cpu": study.cpu})
    return result
