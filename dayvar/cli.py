# ------------------------------------------------------------------------------
# cli.py : the dayvar command line
# ------------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from dayvar import ROOT, DayvarError
from dayvar.design import load_sizes
from dayvar.netlist import render_core, render_top
from dayvar.noise import add_command as add_pn_study
from dayvar.oxide import add_command as add_oxide
from dayvar.spec import load_spec

DEFAULT_LIMITS = "signoff/lcosc.limits.toml"
DEFAULT_CORE = "cells/lcosc_core.spice"

DEFAULT_SPEC = "specs/lcosc.toml"
LAYOUT_CELLS = {"lcosc_core": None, "divider": "divider", "selector": "selector"}  # cell: sizes section

# Cores this process may use, which taskset or a cpuset can narrow
CORES = len(os.sched_getaffinity(0))
DEFAULT_SIZES = "design/sizes.toml"


def command_spec(args):
    spec = load_spec(args.spec)
    print(f"{args.spec}: {spec.cell} on {spec.kit}, {spec.f_min_ghz} to {spec.f_max_ghz} GHz, "
          f"{spec.vdd_min_v} to {spec.vdd_max_v} V, {spec.temp_min_c} to {spec.temp_max_c} C, "
          f"at most {spec.idd_max_ma} mA")


def command_check(args):
    from dayvar.check import check_design

    spec = load_spec(args.spec)
    results = check_design(args.sizes, args.tables, args.limits, spec.f_target_ghz * 1e9)
    for row in results:
        found = row["taylor"]
        print(f"{row['corner']:<10} tap {row['code']} at {row['ratio']:.4f} of vdd ({row['bias']:.3f} V): "
              f"equivalent {found.equivalent:+.0f} ppm/K, required {found.required:+.0f} ppm/K, window "
              f"{row['window'].low:+.0f} to {row['window'].high:+.0f} ppm/K")
    print(f"{args.sizes}: every corner's tap lies in the region of its requirement's sign")


def command_netlist(args):
    from dayvar.check import check_design
    from dayvar.divider import render_divider
    from dayvar.selector import render_selector
    from dayvar.spiral import render_model

    spec = load_spec(args.spec)
    sizes = load_sizes(args.sizes)
    check_design(args.sizes, args.tables, args.limits, spec.f_target_ghz * 1e9)
    texts = {Path(args.out) / "lcosc_core.spice": render_core(sizes),
             Path(args.out) / "divider.spice": render_divider(sizes),
             Path(args.out) / "selector.spice": render_selector(sizes),
             Path(args.out) / "lcosc.spice": render_top(sizes),
             Path(args.models) / "inductor2.spice": render_model(spec.f_target_ghz * 1e9)}
    for target, text in texts.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(f"wrote {target}")


def command_size(args):
    from dayvar.frequency import HOLD_NS
    from dayvar.size import predicted_text, size, sizes_text
    from dayvar.taps import write_taps
    from dayvar.taylor import write_sources

    spec = load_spec(args.spec)
    sizing = size(spec, args.tables, args.limits, args.scratch, args.jobs)
    command = f"dayvar size {args.spec}"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    texts = {out / "sizes.toml": sizes_text(sizing, command),
             out / "predicted.md": predicted_text(sizing, spec, command)}
    # The files are written only once the sizing has passed every rule
    staged = []
    for target, text in texts.items():
        temporary = target.with_suffix(target.suffix + ".new")
        temporary.write_text(text)
        staged.append((temporary, target))
    temporary = out / "taps.csv.new"
    write_taps(temporary, command, sizing.ratios, sizing.corner_taps,
               {row["corner"]: row["code"] for row in sizing.picks})
    staged.append((temporary, out / "taps.csv"))
    temporary = out / "taylor.csv.new"
    write_sources(temporary, command, "Oscillator runs at each predicted zero (merged fingers, the spiral model, "
                  f"an ideal vbias, the tail gate held for the first {HOLD_NS:g} ns); the Taylor step's sources",
                  sizing.sources)
    staged.append((temporary, out / "taylor.csv"))
    for temporary, target in staged:
        temporary.replace(target)
    print(f"wrote {out}/sizes.toml, taps.csv, taylor.csv and predicted.md from {sizing.runs} operating-point runs and "
          f"{sizing.transients} transients in {sizing.seconds:.1f} s on {args.jobs} workers "
          f"({sizing.cpu / 60:.1f} CPU-minutes)")


