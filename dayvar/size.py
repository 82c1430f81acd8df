# ------------------------------------------------------------------------------
# size.py : sizes of the oscillator from the spec and tables
# ------------------------------------------------------------------------------

import copy
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from dayvar import DayvarError
from dayvar import ngspice, spiral
from dayvar.characterise import load_corners
from dayvar.netlist import render_core
from dayvar.ngspice import Corner, Run
from dayvar.tables import AMPLITUDES, AMPLITUDE_COLUMNS, TEMPERATURES, read_table

# ==============================================================================
# Rules
# ==============================================================================

GAIN_MIN_DB       = 9.0     # open loop at 0 degrees, slow corner, hottest point
SWING_MIN_VPP     = 1.32    # swing row of 1.2 Vpp with 10 % margin
CURRENT_MARGIN    = 0.9     # of the spec's current budget, before layout
GMID_MAX          = 10.0    # S/A at tt, so that gm follows W
VARACTOR_SHARE    = 0.5
PAIR_SHARE        = 0.25
DIVIDER_MA        = 0.03    # allowance for the bias divider until it is drawn

SPIRAL_OD_MAX_UM  = 330.0
SPIRAL_L_RANGE    = (3e-9, 6e-9)
SPIRAL_TURNS      = (3, 4, 5)

PAIR_NMOS_STEPS   = (2, 4, 6, 8, 10, 12, 14, 16, 20, 24, 28, 32, 40, 48)
PMOS_PER_NMOS     = (1.0, 1.5, 2.0)
TAIL_STEP         = 4
TAIL_MAX          = 200

MIM_AREA_FF_UM2   = 1.5     # SG13G2 process specification, section 2.12
MIM_EDGE_FF_UM    = 0.04
MIM_MIN_UM        = 2.1     # the layout's least plate with room for its top-plate tab
MIM_GRID_UM       = 0.01

# Parts that the sizing step does not change: the reference and start-up of
# the first core, its bias capacitor and the finger widths
FIXED = {
    "reference": {"finger_w": 5.0, "l": 1.0, "mirror_fingers": 2, "diode_fingers": 2,
                  "wide_fingers": 8, "resistor_w": 1.0, "resistor_l": 7.0},
    "startup":   {"pullup_w": 5.0, "pullup_l": 20.0, "sense_fingers": 2, "kick_fingers": 1,
                  "finger_w": 5.0, "l": 1.0},
    "bias_cap":  {"w": 36.5, "l": 36.5},
}
PAIR_NMOS = {"finger_w": 5.0, "l": 0.6}
PAIR_PMOS = {"finger_w": 5.0, "l": 0.5}
TAIL      = {"finger_w": 5.0, "l": 1.0}
VARACTOR  = {"finger_w": 10.0, "l": 1.0}

# ==============================================================================
# Operating points of the core
# ==============================================================================

@dataclass(frozen=True)
class Point:
    corner:      str
    temperature: float
    vcm:         float
    idd_ma:      float
    tail_ma:     float
    g_ms:        float
    c_ff:        float
    gm_id_n:     float
    gm_id_p:     float


