# ------------------------------------------------------------------------------
# size.py : sizes of the oscillator from the spec and tables
# ------------------------------------------------------------------------------

import copy
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from dayvar import DayvarError
from dayvar import authority, ngspice, spiral
from dayvar.characterise import load_corners
from dayvar.check import RULE5_MARGIN, region_test, window
from dayvar.invariants import FREQUENCY_LIMIT
from dayvar.taps import CornerTaps, judge, place
from dayvar.regions import classify
from dayvar.taylor import REFERENCE_C, ROOT_SPAN_V, Source, Tank
from dayvar.frequency import HOLD_NS, STEPS_PER_PERIOD, run_settled, settle_held, transient_deck
from dayvar.netlist import render_core
from dayvar.ngspice import Corner, Run
from dayvar.tables import TEMPERATURES, Varactor, read_table

# ==============================================================================
# Rules
# ==============================================================================

GAIN_MIN_DB       = 9.0     # open loop at 0 degrees, slow corner, hottest point
SWING_MIN_VPP     = 1.32    # swing row of 1.2 Vpp with 10 % margin
CURRENT_MARGIN    = 0.9     # of the spec's current budget, before layout
GMID_MAX          = 10.0    # S/A at tt, so that gm follows W
PAIR_SHARE        = 0.25
DIVIDER_MA        = 0.03    # divider allowance of the search; the final check runs its rppd
DIVIDER_W_UM      = 2.0
DIVIDER_OHM       = 80000.0

SPIRAL_OD_MAX_UM  = 330.0
SPIRAL_L_RANGE    = (3e-9, 6e-9)
SPIRAL_TURNS      = (3, 4, 5)

PAIR_NMOS_STEPS   = (2, 4, 6, 8, 10, 12, 14, 16, 20, 24, 28, 32, 40, 48)
PMOS_PER_NMOS     = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
TAIL_STEP         = 4
TAIL_MAX          = 200

MIM_AREA_FF_UM2   = 1.5     # SG13G2 process specification, section 2.12
MIM_EDGE_FF_UM    = 0.04
MIM_MIN_UM        = 2.1     # the layout's least plate with room for its top-plate tab
MIM_GRID_UM       = 0.01

# Source resistor: the drop I * RS at tt and 27 C, tried in this order
DROPS_V           = (0.5, 0.6, 0.7, 0.8)
TAIL_GUESS_MA     = 1.7     # tail at tt and 27 C before the first operating point
TAIL_SPARE_V      = 0.1     # tail Vsd over its saturation voltage at slow_hot, 120 C
PEAK_TARGET_PPM   = 25.0    # predicted peak, over rule 9 by the sweep grid's loss
BASE_FRACTION     = 0.65    # vbias of the first transients, of vdd
CURVE_STEP_V      = 0.01

# The sizing's transients hold the tail gate until HOLD_NS while the
# oscillation builds up, and are settled by the test of settle_held with the
# slowest time constant of the sizing's deck. Free runs of the committed
# design decayed with at most 56 ns (slow_hot, 120 C) at five corners
# (doc/runs/sizing_settle.txt). A run that has not settled goes again at
# twice the periods.
PREDICT_STOPS     = (256, 512, 1024)
SLOWEST_TAU_NS    = 65.0


def settled(trace):
    """Figures of a sizing transient, or the DayvarError of an unsettled one."""
    return settle_held(trace, HOLD_NS * 1e-9, SLOWEST_TAU_NS * 1e-9)

# The Taylor step's runs take half the bench's time step. At the tt default
# tap this moved the box TC over the bench temperatures by 0.02 ppm/K
# (doc/runs/taylor_step_check.txt).
TAYLOR_STEPS      = 200

# rppd, SG13G2 process specification, sections 2.8 and 2.15
RPPD_SHEET_OHM    = 260.0
RPPD_HEAD_OHM_UM  = 35.0
RPPD_DELTA_W_UM   = 0.006
RPPD_MA_PER_UM    = 1.2
RPPD_W_MIN_UM     = 2.0     # least width the specification recommends for precision
CONTACT_MA        = 0.3
CONTACT_PITCH_UM  = 0.34    # the PCell's contact bar, counted as cuts at the rule's pitch
CONTACT_INSET_UM  = 0.14    # bar length is the width less this
RS_W_GRID_UM      = 0.5
RS_L_GRID_UM      = 0.01
RS_L_MIN_UM       = 0.5