def command_layout(args):
    load_spec(args.spec)
    sizes = load_sizes(args.sizes)
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DayvarError("klayout is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    technology = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not technology.is_dir():
        raise DayvarError(f"{technology}: the kit's klayout folder is missing")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(technology))
    for cell, section in LAYOUT_CELLS.items():
        if section and section not in sizes:
            print(f"no {cell} drawn: {args.sizes} has no [{section}] section")
            continue
        target = out / f"{cell}.gds"
        target.unlink(missing_ok=True)
        result = subprocess.run(
            [klayout, "-zz", "-r", str(ROOT / "dayvar" / "layout" / "draw.py"), "-rd", f"cell={cell}",
             "-rd", f"sizes={Path(args.sizes).resolve()}", "-rd", f"out={target.resolve()}"],
            env=environment, capture_output=True, text=True)
        sys.stderr.write(result.stdout + result.stderr)
        # klayout can exit 0 after a script error, so the file is the proof
        if result.returncode != 0 or "ERROR" in result.stdout + result.stderr or not target.is_file():
            raise DayvarError(f"klayout did not write {target}")
        print(f"wrote {target}")


def command_characterise(args):
    from dayvar.characterise import characterise

    spec = load_spec(args.spec)
    elapsed, count = characterise(spec, args.limits, args.core, args.out, args.jobs, args.scratch)
    print(f"wrote {args.out}/varactor_cv.csv, gmid_nmos.csv, gmid_pmos.csv and window.csv "
          f"from {count} ngspice runs on {args.jobs} workers in {elapsed:.1f} s")


def command_compare_tables(args):
    from dayvar.compare import FLOOR, RELATIVE, TABLES, compare_dirs

    problems = compare_dirs(args.committed, args.rebuilt)
    if problems:
        raise DayvarError("rebuilt tables differ from the committed ones:\n  " + "\n  ".join(problems))
    print(f"{', '.join(TABLES)}: {args.rebuilt} agrees with {args.committed} within "
          f"{RELATIVE:g} relative plus {FLOOR:g} of each column's largest value")


def command_check_predictions(args):
    from dayvar.characterise import load_corners
    from dayvar.predict import check, read_predicted

    spec = load_spec(args.spec)
    sizes = load_sizes(args.sizes)
    corners = {corner.process: corner.name for corner in load_corners(args.limits)}
    typical = read_predicted(args.predicted, corners["tt"])
    slow = read_predicted(args.predicted, corners["ss"])
    found = check(spec, sizes, args.limits, args.scratch, args.jobs, typical["f0_ghz"], slow["gain_db"])
    print(f"f0 at {corners['tt']}, 27 C: predicted {found['f0_predicted_ghz']:.4f} GHz, transient "
          f"{found['f0_ghz']:.5f} GHz (window before {found['f0_previous_ghz']:.5f} GHz), "
          f"{100 * found['f0_error']:+.2f} % against a limit of 3 %")
    print(f"gain at {corners['ss']}, {spec.temp_max_c:g} C: predicted {found['gain_predicted_db']:.2f} dB, "
          f"open loop {found['gain_db']:.2f} dB at {found['crossing_ghz']:.4f} GHz, "
          f"{found['gain_error_db']:+.2f} dB against a limit of 1.5 dB")
    print(f"two decks in {found['seconds']:.0f} s")
    if abs(found["f0_error"]) > 0.03 or abs(found["gain_error_db"]) > 1.5:
        raise DayvarError("a prediction lies outside its limit")


def command_check_frequency(args):
    from dayvar.invariants import FREQUENCY_LIMIT, check_frequency, worst

    found = check_frequency(args.predicted, args.signoff_run, args.limits)
    print(f"{'corner':<10}{'predicted (GHz)':>17}{'bench (GHz)':>13}{'error (%)':>11}")
    for row in found:
        print(f"{row.corner:<10}{row.predicted:>17.4f}{row.bench:>13.5f}{100 * row.error:>+11.2f}")
    largest = worst(found)
    print(f"worst: {largest.corner}, {100 * largest.error:+.2f} % against a limit of {100 * FREQUENCY_LIMIT:g} %")
    outside = [row for row in found if abs(row.error) > FREQUENCY_LIMIT]
    if outside:
        raise DayvarError(f"the tc bench's f27 lies more than {100 * FREQUENCY_LIMIT:g} % from the prediction at "
                          + ", ".join(f"{row.corner} ({100 * row.error:+.2f} %)" for row in outside))