def core_deck(netlist_path, corner, temperature, vbias, f_hz, probes=True) -> str:
    """Operating point and the differential admittance at f0 of the core.
    The probes read finger 0 of each group, so a merged core runs without them."""
    probe_n = "@n.xdut.xmn1_0.nsg13_hv_nmos"
    probe_p = "@n.xdut.xmp1_0.nsg13_hv_pmos"
    probe_t = "@n.xdut.xmt_0.nsg13_hv_pmos"
    lines = [f"* core at {corner.name}, {temperature} C",
             *ngspice.model_lines(Corner(corner.process, corner.res, corner.cap)),
             f".temp {temperature:g}",
             f".include {netlist_path}",
             f"vdd vdd 0 {corner.vdd:g}",
             f"vbias vbias 0 {vbias:g}",
             # Bench-only DC path for the spiral; 1 H is an open circuit at f0
             "ldc outp outn 1",
             "iin outn outp dc 0 ac 1",
             "xdut vdd 0 outp outn vbias lcosc_core",
             ".control", "set numdgt=10", "op"]
    if probes:
        lines += ["let vcm = (v(outp) + v(outn))/2",
                  "let idd_ma = -1000*i(vdd)",
                  f"let tail_ma = 1000*{probe_t}[ids]",
                  f"let gm_id_n = {probe_n}[gm]/{probe_n}[ids]",
                  f"let gm_id_p = {probe_p}[gm]/{probe_p}[ids]",
                  "print vcm idd_ma tail_ma gm_id_n gm_id_p"]
    lines += [f"ac lin 1 {f_hz:.6g} {f_hz:.6g}",
              "let admittance = 1/(v(outp) - v(outn))",
              "let g_ms = 1000*real(admittance)",
              f"let c_ff = 1e15*imag(admittance)/(2*pi*{f_hz:.6g})",
              "print g_ms c_ff",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Simulator:
    """Runs the core at corners and temperatures; one folder per run."""

    def __init__(self, scratch, workers, f_hz):
        self.scratch = Path(scratch)
        self.workers = workers
        self.f_hz = f_hz
        self.sets = 0
        self.runs = 0
        self.seconds = 0.0

    def points(self, batches) -> list[list[Point]]:
        """batches: (sizes, [(corner, temperature, vbias), ...]) pairs, run together."""
        jobs, keys = [], []
        for sizes, requests in batches:
            self.sets += 1
            folder = self.scratch / f"set{self.sets:03d}"
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / "lcosc_core.spice"
            netlist.write_text(render_core(sizes))
            for index, (corner, temperature, vbias) in enumerate(requests):
                jobs.append(Run(folder / f"{corner.name}_{temperature:g}_{index}",
                                core_deck(netlist.resolve(), corner, temperature, vbias, self.f_hz),
                                temperature))
                keys.append((len(keys), sizes, corner, temperature))
        start = time.monotonic()
        logs = ngspice.run_all(jobs, self.workers)
        self.seconds += time.monotonic() - start
        self.runs += len(jobs)

        found = []
        cursor = 0
        for sizes, requests in batches:
            batch = []
            for corner, temperature, _ in requests:
                job, log = jobs[cursor], logs[cursor]
                cursor += 1
                values = {name: ngspice.printed(log, name, 1, job.folder)[0]
                          for name in ("vcm", "idd_ma", "tail_ma", "g_ms", "c_ff", "gm_id_n", "gm_id_p")}
                batch.append(Point(corner.name, temperature, values["vcm"], values["idd_ma"],
                                   values["tail_ma"] * sizes["tail"]["fingers"], values["g_ms"],
                                   values["c_ff"], values["gm_id_n"], values["gm_id_p"]))
            found.append(batch)
        return found

# ==============================================================================
# Table look-ups
# ==============================================================================

class Varactor:
    """C of one unit at tt from tables/varactor_cv.csv, in fF."""

    def __init__(self, rows, process="tt"):
        self.curves = {}
        for row in rows:
            if row["process"] != process:
                continue
            curve = self.curves.setdefault(int(row["temp_c"]), [])
            curve.append((float(row["vgb_v"]), [row[AMPLITUDE_COLUMNS[a]] for a in AMPLITUDES]))
        if 27 not in self.curves:
            raise DayvarError(f"varactor table: no rows at {process} and 27 C")
        for curve in self.curves.values():
            curve.sort()

    def capacitance(self, vgb, amplitude, temperature=27) -> float:
        curve = self.curves[temperature]
        if not curve[0][0] <= vgb <= curve[-1][0]:
            raise DayvarError(f"varactor table: Vgb = {vgb:.3f} V is outside the table")
        low = max(index for index, (bias, _) in enumerate(curve) if bias <= vgb)
        high = min(low + 1, len(curve) - 1)
        part = 0.0 if high == low else (vgb - curve[low][0]) / (curve[high][0] - curve[low][0])
        by_amplitude = [curve[low][1][k] * (1 - part) + curve[high][1][k] * part
                        for k in range(len(AMPLITUDES))]
        # Linear between the amplitude columns; held at the last one beyond it
        if amplitude >= AMPLITUDES[-1]:
            return by_amplitude[-1]
        upper = next(k for k, value in enumerate(AMPLITUDES) if value > amplitude)
        lower = upper - 1
        span = AMPLITUDES[upper] - AMPLITUDES[lower]
        share = (amplitude - AMPLITUDES[lower]) / span
        return by_amplitude[lower] * (1 - share) + by_amplitude[upper] * share


def gm_id_from_table(rows, process, length, current_per_um_ua) -> float:
    """gm/ID at 27 C where ID/W equals the given current density."""
    points = sorted((row["id_w_ua_um"], row["gm_id_s_a"]) for row in rows
                    if row["process"] == process and row["temp_c"] == "27"
                    and abs(float(row["l_um"]) - length) < 1e-9)
    if not points:
        raise DayvarError(f"gm/ID table: no rows at {process}, 27 C and L = {length} um")
    if not points[0][0] <= current_per_um_ua <= points[-1][0]:
        raise DayvarError(f"gm/ID table: {current_per_um_ua:.3g} uA/um is outside the table")
    for (low_i, low_g), (high_i, high_g) in zip(points, points[1:]):
        if low_i <= current_per_um_ua <= high_i and high_i > low_i:
            part = (current_per_um_ua - low_i) / (high_i - low_i)
            return low_g + part * (high_g - low_g)
    return points[-1][1]

# ==============================================================================
# Tank
# ==============================================================================

def mim_side(c_ff) -> float:
    """Side of a square MIM capacitor of c_ff, on the drawing grid."""
    side = (-4 * MIM_EDGE_FF_UM + math.sqrt(16 * MIM_EDGE_FF_UM ** 2 + 4 * MIM_AREA_FF_UM2 * c_ff)) / (
        2 * MIM_AREA_FF_UM2)
    return max(MIM_MIN_UM, math.ceil(side / MIM_GRID_UM - 1e-9) * MIM_GRID_UM)


def mim_ff(side) -> float:
    return MIM_AREA_FF_UM2 * side * side + MIM_EDGE_FF_UM * 4 * side


def swing_vpp(tail_ma, rp_ohm) -> float:
    """Differential peak-to-peak swing of a current-limited complementary pair."""
    return 2 * 4 / math.pi * tail_ma * 1e-3 * rp_ohm


def gain_db(g_ms, rp_ohm) -> float:
    if g_ms >= 0:
        return -math.inf
    return 20 * math.log10(-g_ms * 1e-3 * rp_ohm)

# ==============================================================================
# Result
# ==============================================================================

@dataclass
class Sizing:
    sizes:     dict
    spiral:    spiral.Geometry
    figures:   dict = field(default_factory=dict)
    corners:   list = field(default_factory=list)
    sweep:     list = field(default_factory=list)
    runs:      int = 0
    seconds:   float = 0.0


class Refused(DayvarError):
    """A spec that the rules cannot meet; the message names the figure."""


def base_sizes(pair, tail, varactor, mim) -> dict:
    pair_nmos, pair_pmos = pair
    sizes = copy.deepcopy(FIXED)
    sizes["pair_nmos"] = dict(PAIR_NMOS, fingers=pair_nmos)
    sizes["pair_pmos"] = dict(PAIR_PMOS, fingers=pair_pmos)
    sizes["tail"] = dict(TAIL, fingers=tail)
    sizes["varactor"] = dict(VARACTOR, fingers=varactor)
    sizes["tank_cap"] = {"w": mim, "l": mim}
    return {key: sizes[key] for key in ("pair_nmos", "pair_pmos", "tail", "reference", "startup",
                                        "varactor", "tank_cap", "bias_cap")}


def even_up(value, step=2) -> int:
    return max(step, step * math.ceil(value / step - 1e-9))


def even_down(value, step=2) -> int:
    return step * math.floor(value / step + 1e-9)


def size(spec, tables, limits, scratch, workers) -> Sizing:
    f_hz = spec.f_target_ghz * 1e9
    omega = 2 * math.pi * f_hz
    hot, cold = spec.temp_max_c, spec.temp_min_c
    sweep = sorted({cold, hot, *(float(t) for t in TEMPERATURES if cold < t < hot), 27.0})
    budget_ma = spec.idd_max_ma * CURRENT_MARGIN
    tables = Path(tables)

    corners = load_corners(limits)
    by_process = {corner.process: corner for corner in corners}
    if "tt" not in by_process or "ss" not in by_process:
        raise DayvarError(f"{limits}: sizing needs a tt and an ss corner")
    typical, slow = by_process["tt"], by_process["ss"]

    varactor_rows = read_table(tables / "varactor_cv.csv", "varactor_cv")
    varactors = {corner.name: Varactor(varactor_rows, corner.process) for corner in corners}
    gmid = {device: read_table(tables / f"gmid_{device}.csv", f"gmid_{device}") for device in ("nmos", "pmos")}

    # Spiral
    geometry = spiral.best_geometry(f_hz, hot, SPIRAL_OD_MAX_UM, *SPIRAL_L_RANGE, turns=SPIRAL_TURNS)
    inductance = spiral.inductance_wheeler(geometry)

    def series_r(temperature):
        return spiral.resistance(geometry, f_hz, temperature)

    def parallel_r(temperature):
        quality = omega * inductance / series_r(temperature)
        return series_r(temperature) * (1 + quality ** 2)

    c_needed = 1 / (inductance * (omega ** 2 + (series_r(27) / inductance) ** 2)) * 1e15
    c_outside = spec.c_load_ff / 2 + spiral.oxide_capacitance(geometry) * 1e15 / 4
    simulator = Simulator(scratch, workers, f_hz)

    def sweep_of(corner_list):
        return [(corner, temperature, corner.vdd / 2) for corner in corner_list for temperature in sweep]

    # First guess of the varactor: six tenths of the tank at its 0.3 V value
    vgb_guess = 0.93 - typical.vdd / 2
    unit_guess = varactors[typical.name].capacitance(vgb_guess, 0.3)
    varactor_fingers = even_up(0.6 * c_needed / (unit_guess / 2))
    pair_fingers, tail_fingers = (8, 16), 32
    mim = MIM_MIN_UM

    for attempt in range(3):
        # Tail per finger and the rest of the supply current, over corners and sweep
        sizes = base_sizes(pair_fingers, tail_fingers, varactor_fingers, mim)
        points, = simulator.points([(sizes, sweep_of(corners))])
        per_finger = {(point.corner, point.temperature): point.tail_ma / tail_fingers for point in points}
        other = {(point.corner, point.temperature): point.idd_ma - point.tail_ma for point in points}

        def supply(fingers):
            worst = max(points, key=lambda point: fingers * per_finger[(point.corner, point.temperature)]
                        + other[(point.corner, point.temperature)])
            key = (worst.corner, worst.temperature)
            return fingers * per_finger[key] + other[key] + DIVIDER_MA, worst

        # Least tail for the swing at the slow corner's hottest point
        needed = SWING_MIN_VPP * math.pi / 8 / (per_finger[(slow.name, hot)] * 1e-3 * parallel_r(hot))
        least = even_up(needed, TAIL_STEP)
        current, worst = supply(least)
        if least > TAIL_MAX or current > budget_ma:
            raise Refused(f"supply current: a swing of {SWING_MIN_VPP:g} Vpp at {slow.name} and {hot:g} C "
                          f"needs {current:.2f} mA at {worst.corner} and {worst.temperature:g} C, over "
                          f"the budget of {budget_ma:.2f} mA ({CURRENT_MARGIN:g} of {spec.idd_max_ma:g} mA)")
        tails = [fingers for fingers in range(least, TAIL_MAX + 1, TAIL_STEP) if supply(fingers)[0] <= budget_ma]

        # Pair: of the pairs whose gain reaches the rule at the largest tail
        # inside the budget, the one with the least capacitance
        def gm_id_tt(pair, tail):
            tail_tt_ma = tail * per_finger[(typical.name, 27.0)]
            density_n = tail_tt_ma * 1e3 / 2 / (pair[0] * PAIR_NMOS["finger_w"])
            density_p = tail_tt_ma * 1e3 / 2 / (pair[1] * PAIR_PMOS["finger_w"])
            return max(gm_id_from_table(gmid["nmos"], "tt", PAIR_NMOS["l"], density_n),
                       gm_id_from_table(gmid["pmos"], "tt", PAIR_PMOS["l"], density_p))

        largest = tails[-1]
        pairs = sorted({(nmos, even_up(ratio * nmos)) for ratio in PMOS_PER_NMOS for nmos in PAIR_NMOS_STEPS
                        if gm_id_tt((nmos, even_up(ratio * nmos)), largest) <= GMID_MAX})
        if not pairs:
            raise Refused(f"gm/ID: every pair runs above {GMID_MAX:g} S/A at tt")
        results = simulator.points([(base_sizes(pair, largest, varactor_fingers, mim), [(slow, hot, slow.vdd / 2)])
                                    for pair in pairs])
        outcome = {pair: (gain_db(batch[0].g_ms, parallel_r(hot)), batch[0].c_ff)
                   for pair, batch in zip(pairs, results)}
        passing = [pair for pair, (gain, _) in outcome.items() if gain >= GAIN_MIN_DB]
        if not passing:
            best = max(outcome, key=lambda pair: outcome[pair][0])
            raise Refused(f"loop gain: the best pair within gm/ID {GMID_MAX:g} S/A ({best[0]} NMOS and "
                          f"{best[1]} PMOS fingers) reaches {outcome[best][0]:.1f} dB at {slow.name} and "
                          f"{hot:g} C with the largest tail inside the current budget, below "
                          f"{GAIN_MIN_DB:g} dB")
        pair_fingers = min(passing, key=lambda pair: (outcome[pair][1], pair))

        # Tail: the least that keeps the gain, within the gm/ID bound
        trial = [tail for tail in tails if gm_id_tt(pair_fingers, tail) <= GMID_MAX]
        results = simulator.points([(base_sizes(pair_fingers, tail, varactor_fingers, mim),
                                     [(slow, hot, slow.vdd / 2)]) for tail in trial])
        tail_fingers = next((tail for tail, batch in zip(trial, results)
                             if gain_db(batch[0].g_ms, parallel_r(hot)) >= GAIN_MIN_DB), largest)

        # Tank at tt and 27 C with vbias in the middle of its window
        sizes = base_sizes(pair_fingers, tail_fingers, varactor_fingers, MIM_MIN_UM)
        (point,), = simulator.points([(sizes, [(typical, 27.0, typical.vdd / 2)])])
        vgb = point.vcm - typical.vdd / 2
        amplitude = swing_vpp(point.tail_ma, parallel_r(27)) / 4
        unit_small = varactors[typical.name].capacitance(vgb, 0.0)
        unit_large = varactors[typical.name].capacitance(vgb, amplitude)
        c_rest = point.c_ff - varactor_fingers * unit_small / 2 - 2 * mim_ff(MIM_MIN_UM)
        room = c_needed - c_rest - c_outside - 2 * mim_ff(MIM_MIN_UM)
        fingers = even_down(room / (unit_large / 2))
        if fingers < 2:
            raise Refused(f"frequency: the pair, loads and spiral alone hold {c_rest + c_outside:.0f} fF, "
                          f"so no varactor fits in the {c_needed:.0f} fF that {spec.f_target_ghz:g} GHz needs")
        c_var = fingers * unit_large / 2
        mim = mim_side((c_needed - c_rest - c_outside - c_var) / 2)
        settled = fingers == varactor_fingers
        varactor_fingers = fingers
        if settled and attempt:
            break

    sizes = base_sizes(pair_fingers, tail_fingers, varactor_fingers, mim)
    sizing = Sizing(sizes, geometry, sweep=sweep)
    evaluate(sizing, simulator, corners, varactors, sweep, f_hz, inductance, series_r, parallel_r,
             c_outside, c_needed, hot, slow, typical)

    gain = min(row["gain_db"] for row in sizing.corners if row["corner"] == slow.name)
    swing = min(row["swing_vpp"] for row in sizing.corners if row["corner"] == slow.name)
    current = max(row["idd_ma"] for row in sizing.corners)
    if gain < GAIN_MIN_DB:
        raise Refused(f"loop gain: {gain:.1f} dB at {slow.name} after sizing, below {GAIN_MIN_DB:g} dB")
    if swing < SWING_MIN_VPP:
        raise Refused(f"swing: {swing:.2f} Vpp at {slow.name} after sizing, below {SWING_MIN_VPP:g} Vpp")
    if current > budget_ma:
        raise Refused(f"supply current: {current:.2f} mA after sizing, over {budget_ma:.2f} mA")

    sizing.runs = simulator.runs
    sizing.seconds = simulator.seconds
    return sizing


def evaluate(sizing, simulator, corners, varactors, sweep, f_hz, inductance, series_r, parallel_r,
             c_outside, c_needed, hot, slow, typical):
    sizes = sizing.sizes
    fingers = sizes["varactor"]["fingers"]
    requests = [(corner, temperature, corner.vdd / 2) for corner in corners for temperature in sweep]
    points, = simulator.points([(sizes, requests)])
    rows = []
    for corner in corners:
        mine = [point for point in points if point.corner == corner.name]
        at27 = next(point for point in mine if point.temperature == 27.0)
        vgb = at27.vcm - corner.vdd / 2
        amplitude = swing_vpp(at27.tail_ma, parallel_r(27)) / 4
        unit_small = varactors[corner.name].capacitance(vgb, 0.0)
        unit_large = varactors[corner.name].capacitance(vgb, amplitude)
        c_total = at27.c_ff - fingers * unit_small / 2 + fingers * unit_large / 2 + c_outside
        omega_sq = 1 / (inductance * c_total * 1e-15) - (series_r(27) / inductance) ** 2
        rows.append({
            "corner":    corner.name,
            "f0_ghz":    math.sqrt(omega_sq) / (2 * math.pi) / 1e9,
            "gain_db":   min(gain_db(point.g_ms, parallel_r(point.temperature)) for point in mine),
            "swing_vpp": min(swing_vpp(point.tail_ma, parallel_r(point.temperature)) for point in mine),
            "idd_ma":    max(point.idd_ma for point in mine) + DIVIDER_MA,
            "tail_ma":   max(point.tail_ma for point in mine),
            "vcm_v":     at27.vcm,
            "gm_id_n":   at27.gm_id_n,
            "gm_id_p":   at27.gm_id_p,
        })
        if corner is typical:
            c_mim = 2 * mim_ff(sizes["tank_cap"]["w"])
            c_var = fingers * unit_large / 2
            c_pair = at27.c_ff - fingers * unit_small / 2 - c_mim
            sizing.figures.update({
                "c_needed_ff": c_needed, "c_total_ff": c_total, "c_var_ff": c_var, "c_pair_ff": c_pair,
                "c_mim_ff": c_mim, "c_outside_ff": c_outside,
                "varactor_share": c_var / c_total, "pair_share": c_pair / c_total,
                "amplitude_v": amplitude, "vgb_v": vgb, "vbias_v": corner.vdd / 2,
            })
    sizing.corners = rows

# ==============================================================================
# Writers
# ==============================================================================

SECTION_NOTES = {
    "pair_nmos": "cross-coupled NMOS, fingers per device",
    "pair_pmos": "cross-coupled PMOS, fingers per device",
    "tail":      "tail current source, mirrored from the reference",
    "reference": "constant-gm reference of the first core, unchanged",
    "startup":   "start-up of the first core, unchanged",
    "varactor":  "varactor fingers per device",
    "tank_cap":  "each of the two cross-wired MIM halves, trims f0",
    "bias_cap":  "vbias decoupling",
    "spiral":    "inductor2, um and turns",
}


def sizes_text(sizing, command) -> str:
    sizes = dict(sizing.sizes)
    sizes["spiral"] = {"w": sizing.spiral.w, "s": sizing.spiral.s, "d": sizing.spiral.d,
                       "turns": int(sizing.spiral.nr)}
    lines = [f"# Generated by '{command}'; do not edit.",
             "# " + "-" * 78,
             "# sizes.toml : sizes of lcosc from the sizing step",
             "# " + "-" * 78]
    for section, values in sizes.items():
        lines += ["", f"# {SECTION_NOTES[section]}", f"[{section}]"]
        width = max(len(key) for key in values)
        for key, value in values.items():
            text = str(value) if isinstance(value, int) else f"{value:.6g}"
            if isinstance(value, float) and "." not in text and "e" not in text:
                text += ".0"
            lines.append(f"{key:<{width}} = {text}")
    return "\n".join(lines) + "\n"


def predicted_text(sizing, spec, command) -> str:
    geometry = sizing.spiral
    f_hz = spec.f_target_ghz * 1e9
    figures = sizing.figures
    inductance = spiral.inductance_wheeler(geometry)
    lines = [f"<!-- Generated by '{command}'; do not edit. -->", "",
             "# Predicted figures of lcosc", "",
             "Figures from the sizing step, before layout. They come from the spiral model, the",
             "tables and ngspice runs of the core (operating point and an AC analysis at f0 with",
             "the tank nodes joined for DC only).", "",
             "## 1 Spiral", "",
             "The spiral is the kit's inductor2 with the geometry below.", "",
             "| Figure | Value |", "|---|---|",
             f"| turns, width, space, inner diameter | {geometry.nr}, {geometry.w:g} um, {geometry.s:g} um, "
             f"{geometry.d:g} um |",
             f"| outer diameter | {spiral.outer_diameter(geometry):.1f} um |",
             f"| area with the fill block | {spiral.area_um2(geometry) / 1e6:.4f} mm2 |",
             f"| L (modified Wheeler) | {inductance * 1e9:.3f} nH |",
             f"| R at f0, 27 C and 120 C | {spiral.resistance(geometry, f_hz, 27):.3f} ohm, "
             f"{spiral.resistance(geometry, f_hz, 120):.3f} ohm |",
             f"| Q at f0, 27 C and 120 C | {spiral.quality(geometry, f_hz, 27):.2f}, "
             f"{spiral.quality(geometry, f_hz, 120):.2f} |",
             f"| oxide C | {spiral.oxide_capacitance(geometry) * 1e15:.1f} fF |", "",
             "## 2 Tank at tt and 27 C", "",
             f"The tank is trimmed to {spec.f_target_ghz:g} GHz with vbias = {figures['vbias_v']:.2f} V "
             f"(Vgb = {figures['vgb_v']:.3f} V) and a predicted amplitude of {figures['amplitude_v']:.3f} V "
             "on each node. Capacitances are differential.", "",
             "| Part | C (fF) | Share |", "|---|---|---|"]
    total = figures["c_total_ff"]
    for name, key in (("varactors, first harmonic", "c_var_ff"), ("pair and core wiring", "c_pair_ff"),
                      ("MIM trim", "c_mim_ff"), ("loads and spiral oxide", "c_outside_ff")):
        lines.append(f"| {name} | {figures[key]:.1f} | {figures[key] / total:.1%} |")
    lines += [f"| total | {total:.1f} | |", ""]
    notes = []
    if figures["varactor_share"] < VARACTOR_SHARE:
        notes.append(f"The varactor share is {figures['varactor_share']:.1%}, "
                     f"{VARACTOR_SHARE - figures['varactor_share']:.1%} short of the rule's "
                     f"{VARACTOR_SHARE:.0%}.")
    if figures["pair_share"] > PAIR_SHARE:
        notes.append(f"The pair's share is {figures['pair_share']:.1%}, "
                     f"{figures['pair_share'] - PAIR_SHARE:.1%} over the rule's {PAIR_SHARE:.0%}, "
                     f"because the {GAIN_MIN_DB:g} dB gain needs it.")
    if notes:
        lines += [" ".join(notes), ""]
    lines += ["## 3 Corners", "",
              f"Every corner is run at {', '.join(f'{t:g}' for t in sizing.sweep)} C with vbias at half its vdd. "
              "f0 is at 27 C; gain and swing are the least and current the largest over the temperatures. "
              f"The current counts {DIVIDER_MA:g} mA for the divider. The swing assumes a current-limited "
              "pair and leaves out the varactor loss.", "",
              "| Corner | f0 (GHz) | gain (dB) | swing (Vpp) | current (mA) | tail (mA) | Vcm at 27 C (V) "
              "| gm/ID n, p at 27 C (S/A) |",
              "|---|---|---|---|---|---|---|---|"]
    for row in sizing.corners:
        lines.append(f"| {row['corner']} | {row['f0_ghz']:.4f} | {row['gain_db']:.2f} | {row['swing_vpp']:.2f} "
                     f"| {row['idd_ma']:.3f} | {row['tail_ma']:.3f} | {row['vcm_v']:.3f} "
                     f"| {row['gm_id_n']:.2f}, {row['gm_id_p']:.2f} |")
    lines += ["", "## 4 Run", "",
              f"The sizing ran {sizing.runs} ngspice decks."]
    return "\n".join(lines) + "\n"