# Parts that the sizing step does not change: the reference and start-up of
# the first core, the bias capacitor CB, the tail-gate filter, the tap
# selector and the finger widths. The reference's PMOS mirror has 8 fingers,
# not 2, so that the tail runs at a quarter of the current density and stays
# saturated above the drop across RS. CB of 5 pF and the filter of 200 kohm
# (one bend, two sections of 194.12 um) with 5 pF come from the phase-noise
# sweep in doc/runs/pn_sweep.csv, 2.2 dB under -115 dBc/Hz at 1 MHz.
FIXED = {
    "reference": {"finger_w": 5.0, "l": 1.0, "mirror_fingers": 8, "diode_fingers": 2,
                  "wide_fingers": 8, "resistor_w": 1.0, "resistor_l": 7.0},
    "startup":   {"pullup_w": 5.0, "pullup_l": 20.0, "sense_fingers": 2, "kick_fingers": 1,
                  "finger_w": 5.0, "l": 1.0},
    "bias_cap":  {"w": 57.69, "l": 57.69},
    "tail_filter": {"rf_w": 0.5, "rf_l": 194.12, "rf_b": 1, "cf_w": 57.69, "cf_l": 57.69},
    "selector":  {"pass_w": 7.5, "pass_l": 0.5, "pass_fingers": 2, "inverter_nmos_w": 2.5,
                  "inverter_nmos_l": 0.6, "inverter_pmos_w": 2.5, "inverter_pmos_l": 2.0},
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
    drop_v:      float
    tail_spare:  float


PROBES = ("vcm", "idd_ma", "tail_ma", "g_ms", "c_ff", "gm_id_n", "gm_id_p", "drop_v", "tail_spare")


def divider_length() -> float:
    """Length of one rppd of the divider's width and total resistance."""
    body = DIVIDER_OHM - 2 * RPPD_HEAD_OHM_UM / DIVIDER_W_UM
    return round(body * (DIVIDER_W_UM + RPPD_DELTA_W_UM) / RPPD_SHEET_OHM, 2)


def core_deck(netlist_path, corner, temperature, vbias, f_hz, probes=True, merged=False, divider=False) -> str:
    """Operating point and the differential admittance at f0 of the core.
    The probes read finger 0 of each group, or the merged instance, whose
    currents count every finger."""
    finger = "" if merged else "_0"
    probe_n = f"@n.xdut.xmn1{finger}.nsg13_hv_nmos"
    probe_p = f"@n.xdut.xmp1{finger}.nsg13_hv_pmos"
    probe_t = f"@n.xdut.xmt{finger}.nsg13_hv_pmos"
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
             # The divider's current, one rppd of its total resistance, so that
             # the supply current follows the kit's resistor corner and temperature
             *([f"xrdivider vdd 0 0 rppd w={DIVIDER_W_UM:g}u l={divider_length():g}u b=0"] if divider else []),
             ".control", "set numdgt=10", "op"]
    if probes:
        lines += ["let vcm = (v(outp) + v(outn))/2",
                  "let idd_ma = -1000*i(vdd)",
                  f"let tail_ma = 1000*{probe_t}[ids]",
                  f"let gm_id_n = {probe_n}[gm]/{probe_n}[ids]",
                  f"let gm_id_p = {probe_p}[gm]/{probe_p}[ids]",
                  "let drop_v = v(xdut.nsrc)",
                  f"let tail_spare = v(vdd) - v(xdut.top) - {probe_t}[vdss]",
                  "print vcm idd_ma tail_ma gm_id_n gm_id_p drop_v tail_spare"]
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
        self.cpu = 0.0

    def points(self, batches, merged=False, divider=False) -> list[list[Point]]:
        """batches: (sizes, [(corner, temperature, vbias), ...]) pairs, run together,
        with the fingers of each group on one kit instance where merged, and the
        divider's rppd across the supply where divider."""
        jobs, keys = [], []
        for sizes, requests in batches:
            self.sets += 1
            folder = self.scratch / f"set{self.sets:03d}"
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / "lcosc_core.spice"
            netlist.write_text(render_core(sizes, {"merge": True} if merged else {}))
            for index, (corner, temperature, vbias) in enumerate(requests):
                jobs.append(Run(folder / f"{corner.name}_{temperature:g}_{index}",
                                core_deck(netlist.resolve(), corner, temperature, vbias, self.f_hz,
                                          merged=merged, divider=divider),
                                temperature))
                keys.append((len(keys), sizes, corner, temperature))
        start, cpu = time.monotonic(), ngspice.children_cpu()
        logs = ngspice.run_all(jobs, self.workers)
        self.seconds += time.monotonic() - start
        self.cpu += ngspice.children_cpu() - cpu
        self.runs += len(jobs)

        found = []
        cursor = 0
        for sizes, requests in batches:
            batch = []
            for corner, temperature, _ in requests:
                job, log = jobs[cursor], logs[cursor]
                cursor += 1
                values = {name: ngspice.printed(log, name, 1, job.folder)[0] for name in PROBES}
                if not merged:
                    values["tail_ma"] *= sizes["tail"]["fingers"]
                batch.append(Point(corner.name, temperature, **values))
            found.append(batch)
        return found

# ==============================================================================
# Table look-ups
# ==============================================================================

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
    sizes:       dict
    spiral:      spiral.Geometry
    figures:     dict = field(default_factory=dict)
    corners:     list = field(default_factory=list)
    sweep:       list = field(default_factory=list)
    compensation: list = field(default_factory=list)
    tried:       list = field(default_factory=list)
    sources:     list = field(default_factory=list)
    roots:       list = field(default_factory=list)
    ratios:      list = field(default_factory=list)
    picks:       list = field(default_factory=list)
    corner_taps: list = field(default_factory=list)
    runs:        int = 0
    transients:  int = 0
    seconds:     float = 0.0
    cpu:         float = 0.0


class Refused(DayvarError):
    """A spec that the rules cannot meet; the message names the figure."""


def base_sizes(pair, tail, varactor, mim, source) -> dict:
    pair_nmos, pair_pmos = pair
    sizes = copy.deepcopy(FIXED)
    sizes["pair_nmos"] = dict(PAIR_NMOS, fingers=pair_nmos)
    sizes["pair_pmos"] = dict(PAIR_PMOS, fingers=pair_pmos)
    sizes["tail"] = dict(TAIL, fingers=tail)
    sizes["source_resistor"] = dict(source)
    sizes["varactor"] = dict(VARACTOR, fingers=varactor)
    sizes["tank_cap"] = {"w": mim, "l": mim}
    return {key: sizes[key] for key in ("pair_nmos", "pair_pmos", "tail", "reference", "startup",
                                        "source_resistor", "varactor", "tank_cap", "bias_cap",
                                        "tail_filter", "selector")}


def even_up(value, step=2) -> int:
    return max(step, step * math.ceil(value / step - 1e-9))


def even_down(value, step=2) -> int:
    return step * math.floor(value / step + 1e-9)

# ==============================================================================
# Source resistor
# ==============================================================================

def rppd_ohm(w, l) -> float:
    """Typical rppd of one straight body with its two heads."""
    return RPPD_SHEET_OHM * l / (w + RPPD_DELTA_W_UM) + 2 * RPPD_HEAD_OHM_UM / w


def rppd_width(current_ma) -> float:
    """Least width on the grid for the body's and the head contacts' current limits."""
    body = current_ma / RPPD_MA_PER_UM
    contacts = math.ceil(current_ma / CONTACT_MA - 1e-9)
    bar = (contacts - 1) * CONTACT_PITCH_UM + CONTACT_PITCH_UM / 2 + CONTACT_INSET_UM
    least = max(RPPD_W_MIN_UM, body, bar)
    return math.ceil(least / RS_W_GRID_UM - 1e-9) * RS_W_GRID_UM