def command_tc_study(args):
    from dayvar.study import STEP_LIMIT_PPM, run_study

    spec = load_spec(args.spec)
    sizes = load_sizes(args.sizes)
    names = args.corners.split(",") if args.corners else None
    command = f"dayvar tc-study {args.spec} --sizes {args.sizes} --label {args.label}"
    if args.corners:
        command += f" --corners {args.corners}"
    found = run_study(spec, sizes, args.limits, args.scratch, args.jobs, args.out, args.label, command, names)

    # The sizes of the runs, kept beside them
    kept = Path(args.out) / f"{args.label}_sizes.toml"
    if Path(args.sizes).resolve() != kept.resolve():
        shutil.copyfile(args.sizes, kept)
    worst = max(abs(row[key]) for row in found["merge"] for key in ("g_error", "c_error"))
    print(f"merged fingers against drawn at f0: within {worst:.2e} in G and C")
    print(f"predicted loop gain at the ss corner, {spec.temp_max_c:g} C: {found['gain']:.2f} dB")
    for summary in found["summaries"]:
        verdict = summary["verdict"]
        print(f"{summary['corner']} (vdd {summary['vdd']:g} V):")
        print(f"{'vbias (V)':>12}{'of vdd':>8}{'slope (ppm/K)':>15}")
        for bias, slope in summary["curve"]:
            print(f"{bias:>12.4f}{bias / summary['vdd']:>8.3f}{slope:>15.2f}")
        print(f"  zero slope at {verdict.fractions(verdict.zeros)}; peak {verdict.peak_ppm:+.2f} ppm/K "
              f"at {verdict.peak_bias:.4f} V")
        for row in summary["nearest"]:
            print(f"  nearest the zero at {row['zero']:.3f} V: {row['bias']:g} V, box {row['box']:.2f} ppm/K over "
                  f"{', '.join(f'{t:g}' for t in row['temperatures'])} C, f27 {row['f27_ghz']:.5f} GHz, "
                  f"drift {row['drift_mv_k']:.3f} mV/K")
        if summary["failed"]:
            print(f"  {summary['failed']} runs did not settle")
    if "budget" in found:
        print(f"budget at vbias {found['best']:g} V (slope in ppm/K, each group frozen at 27 C):")
        for name, (slope, box, f27) in found["budget"].items():
            print(f"  {name:<16}{slope:>10.2f}")
        step = found["step"]
        print(f"box TC at vbias {found['best']:g} V: {step['normal']:.3f} ppm/K at the bench's step, "
              f"{step['fine']:.3f} ppm/K at half the step and twice the window ({step['difference']:+.3f})")
    print(f"{found['runs']} runs, {found['wall']:.0f} s wall, {found['cpu'] / 60:.1f} CPU-minutes")
    if "step" in found and abs(found["step"]["difference"]) > STEP_LIMIT_PPM:
        raise DayvarError(f"the box TC moved by {found['step']['difference']:+.3f} ppm/K at half the step, "
                          f"more than {STEP_LIMIT_PPM:g} ppm/K")


def command_tc_reference(args):
    from dayvar.reference import run_reference

    spec = load_spec(args.spec)
    command = f"dayvar tc-reference {args.spec} --sizes {args.sizes} --out {args.out}"
    found = run_reference(spec, args.sizes, args.limits, args.scratch, args.jobs, args.out, command)
    print(f"wrote {args.out} from {found['runs']} runs in {found['wall']:.0f} s wall "
          f"({found['cpu'] / 60:.1f} CPU-minutes)")
    if found["failed"]:
        raise DayvarError(f"{found['failed']} reference runs did not settle; see {args.out}")