def source_resistor(ohm, current_ma) -> dict:
    """w and l of an rppd of the given resistance for the largest tail current."""
    width = rppd_width(current_ma)
    body = ohm - 2 * RPPD_HEAD_OHM_UM / width
    if body <= 0:
        raise Refused(f"source resistor: {ohm:.0f} ohm is below the heads of a {width:g} um rppd")
    length = round(body * (width + RPPD_DELTA_W_UM) / RPPD_SHEET_OHM / RS_L_GRID_UM) * RS_L_GRID_UM
    if length < RS_L_MIN_UM:
        raise Refused(f"source resistor: {ohm:.0f} ohm needs a {width:g} um rppd of {length:.2f} um, "
                      f"shorter than {RS_L_MIN_UM:g} um")
    return {"w": width, "l": round(length, 6)}

# ==============================================================================
# Slope prediction
# ==============================================================================

def table_curve(runs, base, fingers, varactor, inductance, series_r, biases) -> list[float]:
    """Slopes at the given biases from transients at one bias.

    Each run's tank C follows from its frequency. The varactors' first-harmonic
    C at the run's own Vcm and swing is then moved along the table to each
    bias, with the rest of the tank, Vcm and the swing held."""
    temperatures = sorted(runs)
    totals = {}
    for temperature in temperatures:
        found = runs[temperature]
        omega = 2 * math.pi * found.frequency_hz
        resistance = series_r(temperature)
        amplitude = found.swing_vpp / 4
        c_total = 1 / (inductance * (omega ** 2 + (resistance / inductance) ** 2))
        c_var = fingers * varactor.capacitance(found.vcm - base, amplitude, temperature) / 2 * 1e-15
        totals[temperature] = (c_total - c_var, found.vcm, amplitude, resistance)
    slopes = []
    for bias in biases:
        frequencies = []
        for temperature in temperatures:
            rest, vcm, amplitude, resistance = totals[temperature]
            c_var = fingers * varactor.capacitance(vcm - bias, amplitude, temperature) / 2 * 1e-15
            omega_sq = 1 / (inductance * (rest + c_var)) - (resistance / inductance) ** 2
            frequencies.append(math.sqrt(omega_sq) / (2 * math.pi))
        slopes.append(authority.slope_ppm(temperatures, frequencies))
    return slopes


class Predictor:
    """Transients of the merged core with the spiral model, at the slope
    temperatures of each corner, and the table curve around them."""

    def __init__(self, spec, varactors, geometry, scratch, workers):
        self.f_hz = spec.f_target_ghz * 1e9
        self.varactors = varactors
        self.geometry = geometry
        self.inductance = spiral.inductance_wheeler(geometry)
        self.scratch = Path(scratch) / "transients"
        self.workers = workers
        self.sets = 0
        self.runs = 0
        self.cpu = 0.0
        self.made = {}

    def transients(self, sizes, requests, temperatures=authority.SLOPE_TEMPS, steps=STEPS_PER_PERIOD) -> list:
        """requests: (corner, bias) pairs; each gives {temperature: Measurement}.
        A run that an earlier stage made with the same netlist is taken again."""
        self.sets += 1
        folder = self.scratch / f"set{self.sets:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        core_text = render_core(sizes, {"merge": True, "filter_bypass": True})
        core = folder / "lcosc_core.spice"
        core.write_text(core_text)
        models = folder / "inductor2.spice"
        models.write_text(spiral.render_model(self.f_hz))
        part = {"w": self.geometry.w, "s": self.geometry.s, "d": self.geometry.d,
                "turns": int(self.geometry.nr)}
        keys, cases, queued = [], [], set()
        for corner, bias in requests:
            for temperature in temperatures:
                key = (core_text, corner.name, bias, temperature, steps)
                keys.append(key)
                if key in self.made or key in queued:
                    continue
                queued.add(key)

                def deck(periods, corner=corner, bias=bias, temperature=temperature):
                    return transient_deck(core.resolve(), corner, temperature, bias, part, self.f_hz,
                                          models=models.resolve(), periods=periods, steps=steps, hold_tail=True)
                cases.append((key, (folder / f"{corner.name}_{bias:.4f}_{temperature:g}", deck, temperature)))
        start = ngspice.children_cpu()
        outcomes, count = run_settled([case for _, case in cases], self.workers, stops=PREDICT_STOPS, judge=settled)
        self.cpu += ngspice.children_cpu() - start
        self.runs += count
        self.made.update(zip([key for key, _ in cases], outcomes))
        found = []
        for index, (corner, bias) in enumerate(requests):
            per = {}
            for offset, temperature in enumerate(temperatures):
                outcome = self.made[keys[index * len(temperatures) + offset]]
                if isinstance(outcome, Exception):
                    raise DayvarError(f"the transient at {corner.name}, {bias:.3f} V and "
                                      f"{temperature:g} C failed: {outcome}")
                per[temperature] = outcome
            found.append(per)
        return found

    def curve(self, corner, sizes, runs, base):
        biases = curve_biases(corner.vdd)
        series = lambda temperature: spiral.resistance(self.geometry, self.f_hz, temperature)
        slopes = table_curve(runs, base, sizes["varactor"]["fingers"], self.varactors[corner.name],
                             self.inductance, series, biases)
        return biases, slopes

    def compensation(self, sizes, corners) -> list[dict]:
        """Per corner: a first run at BASE_FRACTION of vdd finds the hump, and a
        second at the hump's predicted top gives the curve that is judged."""
        first = self.transients(sizes, [(corner, round(BASE_FRACTION * corner.vdd, 3)) for corner in corners])
        tops = []
        for corner, runs in zip(corners, first):
            biases, slopes = self.curve(corner, sizes, runs, round(BASE_FRACTION * corner.vdd, 3))
            tops.append(biases[max(range(len(slopes)), key=lambda index: (slopes[index], -index))])
        second = self.transients(sizes, list(zip(corners, tops)))
        rows = []
        for corner, top, runs in zip(corners, tops, second):
            biases, slopes = self.curve(corner, sizes, runs, top)
            verdict = authority.judge(corner.name, corner.vdd, biases, slopes)
            measured = authority.slope_ppm(sorted(runs), [runs[t].frequency_hz for t in sorted(runs)])
            cold, warm = runs[min(runs)], runs[max(runs)]
            rows.append({"corner": corner.name, "verdict": verdict, "top_v": top, "top_slope": measured,
                         "drift_mv_k": (warm.vcm - cold.vcm) / (max(runs) - min(runs)) * 1e3,
                         "f_top_ghz": runs[27].frequency_hz / 1e9, "swing_vpp": runs[27].swing_vpp})
        return rows


    def sources(self, sizes, requests, temperatures=authority.SLOPE_TEMPS) -> list[Source]:
        """Runs for the Taylor step at (corner, bias) requests."""
        found = self.transients(sizes, requests, temperatures, TAYLOR_STEPS)
        return [Source(corner.name, corner.vdd, bias,
                       {t: (run.frequency_hz, run.vcm, run.swing_vpp) for t, run in runs.items()})
                for (corner, bias), runs in zip(requests, found)]


def curve_biases(vdd) -> list[float]:
    low, high = authority.REACH[0] * vdd, authority.REACH[1] * vdd
    count = int(math.floor((high - low) / CURVE_STEP_V + 1e-9))
    return [round(low + index * CURVE_STEP_V, 6) for index in range(count + 1)]

# ==============================================================================
# Sizing
# ==============================================================================

def size(spec, tables, limits, scratch, workers) -> Sizing:
    f_hz = spec.f_target_ghz * 1e9
    omega = 2 * math.pi * f_hz
    hot, cold = spec.temp_max_c, spec.temp_min_c
    sweep = sorted({cold, hot, *(float(t) for t in TEMPERATURES if cold < t < hot), 27.0})
    budget_ma = spec.idd_max_ma * CURRENT_MARGIN
    tables = Path(tables)
    started = time.monotonic()

    corners = load_corners(limits)
    by_process = {corner.process: corner for corner in corners}
    if "tt" not in by_process or "ss" not in by_process:
        raise DayvarError(f"{limits}: sizing needs a tt and an ss corner")
    typical, slow = by_process["tt"], by_process["ss"]

    varactor_rows = read_table(tables / "varactor_cv.csv", "varactor_cv")
    varactors = {corner.name: Varactor(varactor_rows, corner.process) for corner in corners}
    gmid = {device: read_table(tables / f"gmid_{device}.csv", f"gmid_{device}") for device in ("nmos", "pmos")}
    for corner in corners:
        for temperature in authority.SLOPE_TEMPS:
            if temperature not in varactors[corner.name].curves:
                raise DayvarError(f"varactor table: no rows at {corner.process} and {temperature} C")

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
    predictor = Predictor(spec, varactors, geometry, scratch, workers)
    context = (simulator, corners, varactors, sweep, f_hz, inductance, series_r, parallel_r,
               c_outside, c_needed, hot, slow, typical, geometry)

    # Source resistor: the least drop of the ladder whose predicted slope
    # curve meets rule 9 with the target's margin at every corner. A drop
    # that the rules cannot build ends the ladder, and so does one that
    # lowers the least peak, because the headroom that a larger drop takes
    # from the tail then costs more than its drift gains.
    tried, best, stopped, sizing = [], None, "", None
    for drop in DROPS_V:
        try:
            candidate = size_core(spec, gmid, budget_ma, drop, context)
        except Refused as error:
            if best is None:
                raise
            stopped = f"; a drop of {drop:g} V cannot be built ({error})"
            break
        candidate.compensation = predictor.compensation(candidate.sizes, corners)
        verdicts = [row["verdict"] for row in candidate.compensation]
        least = authority.worst(verdicts)
        inside = all(verdict.inside for verdict in verdicts)
        tried.append((drop, candidate.figures["rs_ohm"], least.corner, least.peak_ppm, inside))
        if inside and least.peak_ppm >= PEAK_TARGET_PPM:
            sizing = candidate
            break
        if best is not None and least.peak_ppm < best[2].peak_ppm:
            stopped = (f"; a drop of {drop:g} V gave a least peak of {least.peak_ppm:+.1f} ppm/K at "
                       f"{least.corner}, lower than at {best[0].figures['drop_target_v']:g} V, so no larger "
                       f"drop was tried")
            break
        if best is None or (inside, least.peak_ppm) > (best[1], best[2].peak_ppm):
            best = (candidate, inside, least, verdicts)
    if sizing is None:
        candidate, inside, least, verdicts = best
        missing = [verdict for verdict in verdicts if not verdict.inside]
        where = authority.worst(missing) if missing else least
        zeros = (f"zero-slope biases at {where.fractions(where.inside)}" if where.inside
                 else "no zero-slope bias")
        raise Refused(f"slope: with RS of {candidate.figures['rs_ohm']:.0f} ohm "
                      f"({candidate.figures['drop_target_v']:g} V at {typical.name}), {where.corner} has a "
                      f"predicted peak slope of {where.peak_ppm:+.1f} ppm/K at {where.peak_bias:.3f} V and "
                      f"{zeros} inside the divider's reach, against rule 9's {authority.PEAK_MIN_PPM:+g} ppm/K "
                      f"({PEAK_TARGET_PPM:+g} ppm/K predicted){stopped}")
    sizing.tried = tried

    # Taylor step at the predicted zeros; then once more at each corner's
    # root of least predicted box TC, over the bench temperatures, because
    # the tank held from a run 50 mV away misplaced the tt zero by 13 mV
    requests = [(corner, round(zero, 3)) for corner, row in zip(corners, sizing.compensation)
                for zero in row["verdict"].inside]
    sizing.sources = predictor.sources(sizing.sizes, requests)
    window_rows = read_table(tables / "window.csv", "window")
    best = best_roots(sizing, corners, varactors, inductance, series_r)
    sizing.sources += predictor.sources(sizing.sizes, [(corner, round(best[corner.name], 4)) for corner in corners],
                                        TEMPERATURES)
    taylor_step(sizing, corners, varactors, inductance, series_r, window_rows, typical)

    sizing.runs = simulator.runs
    sizing.transients = predictor.runs
    sizing.seconds = time.monotonic() - started
    sizing.cpu = simulator.cpu + predictor.cpu
    return sizing