def command_check_taylor(args):
    from dayvar.reference import AGREEMENT, BOX_LIMIT_PPM, compare

    spec = load_spec(args.spec)
    found = compare(args.sizes, args.tables, args.limits, args.reference, spec.f_target_ghz * 1e9)
    print(f"{'corner':<10}{'tap':>4}{'zero (V)':>10}{'direct':>9}{'Taylor':>9}{'error':>8}"
          f"{'box, direct':>13}{'predicted':>11}")
    for row in found:
        print(f"{row.corner:<10}{row.pick:>4}{row.zero:>10.4f}{row.direct:>9.1f}{row.required:>9.1f}"
              f"{row.error:>8.1%}{row.box_direct:>13.2f}{row.box_taylor:>11.2f}")
    from dayvar.characterise import load_corners

    name = next(corner.name for corner in load_corners(args.limits) if corner.process == "tt")
    typical = next(row for row in found if row.corner == name)
    problems = [f"{row.corner}: the Taylor requirement {row.required:+.1f} ppm/K "
                + ("differs in sign from" if row.required * row.direct <= 0 else
                   f"lies {row.error:+.1%} from")
                + f" the direct reference {row.direct:+.1f} ppm/K" for row in found if not row.agrees]
    if abs(typical.box_taylor - typical.box_direct) > BOX_LIMIT_PPM:
        problems.append(f"{typical.corner}: predicted box TC {typical.box_taylor:.2f} ppm/K at the default tap, "
                        f"direct {typical.box_direct:.2f} ppm/K, more than {BOX_LIMIT_PPM:g} ppm/K apart")
    if problems:
        raise DayvarError("Taylor step against the direct reference:\n  " + "\n  ".join(problems))
    print(f"the Taylor requirement agrees with the direct reference in sign and within {AGREEMENT:.0%} at "
          f"{len(found)} corners, and the box TC at {typical.corner} within {BOX_LIMIT_PPM:g} ppm/K")


def command_check_sweeps(args):
    from dayvar.authority import PEAK_MIN_PPM, REACH, check_sweeps
    from dayvar.characterise import load_corners

    corners = [(corner.name, corner.vdd) for corner in load_corners(args.limits)]
    verdicts = check_sweeps(corners, args.runs, args.label)
    for verdict in verdicts:
        print(f"{verdict.corner:<10} zero slope at {verdict.fractions(verdict.inside)}; "
              f"peak {verdict.peak_ppm:+.2f} ppm/K at {verdict.peak_bias:.4f} V")
    print(f"rule 9 holds at {len(verdicts)} corners: a zero between {REACH[0]:g} and {REACH[1]:g} of vdd "
          f"and a peak of at least {PEAK_MIN_PPM:+g} ppm/K")