def size_core(spec, gmid, budget_ma, drop, context) -> Sizing:
    """Pair, tail and tank with a source resistor of the given drop at tt and 27 C."""
    (simulator, corners, varactors, sweep, f_hz, inductance, series_r, parallel_r,
     c_outside, c_needed, hot, slow, typical, geometry) = context

    def sweep_of(corner_list):
        return [(corner, temperature, corner.vdd / 2) for corner in corner_list for temperature in sweep]

    # First guess of the varactor: six tenths of the tank at its 0.3 V value
    vgb_guess = 0.93 - typical.vdd / 2
    unit_guess = varactors[typical.name].capacitance(vgb_guess, 0.3)
    varactor_fingers = even_up(0.6 * c_needed / (unit_guess / 2))
    pair_fingers, tail_fingers = (8, 16), 32
    mim = MIM_MIN_UM
    per_finger = None

    def resistor(tail):
        """RS for the drop at tt and 27 C, wide enough for the largest tail current."""
        if per_finger is None:
            return source_resistor(drop / TAIL_GUESS_MA * 1e3, TAIL_GUESS_MA * 1.6)
        typical_ma = tail * per_finger[(typical.name, 27.0)]
        largest_ma = tail * max(per_finger.values())
        return source_resistor(drop / typical_ma * 1e3, largest_ma)

    # The search runs each group's fingers on one kit instance, which gives
    # the drawn core's admittance at f0 (the merge check of dayvar tc-study);
    # the corner runs that the rules judge have the fingers apart.
    for attempt in range(3):
        # Tail per finger and the rest of the supply current, over corners and sweep
        sizes = base_sizes(pair_fingers, tail_fingers, varactor_fingers, mim, resistor(tail_fingers))
        points, = simulator.points([(sizes, sweep_of(corners))], merged=True)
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

        # Pair and tail once, with the first guess of the tank; the later
        # passes only trim the tank, and the final corner runs check the gain
        if attempt == 0:
            # Pairs whose gain reaches the rule at the largest tail inside the budget
            def gm_id_tt(pair, tail):
                tail_tt_ma = tail * per_finger[(typical.name, 27.0)]
                density_n = tail_tt_ma * 1e3 / 2 / (pair[0] * PAIR_NMOS["finger_w"])
                density_p = tail_tt_ma * 1e3 / 2 / (pair[1] * PAIR_PMOS["finger_w"])
                return max(gm_id_from_table(gmid["nmos"], "tt", PAIR_NMOS["l"], density_n),
                           gm_id_from_table(gmid["pmos"], "tt", PAIR_PMOS["l"], density_p))

            def run_at(trials):
                """(gain, C, tail spare) at the slow corner's hottest point of each (pair, tail)."""
                results = simulator.points([(base_sizes(pair, tail, varactor_fingers, mim, resistor(tail)),
                                             [(slow, hot, slow.vdd / 2)]) for pair, tail in trials],
                                           merged=True)
                return {trial: (gain_db(batch[0].g_ms, parallel_r(hot)), batch[0].c_ff, batch[0].tail_spare)
                        for trial, batch in zip(trials, results)}

            largest = tails[-1]
            pairs = sorted({(nmos, even_up(ratio * nmos)) for ratio in PMOS_PER_NMOS for nmos in PAIR_NMOS_STEPS
                            if gm_id_tt((nmos, even_up(ratio * nmos)), largest) <= GMID_MAX})
            if not pairs:
                raise Refused(f"gm/ID: every pair runs above {GMID_MAX:g} S/A at tt")
            at_largest = run_at([(pair, largest) for pair in pairs])
            gaining = [pair for pair in pairs if at_largest[(pair, largest)][0] >= GAIN_MIN_DB]
            if not gaining:
                best = max(pairs, key=lambda pair: at_largest[(pair, largest)][0])
                raise Refused(f"loop gain: the best pair within gm/ID {GMID_MAX:g} S/A ({best[0]} NMOS and "
                              f"{best[1]} PMOS fingers) reaches {at_largest[(best, largest)][0]:.1f} dB at "
                              f"{slow.name} and {hot:g} C with the largest tail inside the current budget, "
                              f"below {GAIN_MIN_DB:g} dB")

            # Largest tail of each pair that keeps the tail's headroom, by bisection
            # over the tails inside the budget and the gm/ID bound, all pairs in
            # one batch a step. The headroom falls as the tail grows, and the
            # slope curve's peak rises with the tail current.
            choices = {pair: [tail for tail in tails if gm_id_tt(pair, tail) <= GMID_MAX] for pair in gaining}
            found = dict(at_largest)
            span = {pair: [0, len(choices[pair]) - 1] for pair in gaining}
            while True:
                trials = [(pair, choices[pair][(low + high + 1) // 2]) for pair, (low, high) in span.items()
                          if low < high]
                if not trials:
                    break
                found.update(run_at([trial for trial in trials if trial not in found]))
                for pair, tail in trials:
                    low, high = span[pair]
                    middle = (low + high + 1) // 2
                    span[pair] = [middle, high] if found[(pair, tail)][2] >= TAIL_SPARE_V else [low, middle - 1]
            widest = {pair: choices[pair][span[pair][0]] for pair in gaining}
            missing = [(pair, widest[pair]) for pair in gaining if (pair, widest[pair]) not in found]
            found.update(run_at(missing) if missing else {})

            # Of the pairs with gain and headroom at that tail, the least
            # capacitance, because the pair's C takes the varactors' share
            passing = [pair for pair in gaining if found[(pair, widest[pair])][0] >= GAIN_MIN_DB
                       and found[(pair, widest[pair])][2] >= TAIL_SPARE_V]
            if not passing:
                best = max(gaining, key=lambda pair: found[(pair, widest[pair])][2])
                raise Refused(f"tail headroom: with {drop:g} V across RS at {typical.name}, no pair of "
                              f"{GAIN_MIN_DB:g} dB keeps the tail {TAIL_SPARE_V:g} V over its saturation "
                              f"voltage at {slow.name} and {hot:g} C; the best ({best[0]} NMOS and {best[1]} "
                              f"PMOS fingers) leaves {found[(best, widest[best])][2]:.3f} V")
            pair_fingers = min(passing, key=lambda pair: (found[(pair, widest[pair])][1], pair))
            tail_fingers = widest[pair_fingers]

        # Tank at tt and 27 C with vbias in the middle of its window
        sizes = base_sizes(pair_fingers, tail_fingers, varactor_fingers, MIM_MIN_UM, resistor(tail_fingers))
        (point,), = simulator.points([(sizes, [(typical, 27.0, typical.vdd / 2)])], merged=True)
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

    # The trimmed tank can take a little of the tail's headroom, which a
    # smaller tail gives back
    while True:
        sizes = base_sizes(pair_fingers, tail_fingers, varactor_fingers, mim, resistor(tail_fingers))
        sizing = Sizing(sizes, geometry, sweep=sweep)
        evaluate(sizing, simulator, corners, varactors, sweep, f_hz, inductance, series_r, parallel_r,
                 c_outside, c_needed, hot, slow, typical)
        spare = next(row["tail_spare_v"] for row in sizing.corners if row["corner"] == slow.name)
        if spare >= TAIL_SPARE_V or tail_fingers - TAIL_STEP < least:
            break
        tail_fingers -= TAIL_STEP

    rows = {row["corner"]: row for row in sizing.corners}
    gain = rows[slow.name]["gain_db"]
    swing = rows[slow.name]["swing_vpp"]
    current = max(row["idd_ma"] for row in sizing.corners)
    if gain < GAIN_MIN_DB:
        raise Refused(f"loop gain: {gain:.1f} dB at {slow.name} after sizing, below {GAIN_MIN_DB:g} dB")
    if swing < SWING_MIN_VPP:
        raise Refused(f"swing: {swing:.2f} Vpp at {slow.name} after sizing, below {SWING_MIN_VPP:g} Vpp")
    if current > budget_ma:
        raise Refused(f"supply current: {current:.2f} mA after sizing, over {budget_ma:.2f} mA")

    # Headroom and the resistor's current limits at the sized tail
    spare = rows[slow.name]["tail_spare_v"]
    if spare < TAIL_SPARE_V:
        raise Refused(f"tail headroom: with {rows[slow.name]['drop_hot_v']:.3f} V across RS at {slow.name} "
                      f"and {hot:g} C the tail has {spare:.3f} V over its saturation voltage, less than "
                      f"{TAIL_SPARE_V:g} V")
    largest = max(row["tail_ma"] for row in sizing.corners)
    if rppd_width(largest) > sizes["source_resistor"]["w"]:
        raise Refused(f"source resistor: {largest:.2f} mA needs an rppd of {rppd_width(largest):g} um, "
                      f"wider than the {sizes['source_resistor']['w']:g} um drawn")
    source = sizes["source_resistor"]
    sizing.figures.update({"drop_target_v": drop, "rs_ohm": rppd_ohm(source["w"], source["l"]),
                           "tail_largest_ma": largest, "slow_corner": slow.name})
    return sizing


# ==============================================================================
# Taylor step and taps
# ==============================================================================

def corner_tanks(sizing, corner, varactors, inductance, series_r) -> list[Tank]:
    fingers = sizing.sizes["varactor"]["fingers"]
    tanks = [Tank(source, varactors[corner.name].capacitance, fingers, inductance, series_r)
             for source in sizing.sources if source.corner == corner.name]
    if not tanks:
        raise Refused(f"taylor: {corner.name} has no predicted zero-slope bias to run the Taylor step at")
    return tanks


def best_roots(sizing, corners, varactors, inductance, series_r) -> dict:
    """Each corner's root of the Taylor requirement with the least predicted box TC."""
    best = {}
    for corner in corners:
        found = [(tank.box(roots[0]), roots[0]) for tank in corner_tanks(sizing, corner, varactors, inductance,
                                                                         series_r)
                 for roots in [tank.roots(0.0, corner.vdd)] if roots]
        if not found:
            raise Refused(f"taylor: at {corner.name} no bias within {ROOT_SPAN_V:g} V of a predicted zero meets "
                          f"the requirement")
        best[corner.name] = min(found)[1]
    return best


def taylor_step(sizing, corners, varactors, inductance, series_r, window_rows, typical):
    """Roots of the Taylor requirement near each source, the taps by rule 7
    and the wrong-region test of every corner's pick."""
    low, high = authority.REACH
    sizing.roots, sizing.corner_taps = [], []
    for corner in corners:
        tanks = corner_tanks(sizing, corner, varactors, inductance, series_r)
        roots = []
        for tank in tanks:
            source = tank.source.bias
            found = tank.roots(0.0, corner.vdd)
            if not found:
                at = tank.taylor(source)
                raise Refused(f"taylor: at {corner.name} no bias within {ROOT_SPAN_V:g} V of {source:.3f} V meets "
                              f"the requirement; there the tank needs {at.required:+.0f} ppm/K and the varactors "
                              f"give {at.equivalent:+.0f} ppm/K")
            root = found[0]
            if not low <= root / corner.vdd <= high:
                at = tank.taylor(root)
                raise Refused(f"taylor: at {corner.name} the bias that meets the requirement, {root:.3f} V "
                              f"({root / corner.vdd:.3f} of vdd), lies outside the divider's reach of {low:g} to "
                              f"{high:g} of vdd; the tank needs a {classify(at.required)} equivalent varactor TC "
                              f"({at.required:+.0f} ppm/K)")
            found = tank.taylor(root)
            span = window(window_rows, corner.name, tank.path(root, 27)[1])
            roots.append(root)
            sizing.roots.append({"corner": corner.name, "source": source, "root": root, "taylor": found,
                                 "slope": tank.slope(root), "box": tank.box(root), "window": span,
                                 "margin": span.margin(found.required)})

        def chosen(bias, tanks=tanks):
            return min(tanks, key=lambda tank: (abs(tank.source.bias - bias), tank.source.bias))

        sizing.corner_taps.append(CornerTaps(corner.name, corner.vdd, lambda bias, pick=chosen: pick(bias).box(bias),
                                             lambda bias, pick=chosen: pick(bias).taylor(bias).equivalent,
                                             tuple(roots), tank=chosen))

    try:
        ratios = place(sizing.corner_taps, typical.name)
        picks = judge(ratios, sizing.corner_taps, typical.name)
    except DayvarError as error:
        raise Refused(str(error)) from None

    # Every pick in the region of the requirement's sign
    sizing.ratios, sizing.picks = ratios, []
    for corner, taps in zip(corners, sizing.corner_taps):
        code = picks[corner.name]
        bias = ratios[code] * corner.vdd
        tank = taps.tank(bias)
        found = tank.taylor(bias)
        span = window(window_rows, corner.name, tank.path(bias, 27)[1])
        try:
            region_test(corner.name, code, ratios[code], corner.vdd, found, span=span)
        except DayvarError as error:
            raise Refused(str(error)) from None
        if not span.holds(found.required):
            raise Refused(f"taylor: at {corner.name} the pick, tap {code} at {bias:.3f} V, needs "
                          f"{found.required:+.0f} ppm/K of equivalent varactor TC, outside the {span.low:+.0f} to "
                          f"{span.high:+.0f} ppm/K that tables/window.csv reaches")
        f27, = tank.frequencies(bias, [REFERENCE_C])
        sizing.picks.append({"corner": corner.name, "code": code, "ratio": ratios[code], "bias": bias,
                             "taylor": found, "box": tank.box(bias), "slope": tank.slope(bias),
                             "f27_ghz": f27 / 1e9, "least": taps.least, "window": span,
                             "margin": span.margin(found.required), "source": tank.source.bias})
    sizing.figures["default_code"] = picks[typical.name]
    sizing.figures["default_corner"] = typical.name


def evaluate(sizing, simulator, corners, varactors, sweep, f_hz, inductance, series_r, parallel_r,
             c_outside, c_needed, hot, slow, typical):
    sizes = sizing.sizes
    fingers = sizes["varactor"]["fingers"]
    requests = [(corner, temperature, corner.vdd / 2) for corner in corners for temperature in sweep]
    points, = simulator.points([(sizes, requests)], divider=True)
    rows = []
    for corner in corners:
        mine = [point for point in points if point.corner == corner.name]
        at27 = next(point for point in mine if point.temperature == 27.0)
        at_hot = next(point for point in mine if point.temperature == hot)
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
            "idd_ma":    max(point.idd_ma for point in mine),
            "tail_ma":   max(point.tail_ma for point in mine),
            "vcm_v":     at27.vcm,
            "gm_id_n":   at27.gm_id_n,
            "gm_id_p":   at27.gm_id_p,
            "drop_27_v": at27.drop_v,
            "drop_hot_v": at_hot.drop_v,
            "tail_spare_v": at_hot.tail_spare,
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
    "source_resistor": "source resistor RS, rppd from nsrc to vss, um",
    "reference": "constant-gm reference of the first core, unchanged",
    "startup":   "start-up of the first core, unchanged",
    "varactor":  "varactor fingers per device",
    "tank_cap":  "each of the two cross-wired MIM halves, trims f0",
    "bias_cap":  "vbias decoupling",
    "tail_filter": "tail-gate filter, RF of rppd from pbias to pbiasf and CF of MIM to vdd, um",
    "selector":  "tap selector, PMOS pass gates per switch and the tap-bit inverters, um",
    "spiral":    "inductor2, um and turns",
    "divider":   "bias divider taps as fractions of vdd, code 0 lowest; default is the tt pick",
}


def sizes_text(sizing, command) -> str:
    sizes = dict(sizing.sizes)
    sizes["spiral"] = {"w": sizing.spiral.w, "s": sizing.spiral.s, "d": sizing.spiral.d,
                       "turns": int(sizing.spiral.nr)}
    if sizing.ratios:
        sizes["divider"] = {**{f"tap{code}": ratio for code, ratio in enumerate(sizing.ratios)},
                            "default": sizing.figures["default_code"],
                            "w": DIVIDER_W_UM, "r_total": DIVIDER_OHM}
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
    if figures["pair_share"] > PAIR_SHARE:
        lines += [f"The pair's share is {figures['pair_share']:.1%}, {figures['pair_share'] - PAIR_SHARE:.1%} "
                  f"over a quarter, because the {GAIN_MIN_DB:g} dB gain needs it.", ""]
    source = sizing.sizes["source_resistor"]
    rows = {row["corner"]: row for row in sizing.corners}
    lines += ["## 3 Source resistor", "",
              "RS is an rppd between nsrc and vss. Its width is the least on a 0.5 um grid that carries "
              "the largest tail current within the body's 1.2 mA/um and 0.3 mA per contact, with the "
              "PCell's contact bar counted at the contact pitch (SG13G2 process specification, sections "
              "2.8 and 2.15), and at least 2 um.", "",
              "| Figure | Value |", "|---|---|",
              f"| w, l | {source['w']:g} um, {source['l']:g} um |",
              f"| R, typical sheet | {figures['rs_ohm']:.1f} ohm |",
              f"| largest tail current, every corner and temperature | {figures['tail_largest_ma']:.3f} mA |"]
    for row in sizing.corners:
        lines.append(f"| drop at {row['corner']}, 27 C and {sizing.sweep[-1]:g} C | {row['drop_27_v']:.3f} V, "
                     f"{row['drop_hot_v']:.3f} V |")
    slow = rows[figures["slow_corner"]]
    lines += [f"| tail Vsd over its saturation voltage, {slow['corner']} and {sizing.sweep[-1]:g} C | "
              f"{slow['tail_spare_v']:.3f} V |", ""]
    lines += ["## 4 Corners", "",
              f"Every corner is run at {', '.join(f'{t:g}' for t in sizing.sweep)} C with vbias at half its vdd. "
              "f0 is at 27 C; gain and swing are the least and current the largest over the temperatures. "
              f"The search plans with {DIVIDER_MA:g} mA for the divider, and these figures count it as one rppd "
              f"of {DIVIDER_OHM / 1e3:g} kohm from vdd to vss. "
              "The swing assumes a current-limited "
              "pair and leaves out the varactor loss.", "",
              "| Corner | f0 (GHz) | gain (dB) | swing (Vpp) | current (mA) | tail (mA) | Vcm at 27 C (V) "
              "| gm/ID n, p at 27 C (S/A) |",
              "|---|---|---|---|---|---|---|---|"]
    for row in sizing.corners:
        lines.append(f"| {row['corner']} | {row['f0_ghz']:.4f} | {row['gain_db']:.2f} | {row['swing_vpp']:.2f} "
                     f"| {row['idd_ma']:.3f} | {row['tail_ma']:.3f} | {row['vcm_v']:.3f} "
                     f"| {row['gm_id_n']:.2f}, {row['gm_id_p']:.2f} |")
    low, high = authority.REACH
    lines += ["", "## 5 Compensation", "",
              "Each corner is run as an oscillator (merged fingers, the spiral model, an ideal vbias, the tail gate "
              f"held for the first {HOLD_NS:g} ns) at "
              f"{', '.join(f'{t:g}' for t in authority.SLOPE_TEMPS)} C, first at {BASE_FRACTION:g} of its vdd and "
              "then at the top of the slope curve that those runs predict. The curve moves the varactors' "
              "first-harmonic C along tables/varactor_cv.csv at each run's own Vcm and swing, with the rest "
              f"of the tank held. Rule 9 asks a zero between {low:g} and {high:g} of vdd and a peak of at "
              f"least {authority.PEAK_MIN_PPM:+g} ppm/K; the sizing asks {PEAK_TARGET_PPM:+g} ppm/K of the "
              "prediction. The drift is that of the oscillating tank's mean between the coldest and the "
              "hottest run.", "",
              "| Corner | top (V) | slope at the top, run (ppm/K) | peak, predicted (ppm/K) | drift (mV/K) "
              "| f at the top, 27 C (GHz) | zero-slope bias, predicted (V, of vdd) |",
              "|---|---|---|---|---|---|---|"]
    for row in sizing.compensation:
        verdict = row["verdict"]
        zeros = ", ".join(f"{bias:.3f} ({bias / verdict.vdd:.3f})" for bias in verdict.zeros) or "none"
        lines.append(f"| {row['corner']} | {row['top_v']:.3f} | {row['top_slope']:+.2f} | "
                     f"{verdict.peak_ppm:+.2f} | {row['drift_mv_k']:.3f} | {row['f_top_ghz']:.4f} | {zeros} |")
    lines += ["", "The drops tried, at tt and 27 C, are listed below.", "",
              "| Drop (V) | RS (ohm) | least predicted peak | zero inside the reach at every corner |",
              "|---|---|---|---|"]
    for drop, ohm, corner, peak, inside in sizing.tried:
        lines.append(f"| {drop:g} | {ohm:.1f} | {peak:+.2f} ppm/K at {corner} | {'yes' if inside else 'no'} |")
    lines += taylor_lines(sizing)
    lines += ["", "## 8 Run", "",
              f"The sizing ran {sizing.runs} operating-point decks and {sizing.transients} transients."]
    return "\n".join(lines) + "\n"


def taylor_lines(sizing) -> list[str]:
    temperatures = ", ".join(f"{t:g}" for t in authority.SLOPE_TEMPS)
    lines = ["", "## 6 Taylor step", "",
             f"Each predicted zero is run again as an oscillator at {temperatures} C, and each corner's root "
             "of least predicted box TC once more at the bench temperatures; these runs are the sources in "
             "design/taylor.csv. The rest of the tank is "
             "the run's tank C less the varactors' first-harmonic C from the table at the run's own Vcm and "
             "swing, taken at the run's temperatures and on the parabola through the slope temperatures "
             "between them. a_osc is the least-squares slope of f with the varactors held at their C at 27 C, and "
             "c_osc the second-order term of the parabola through the three points. Equation (1) of the letter, "
             "expanded to second order in the varactors' change, gives the required equivalent varactor TC, "
             "and the root is the bias where the table's equivalent TC along Vgb = Vcm(T) - vbias with A(T) "
             "meets it. The intrinsic part is taken at the fixed Vgb and amplitude of 27 C, and the drift part "
             "is the rest. The window is the reachable equivalent TC of tables/window.csv at the root's "
             f"amplitude, and rule 5 asks the requirement to stay {RULE5_MARGIN:.0%} inside its end. TCs are in "
             "ppm/K, c_osc in ppm/K2.", "",
             "| Corner | source (V) | root (V, of vdd) | a_osc | c_osc | share | R2C/L | required, first order "
             "| required | equivalent | intrinsic | drift | box at the root | window end | left of the end |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in sizing.roots:
        found, span = row["taylor"], row["window"]
        vdd = next(taps.vdd for taps in sizing.corner_taps if taps.name == row["corner"])
        end = span.low if found.required < 0 else span.high
        left = f"{row['margin']:.0%}" if span.holds(found.required) else "outside"
        lines.append(f"| {row['corner']} | {row['source']:.4f} | {row['root']:.4f} ({row['root'] / vdd:.4f}) "
                     f"| {found.a_osc:+.1f} | {found.c_osc:+.4f} | {found.share:.3f} | {found.loss:.4f} "
                     f"| {found.first_order:+.1f} | {found.required:+.1f} | {found.equivalent:+.1f} "
                     f"| {found.intrinsic:+.1f} | {found.drift:+.1f} | {row['box']:.2f} | {end:+.0f} | {left} |")
    short = [row for row in sizing.roots if row["margin"] < RULE5_MARGIN]
    if short:
        lines += ["", "Rule 5's margin is not met at " + ", ".join(
            f"{row['corner']} ({row['root']:.3f} V)" for row in short) + ". The window is built from the "
            "operating point's drift of Vcm, which is smaller than the oscillating one, so it understates the "
            "reach; the tap picks below are tested against it."]
    lines += ["", "## 7 Taps", "",
              "The taps are placed by rule 7 and listed in design/taps.csv. Each corner picks the tap with the "
              "least predicted box TC over the bench temperatures, from the Taylor tank whose source lies "
              f"nearest. The default tap, code {sizing.figures['default_code']}, is the pick at "
              f"{sizing.figures['default_corner']}. f27 is the frequency that the same tank gives at 27 C with "
              "vbias at the picked tap, by equation (1) with the spiral's series R; dayvar check-frequency "
              f"holds the tc bench's f27_ghz at every corner to it within {FREQUENCY_LIMIT:.0%}.", "",
              "| Corner | code | ratio | vbias (V) | f27 (GHz) | box (ppm/K) | least box (ppm/K, of vdd) "
              "| slope (ppm/K) | required | equivalent | region | left of the window's end |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in sizing.picks:
        found = row["taylor"]
        ratio, least = row["least"]
        lines.append(f"| {row['corner']} | {row['code']} | {row['ratio']:.4f} | {row['bias']:.4f} "
                     f"| {row['f27_ghz']:.4f} | {row['box']:.2f} "
                     f"| {least:.2f} ({ratio:.4f}) | {row['slope']:+.2f} | {found.required:+.1f} "
                     f"| {found.equivalent:+.1f} | {classify(found.equivalent)} | {row['margin']:.0%} |")
    return lines