def command_regions(args):
    from dayvar.regions import FLAT_PPM_K, label_points, spans
    from dayvar.tables import read_table

    rows = read_table(Path(args.tables) / "varactor_cv.csv", "varactor_cv")
    points = label_points(rows, args.process, args.amplitude)
    print(f"{args.process}, amplitude {args.amplitude:g} V, flat within +-{FLAT_PPM_K:g} ppm/K")
    print(f"{'region':<10}{'vgb from':>10}{'to':>8}{'extreme':>12}{'at':>8}")
    for span in spans(points):
        print(f"{span.label:<10}{span.vgb_low:>10.2f}{span.vgb_high:>8.2f}"
              f"{span.extreme_tc:>12.1f}{span.extreme_vgb:>8.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dayvar")
    commands = parser.add_subparsers(dest="command", required=True)

    spec = commands.add_parser("spec", help="read and check a spec file")
    spec.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    spec.set_defaults(run=command_spec)

    for name, run, out, text in (("netlist", command_netlist, "cells", "render the schematic netlists"),
                                 ("layout", command_layout, "build/gds", "draw the layouts of the core, divider and selector")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
        sub.add_argument("--sizes", default=DEFAULT_SIZES)
        sub.add_argument("--out", default=out)
        if name == "netlist":
            sub.add_argument("--models", default="models")
            sub.add_argument("--tables", default="tables")
            sub.add_argument("--limits", default=DEFAULT_LIMITS)
        sub.set_defaults(run=run)

    check = commands.add_parser("check", help="wrong-region test of the design against the tables")
    check.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    check.add_argument("--sizes", default=DEFAULT_SIZES)
    check.add_argument("--tables", default="tables")
    check.add_argument("--limits", default=DEFAULT_LIMITS)
    check.set_defaults(run=command_check)

    sizer = commands.add_parser("size", help="size the oscillator from the spec and tables")
    sizer.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    sizer.add_argument("--tables", default="tables")
    sizer.add_argument("--limits", default=DEFAULT_LIMITS)
    sizer.add_argument("--out", default="design")
    sizer.add_argument("--scratch", default="build/size")
    sizer.add_argument("--jobs", type=int, default=CORES)
    sizer.set_defaults(run=command_size)

    characterise = commands.add_parser("characterise", help="tabulate the varactor and the devices")
    characterise.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    characterise.add_argument("--limits", default=DEFAULT_LIMITS)
    characterise.add_argument("--core", default=DEFAULT_CORE)
    characterise.add_argument("--out", default="tables")
    characterise.add_argument("--scratch", default="build/characterise")
    characterise.add_argument("--jobs", type=int, default=CORES)
    characterise.set_defaults(run=command_characterise)

    compare = commands.add_parser("compare-tables", help="hold rebuilt tables to the committed ones")
    compare.add_argument("committed")
    compare.add_argument("rebuilt")
    compare.set_defaults(run=command_compare_tables)

    predictions = commands.add_parser("check-predictions", help="predicted f0 and gain against ngspice")
    predictions.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    predictions.add_argument("--sizes", default=DEFAULT_SIZES)
    predictions.add_argument("--predicted", default="design/predicted.md")
    predictions.add_argument("--limits", default=DEFAULT_LIMITS)
    predictions.add_argument("--scratch", default="build/predict")
    predictions.add_argument("--jobs", type=int, default=2)
    predictions.set_defaults(run=command_check_predictions)

    frequency = commands.add_parser("check-frequency", help="predicted f27 at each corner's tap against the tc bench")
    frequency.add_argument("--predicted", default="design/predicted.md")
    # --run holds the signoff run folder; args.run is the command
    frequency.add_argument("--run", dest="signoff_run", default="build/signoff/lcosc")
    frequency.add_argument("--limits", default=DEFAULT_LIMITS)
    frequency.set_defaults(run=command_check_frequency)

    study = commands.add_parser("tc-study", help="slope sweeps at every corner, TC budget at tt")
    study.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    study.add_argument("--sizes", default=DEFAULT_SIZES)
    study.add_argument("--label", default="sized")
    study.add_argument("--limits", default=DEFAULT_LIMITS)
    study.add_argument("--out", default="doc/runs")
    study.add_argument("--scratch", default="build/study")
    study.add_argument("--corners", default="", help="names, comma-separated; every corner if empty")
    study.add_argument("--jobs", type=int, default=CORES)
    study.set_defaults(run=command_tc_study)

    reference = commands.add_parser("tc-reference", help="direct reference runs at the taps around each pick")
    reference.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    reference.add_argument("--sizes", default=DEFAULT_SIZES)
    reference.add_argument("--limits", default=DEFAULT_LIMITS)
    reference.add_argument("--out", default="doc/runs/reference.csv")
    reference.add_argument("--scratch", default="build/reference")
    reference.add_argument("--jobs", type=int, default=CORES)
    reference.set_defaults(run=command_tc_reference)

    taylor = commands.add_parser("check-taylor", help="Taylor requirement against the direct reference")
    taylor.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    taylor.add_argument("--sizes", default=DEFAULT_SIZES)
    taylor.add_argument("--tables", default="tables")
    taylor.add_argument("--limits", default=DEFAULT_LIMITS)
    taylor.add_argument("--reference", default="doc/runs/reference.csv")
    taylor.set_defaults(run=command_check_taylor)

    sweeps = commands.add_parser("check-sweeps", help="rule 9 on the recorded slope sweeps")
    sweeps.add_argument("--runs", default="doc/runs")
    sweeps.add_argument("--label", default="sized")
    sweeps.add_argument("--limits", default=DEFAULT_LIMITS)
    sweeps.set_defaults(run=command_check_sweeps)

    regions = commands.add_parser("regions", help="label the varactor's TC regions by bias")
    regions.add_argument("--tables", default="tables")
    regions.add_argument("--process", default="tt")
    regions.add_argument("--amplitude", type=float, default=0.0)
    regions.set_defaults(run=command_regions)

    add_oxide(commands)
    add_pn_study(commands)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except DayvarError as error:
        print(f"dayvar: {error}", file=sys.stderr)
        return 2
    return 0
