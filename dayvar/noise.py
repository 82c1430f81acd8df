# ------------------------------------------------------------------------------
# noise.py : phase noise of the bias paths and tail filter
# ------------------------------------------------------------------------------

import copy
import math
import time
from dataclasses import dataclass
from pathlib import Path

from dayvar import ROOT, DayvarError, ngspice, spiral
from dayvar.characterise import load_corners
from dayvar.design import load_sizes, spiral_geometry
from dayvar.frequency import (WINDOW_PERIODS, measure, read_columns, rising_crossings, transient_deck,
                              window_mean, windows)
from dayvar.netlist import render_core
from dayvar.ngspice import Corner, Run
from dayvar.size import RPPD_DELTA_W_UM, RPPD_HEAD_OHM_UM, RPPD_SHEET_OHM, mim_ff, mim_side
from dayvar.spec import load_spec

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

OFFSETS_HZ  = (1e5, 1e6, 1e7)
OFFSET_HZ   = 1e6       # offset of the target and the sweep
TARGET_DBC  = -115.0
MARGIN_DB   = 2.0

SELECTOR_OHM  = 3000.0  # three PMOS pass gates in series, at most
BIAS_STEP_V   = 0.01    # vbias step of Kv, each side of the tap
INJECT_A      = 20e-6   # current step into top and into nsrc, each side

# The tail-gate filter recovers from the start-up with RF * CF = 1 us, so no
# run of this length settles. The gains are therefore differences at equal
# times, and the last two windows must agree on each within the limit.
SENSITIVITY_PERIODS = 512
DIFFERENCE_LIMIT    = 0.02

TONE_V          = 2e-3
TONE_HZ         = 20e6
TONE_STOP_S     = 1.2e-6
TONE_FIT_FROM_S = 0.4e-6
TONE_LIMIT_DB   = 1.0

SETTLE_S       = 1e-6   # a tap change settles within this
TIME_CONSTANTS = 4      # to a tenth of the smallest tap step

CB_PF    = (2.0, 5.0, 10.0, 20.0, 30.0)
RF_OHM   = (50e3, 100e3, 200e3)
CF_PF    = (5.0, 10.0, 20.0)

RAMP_POINTS = (("slow_hot", -20.0), ("slow_hot", 120.0), ("tt", 27.0))
RAMP_MIN_MA = 0.5

# Contributions must add up to ngspice's own total within this
SUM_TOLERANCE = 1e-3

# Noise sources by instance path in the study deck
DIVIDER   = ("xrdiv",)
HALVES    = ("xrupper", "xrlower")
SELECTOR  = ("xrsel",)
TAIL      = ("xcore.xmt",)
FILTER    = ("xcore.xrf",)
REFERENCE = ("xcore.xmr1", "xcore.xmr2", "xcore.xmr3", "xcore.xmr4", "xcore.xrs",
             "xcore.xms1", "xcore.xms2", "xcore.xms3")
SOURCE    = ("xcore.xrsrc",)
SPIRAL    = ("xl1",)

# Sources that reach vbias through the tank's common mode and the varactors
CORE_PATH = TAIL + FILTER + REFERENCE + SOURCE

# ==============================================================================
# Conversion and Leeson
# ==============================================================================

def _positive(name, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DayvarError(f"{name}: must be a positive finite number, found {value!r}")
    return float(value)


def fm_dbc(sensitivity, density, offset_hz) -> float:
    """L(fm) of a one-sided noise density converted to frequency by a gain in Hz per unit."""
    offset_hz = _positive("offset", offset_hz)
    if not math.isfinite(sensitivity) or not math.isfinite(density) or density < 0:
        raise DayvarError(f"conversion: gain {sensitivity!r} and density {density!r} must be finite, "
                          "the density not negative")
    power = sensitivity ** 2 * density ** 2 / (2 * offset_hz ** 2)
    return 10 * math.log10(power) if power > 0 else -math.inf


def leeson_dbc(f0_hz, quality, signal_w, noise_factor, offset_hz, temperature_c=27.0) -> float:
    f0_hz = _positive("f0", f0_hz)
    quality = _positive("Q", quality)
    signal_w = _positive("signal power", signal_w)
    offset_hz = _positive("offset", offset_hz)
    if _positive("noise factor", noise_factor) < 1:
        raise DayvarError(f"noise factor: {noise_factor} is below 1")
    kelvin = temperature_c + KELVIN
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / signal_w
                           * (f0_hz / (2 * quality * offset_hz)) ** 2)


def sideband_dbc(sensitivity, amplitude, offset_hz) -> float:
    """Each FM sideband of a tone against the carrier, narrow-band."""
    offset_hz = _positive("offset", offset_hz)
    amplitude = _positive("tone", amplitude)
    ratio = abs(sensitivity) * amplitude / (2 * offset_hz)
    if not ratio > 0:
        raise DayvarError("sideband: the gain is zero")
    return 20 * math.log10(ratio)


def power_sum_dbc(values) -> float:
    values = list(values)
    if not values:
        raise DayvarError("power sum: no terms")
    total = sum(10 ** (value / 10) for value in values if value != -math.inf)
    return 10 * math.log10(total) if total > 0 else -math.inf


def tank_signal_w(swing_vpp, rp_ohm) -> float:
    """Signal power in the parallel loss of the tank from the differential swing."""
    amplitude = _positive("swing", swing_vpp) / 2
    return amplitude ** 2 / (2 * _positive("Rp", rp_ohm))

# ==============================================================================
# Bias path and parts
# ==============================================================================

def thevenin_ohm(r_total, ratio) -> float:
    if not 0 < ratio < 1:
        raise DayvarError(f"divider tap: ratio {ratio} is not between 0 and 1")
    return _positive("r_total", r_total) * ratio * (1 - ratio)


def rppd_length(ohm, width) -> float:
    """Body length of an rppd of the given resistance, heads included, as size.py sizes it."""
    body = _positive("resistance", ohm) - 2 * RPPD_HEAD_OHM_UM / _positive("width", width)
    if body <= 0:
        raise DayvarError(f"rppd: {ohm:g} ohm is below the heads of a {width:g} um body")
    return round(body * (width + RPPD_DELTA_W_UM) / RPPD_SHEET_OHM, 2)


def largest_cb_f(resistance, well_f, settle_s=SETTLE_S, constants=TIME_CONSTANTS) -> float:
    """Largest CB whose bias pole settles a tap change in time; negative if none does."""
    return _positive("settle time", settle_s) / (constants * _positive("resistance", resistance)) - well_f


def with_parts(sizes, cb_pf=None, rf_ohm=None, cf_pf=None) -> dict:
    changed = copy.deepcopy(sizes)
    if cb_pf is not None:
        side = mim_side(cb_pf * 1e3)
        changed["bias_cap"] = {"w": side, "l": side}
    if rf_ohm is not None:
        # Drawn straight in the study; a bend changes the area, not the noise
        changed["tail_filter"]["rf_l"] = rppd_length(rf_ohm, changed["tail_filter"]["rf_w"])
        changed["tail_filter"]["rf_b"] = 0
    if cf_pf is not None:
        side = mim_side(cf_pf * 1e3)
        changed["tail_filter"]["cf_w"] = side
        changed["tail_filter"]["cf_l"] = side
    return changed

# ==============================================================================
# Study netlists
# ==============================================================================

def _replace_once(text, old, new) -> str:
    count = text.count(old)
    if count != 1:
        raise DayvarError(f"study netlist: {old!r} found {count} times, expected once")
    return text.replace(old, new)


def study_core(sizes, extra=(), frequency=None) -> str:
    """Merged-finger core with a sense source in the tail's drain; v(itail)
    reads the tail current in volts, v(fm) the frequency noise in Hz."""
    text = render_core(sizes, {"merge": True})
    text = _replace_once(text, "\nxmt top pbiasf ", "\nxmt tailsense pbiasf ")
    lines = ["vtail tailsense top 0", "htail itail 0 vtail 1"]
    if frequency:
        lines.append(f"bfm fm 0 v = {frequency['kv']:.8g}*v(vbias) + {frequency['kp']:.8g}*v(itail)"
                     f" + {frequency['kns']:.8g}*v(nsrc)")
    lines += list(extra)
    return _replace_once(text, "\n.ends lcosc_core", "\n" + "\n".join(lines) + "\n.ends lcosc_core")


def header_lines(title, corner, temperature) -> list[str]:
    return [f"* {title}", *ngspice.model_lines(Corner(corner.process, corner.res, corner.cap)),
            f".temp {temperature:g}"]


def noise_deck(core, models, sizes, corner, temperature, tap_v, output, sweep, divider=None) -> str:
    """.noise at the operating point, vbias fed from the divider's Thevenin
    resistance and the selector, or from the two divider halves if given."""
    width = sizes["divider"]["w"]
    geometry = sizes["spiral"]
    lines = header_lines(f"lcosc noise of {output}", corner, temperature)
    lines += [f".include {models}", f".include {core}",
              f"vdd vdd 0 {corner.vdd:g}" + (" ac 1" if divider else "")]
    if divider:
        upper, lower = divider
        lines += [f"xrupper vdd tap 0 rppd w={width:g}u l={rppd_length(upper, width):g}u b=0",
                  f"xrlower tap 0 0 rppd w={width:g}u l={rppd_length(lower, width):g}u b=0",
                  f"xrsel tap vbias 0 rppd w={width:g}u l={rppd_length(SELECTOR_OHM, width):g}u b=0"]
        source = "vdd"
    else:
        lines += [f"vtap tap 0 {tap_v:g} ac 1",
                  f"xrdiv tap middle 0 rppd w={width:g}u l={rppd_length(sweep['thevenin'], width):g}u b=0",
                  f"xrsel middle vbias 0 rppd w={width:g}u l={rppd_length(SELECTOR_OHM, width):g}u b=0"]
        source = "vtap"
    lines += ["cloadp outp 0 20f", "cloadn outn 0 20f",
              "xcore vdd 0 outp outn vbias lcosc_core",
              f"xl1 outp outn 0 inductor2 w={geometry['w']}u s={geometry['s']}u d={geometry['d']}u "
              f"nr_r={geometry['turns']}",
              ".control", "set numdgt=10", "op",
              f"noise {output} {source} {sweep['points']}", "setplot noise1",
              "set wr_singlescale", "set wr_vecnames", "wrdata noise.txt all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_points(offsets) -> str:
    """A decade sweep of one point a decade that lands on every offset."""
    decades = [math.log10(value) for value in offsets]
    if any(abs(b - a - 1) > 1e-9 for a, b in zip(decades, decades[1:])):
        raise DayvarError("noise offsets: must be whole decades apart")
    return f"dec 1 {offsets[0]:g} {offsets[-1]:g} 1"


def capacitance_deck(core, models, sizes, corner, temperature, tap_v, frequency_hz) -> str:
    """Capacitance on vbias at the operating point, and that of a lone CB."""
    side = sizes["bias_cap"]
    geometry = sizes["spiral"]
    lines = header_lines("lcosc capacitance on vbias", corner, temperature)
    lines += [f".include {models}", f".include {core}",
              f"vdd vdd 0 {corner.vdd:g}",
              f"vbias vbias 0 {tap_v:g} ac 1",
              f"vlone lone 0 0 ac 1",
              f"xlone lone 0 cap_cmim w={side['w']}u l={side['l']}u",
              "cloadp outp 0 20f", "cloadn outn 0 20f",
              "xcore vdd 0 outp outn vbias lcosc_core",
              f"xl1 outp outn 0 inductor2 w={geometry['w']}u s={geometry['s']}u d={geometry['d']}u "
              f"nr_r={geometry['turns']}",
              ".control", "set numdgt=10", "op",
              "let tail_ma = 1000*v(xcore.itail)",
              "let vcm_op = (v(outp) + v(outn))/2",
              "print tail_ma vcm_op",
              f"ac lin 1 {frequency_hz:g} {frequency_hz:g}",
              f"let total_pf = -1e12*imag(i(vbias))/(2*pi*{frequency_hz:g})",
              f"let cb_pf = -1e12*imag(i(vlone))/(2*pi*{frequency_hz:g})",
              "print total_pf cb_pf",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(core, corner, temperature, ramp_s=1e-3) -> str:
    """The supply ramp of benches/ref_start.sp, every node from 0 V."""
    lines = header_lines(f"lcosc start-up ramp at {corner.name}, {temperature:g} C", corner, temperature)
    lines += [f".include {core}",
              f"vdd vdd 0 pwl(0 0 {ramp_s:g} {corner.vdd:g} {1.2 * ramp_s:g} {corner.vdd:g})",
              "vbias vbias 0 0.5",
              "rtank outp outn 10",
              "xdut vdd 0 outp outn vbias lcosc_core",
              ".control",
              f"tran 1u {1.2 * ramp_s:g} uic",
              f"meas tran idd avg i(vdd) from={1.15 * ramp_s:g} to={1.2 * ramp_s:g}",
              "let idd_ma = -1000*idd",
              "print idd_ma",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"

# ==============================================================================
# Noise output
# ==============================================================================

@dataclass(frozen=True)
class Noise:
    frequencies: tuple
    total:       tuple
    sources:     dict      # instance path: densities in units/sqrt(Hz)

    def term(self, instances) -> list[float]:
        missing = [name for name in instances if name not in self.sources]
        if missing:
            raise DayvarError(f"noise output: no contribution of {', '.join(missing)}")
        return [math.sqrt(sum(self.sources[name][index] ** 2 for name in instances))
                for index in range(len(self.frequencies))]

    def rest(self, *groups) -> list[float]:
        used = {name for group in groups for name in group}
        names = [name for name in self.sources if name not in used]
        return self.term(names) if names else [0.0] * len(self.frequencies)

    def at(self, values, frequency) -> float:
        for found, value in zip(self.frequencies, values):
            if abs(found / frequency - 1) < 1e-6:
                return value
        raise DayvarError(f"noise output: no point at {frequency:g} Hz")


def _names(header) -> list[str]:
    """Vector names of a wrdata header; ngspice's names of the resistor
    model's parts hold spaces, so a token that starts no name continues one."""
    names = []
    for token in header.split():
        if token.startswith(("onoise_", "inoise_", "frequency")):
            names.append(token)
        elif names:
            names[-1] += " " + token
        else:
            raise DayvarError(f"noise output: the header starts with {token!r}")
    return names


def read_noise(path, offsets) -> Noise:
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise DayvarError(f"{path}: cannot read the noise output ({error})") from None
    if len(lines) < 2:
        raise DayvarError(f"{path}: no noise points")
    names = _names(lines[0])
    if "onoise_spectrum" not in names or names[0] != "frequency":
        raise DayvarError(f"{path}: the header names no frequency or onoise_spectrum")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DayvarError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        if not all(ngspice.NUMBER.fullmatch(field) for field in fields):
            raise DayvarError(f"{path}:{number}: a field is no finite number")
        rows.append([float(field) for field in fields])
    frequencies = tuple(row[0] for row in rows)
    if len(frequencies) != len(offsets) or any(abs(a / b - 1) > 1e-6 for a, b in zip(frequencies, offsets)):
        raise DayvarError(f"{path}: points at {', '.join(f'{f:g}' for f in frequencies)} Hz, expected "
                          f"{', '.join(f'{f:g}' for f in offsets)} Hz")

    # Elements only: a name that another name extends with '_' is that element's total
    contributions = [name for name in dict.fromkeys(names) if name.startswith("onoise_") and name != "onoise_spectrum"]
    elements = [name for name in contributions
                if not any(other != name and name.startswith(other + "_") for other in contributions)]
    if not elements:
        raise DayvarError(f"{path}: no noise contributions")
    sources = {}
    for name in elements:
        column = names.index(name)
        instance = name.split(".", 1)[1].rsplit(".", 1)[0] if name.count(".") >= 2 else name.split(".", 1)[-1]
        previous = sources.get(instance, [0.0] * len(rows))
        sources[instance] = [math.hypot(value, row[column]) for value, row in zip(previous, rows)]
    total = tuple(row[names.index("onoise_spectrum")] for row in rows)
    for index, value in enumerate(total):
        summed = math.sqrt(sum(values[index] ** 2 for values in sources.values()))
        if value <= 0 or abs(summed / value - 1) > SUM_TOLERANCE:
            raise DayvarError(f"{path}: the contributions add up to {summed:.6g} at {frequencies[index]:g} Hz, "
                              f"the total is {value:.6g}")
    return Noise(frequencies, total, sources)

# ==============================================================================
# Tone
# ==============================================================================

def solve(matrix, vector) -> list[float]:
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if rows[pivot][column] == 0:
            raise DayvarError("tone fit: singular normal equations")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            scale = rows[index][column] / rows[column][column]
            for other in range(column, size + 1):
                rows[index][other] -= scale * rows[column][other]
    found = [0.0] * size
    for column in reversed(range(size)):
        known = sum(rows[column][other] * found[other] for other in range(column + 1, size))
        found[column] = (rows[column][size] - known) / rows[column][column]
    return found


def tone_fit(times, values, tone_hz) -> tuple[float, float]:
    """Cosine and sine coefficients of a tone over a quadratic trend, least squares."""
    if len(times) < 8:
        raise DayvarError(f"tone fit: {len(times)} samples")
    middle = (times[0] + times[-1]) / 2
    span = (times[-1] - times[0]) / 2
    omega = 2 * math.pi * tone_hz
    size = 5
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for time_s, value in zip(times, values):
        x = (time_s - middle) / span
        basis = (1.0, x, x * x, math.cos(omega * time_s), math.sin(omega * time_s))
        for row in range(size):
            right[row] += basis[row] * value
            for column in range(size):
                normal[row][column] += basis[row] * basis[column]
    found = solve(normal, right)
    return found[3], found[4]


def instantaneous(times, values, start) -> tuple[list[float], list[float]]:
    """Frequency of each period from the rising zero crossings after start."""
    crossings = [time_s for time_s in rising_crossings(times, values) if time_s >= start]
    if len(crossings) < 3:
        raise DayvarError(f"tone: {len(crossings)} rising crossings after {start:g} s")
    middles = [(a + b) / 2 for a, b in zip(crossings, crossings[1:])]
    return middles, [1 / (b - a) for a, b in zip(crossings, crossings[1:])]

# ==============================================================================
# Runs
# ==============================================================================

class Study:
    def __init__(self, spec_path, sizes_path, limits, scratch, workers):
        self.spec = load_spec(spec_path)
        self.sizes = load_sizes(sizes_path)
        if "divider" not in self.sizes or "tail_filter" not in self.sizes:
            raise DayvarError(f"{sizes_path}: the study needs [divider] and [tail_filter]")
        corners = {corner.name: corner for corner in load_corners(limits)}
        for name in ("tt", "slow_hot"):
            if name not in corners:
                raise DayvarError(f"{limits}: no corner named {name}")
        self.corners = corners
        self.corner = corners["tt"]
        self.temperature = 27.0
        self.scratch = Path(scratch)
        self.workers = workers
        self.f_hz = self.spec.f_target_ghz * 1e9
        self.models = (ROOT / "models" / "inductor2.spice").resolve()
        divider = self.sizes["divider"]
        self.ratio = divider[f"tap{divider['default']}"]
        self.tap_v = round(self.ratio * self.corner.vdd, 4)
        self.thevenin = thevenin_ohm(divider["r_total"], self.ratio)
        self.runs = 0
        self.started = time.monotonic()
        self.cpu = ngspice.children_cpu()

    def netlist(self, name, text) -> Path:
        path = self.scratch / "netlists" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path.resolve()

    def run(self, jobs) -> list[str]:
        logs = ngspice.run_all(jobs, self.workers)
        self.runs += len(jobs)
        return logs

    # ==========================================================================
    # Sensitivities from settled transients
    # ==========================================================================

    def sensitivity_jobs(self) -> dict:
        bias = self.tap_v
        cases = {"base": (bias, ()),
                 "bias_low": (bias - BIAS_STEP_V, ()), "bias_high": (bias + BIAS_STEP_V, ()),
                 "top_low": (bias, (f"iinject 0 top dc {-INJECT_A:g}",)),
                 "top_high": (bias, (f"iinject 0 top dc {INJECT_A:g}",)),
                 "nsrc_low": (bias, (f"iinject 0 nsrc dc {-INJECT_A:g}",)),
                 "nsrc_high": (bias, (f"iinject 0 nsrc dc {INJECT_A:g}",))}
        jobs = {}
        for label, (vbias, extra) in cases.items():
            core = self.netlist(f"transient_{label}", study_core(self.sizes, extra))
            text = transient_deck(core, self.corner, self.temperature, vbias, self.sizes["spiral"], self.f_hz,
                                  models=self.models, periods=SENSITIVITY_PERIODS)
            text = _replace_once(text, "\n.endc", "\nlet vn = v(xcore.nsrc)\nlet it = v(xcore.itail)\n"
                                 "wrdata extra.txt vn it\n.endc")
            jobs[label] = Run(self.scratch / "transient" / label, text, self.temperature)
        return jobs

    @staticmethod
    def read_sensitivities(jobs) -> dict:
        """The last two windows of each run, with the means of v(nsrc) and the tail current."""
        found = {}
        for label, job in jobs.items():
            # The runs drift together, so only their differences are judged
            measured = measure(job.folder / "wave.txt", settle_ppm=math.inf)
            times, (vd, *_) = read_columns(job.folder / "wave.txt", 4)
            spans = windows(rising_crossings(times, vd), WINDOW_PERIODS)[-2:]
            extra_times, (nsrc, tail) = read_columns(job.folder / "extra.txt", 2)
            found[label] = {"measurement": measured, "frequencies": list(measured.windows_hz[-2:]),
                            "nsrc": [window_mean(extra_times, nsrc, start, end) for start, end in spans],
                            "tail": [window_mean(extra_times, tail, start, end) for start, end in spans]}
        return found

    @staticmethod
    def gains(runs, limit=DIFFERENCE_LIMIT) -> dict:
        """Gains from the last window; the window before must give each within the limit."""
        found = []
        for index in (-2, -1):
            def step(label, key="frequencies"):
                return runs[f"{label}_high"][key][index] - runs[f"{label}_low"][key][index]

            if step("nsrc", "nsrc") == 0:
                raise DayvarError("the current into nsrc did not move v(nsrc)")
            kns = step("nsrc") / step("nsrc", "nsrc")
            found.append({"kv": step("bias") / (2 * BIAS_STEP_V), "ki": step("top") / (2 * INJECT_A),
                          "kn": step("nsrc") / (2 * INJECT_A), "kns": kns,
                          "kp": (step("top") - kns * step("top", "nsrc")) / (2 * INJECT_A),
                          "rs_ohm": step("nsrc", "nsrc") / (2 * INJECT_A)})
        before, last = found
        for name in ("kv", "ki", "kn"):
            if abs(last[name] / before[name] - 1) > limit:
                raise DayvarError(f"not settled: {name} moved from {before[name]:.6g} to {last[name]:.6g} "
                                  f"between the last two windows, more than {limit:.0%}")
        last["change"] = {name: last[name] / before[name] - 1 for name in ("kv", "ki", "kn")}
        return last

    # ==========================================================================
    # Tone on vbias
    # ==========================================================================

    def tone_job(self) -> Run:
        core = self.netlist("tone", study_core(self.sizes))
        periods = round(TONE_STOP_S * self.f_hz)
        text = transient_deck(core, self.corner, self.temperature, self.tap_v, self.sizes["spiral"], self.f_hz,
                              models=self.models, periods=periods)
        text = _replace_once(text, f"\nvbias vbias 0 {self.tap_v:g}\n",
                             f"\nvbias vbias 0 sin({self.tap_v:g} {TONE_V:g} {TONE_HZ:g})\n")
        text = _replace_once(text, "wrdata wave.txt vd vcm vb idd", "let ib = i(vbias)\nwrdata tone.txt vd ib")
        return Run(self.scratch / "tone", text, self.temperature)

    @staticmethod
    def read_tone(job) -> dict:
        times, (vd, current) = read_columns(job.folder / "tone.txt", 2)
        middles, frequencies = instantaneous(times, vd, TONE_FIT_FROM_S)
        cosine, sine = tone_fit(middles, frequencies, TONE_HZ)
        inside = [(time_s, value) for time_s, value in zip(times, current) if time_s >= TONE_FIT_FROM_S]
        charge, _ = tone_fit([time_s for time_s, _ in inside], [value for _, value in inside], TONE_HZ)
        return {"deviation_hz": math.hypot(cosine, sine), "carrier_hz": sum(frequencies) / len(frequencies),
                "capacitance_f": -charge / (2 * math.pi * TONE_HZ * TONE_V), "periods": len(frequencies)}

    # ==========================================================================
    # Operating point: capacitance, noise factor, noise grid
    # ==========================================================================

    def capacitance(self) -> dict:
        core = self.netlist("capacitance", study_core(self.sizes))
        deck = capacitance_deck(core, self.models, self.sizes, self.corner, self.temperature, self.tap_v, OFFSET_HZ)
        job = Run(self.scratch / "capacitance", deck, self.temperature)
        log, = self.run([job])
        values = {name: ngspice.printed(log, name, 1, job.folder)[0]
                  for name in ("tail_ma", "vcm_op", "total_pf", "cb_pf")}
        values["well_pf"] = values["total_pf"] - values["cb_pf"]
        return values

    def noise_factor(self, f0_hz) -> dict:
        """F as the tank's differential noise at f0 over that of the spiral's loss."""
        core = self.netlist("factor", study_core(self.sizes))
        sweep = {"thevenin": self.thevenin, "points": f"lin 1 {f0_hz:.9g} {f0_hz:.9g} 1"}
        deck = noise_deck(core, self.models, self.sizes, self.corner, self.temperature, self.tap_v,
                          "v(outp,outn)", sweep)
        job = Run(self.scratch / "factor", deck, self.temperature)
        self.run([job])
        noise = read_noise(job.folder / "noise.txt", (f0_hz,))
        spiral_only = noise.term(SPIRAL)[0]
        pair = noise.term(("xcore.xmp1", "xcore.xmp2", "xcore.xmn1", "xcore.xmn2"))[0]
        varactors = noise.term(("xcore.xmv1", "xcore.xmv2"))[0]
        return {"factor": (noise.total[0] / spiral_only) ** 2,
                "pair_share": (pair / spiral_only) ** 2, "varactor_share": (varactors / spiral_only) ** 2}

    def noise_set(self, label, sizes, gains, divider=None) -> dict:
        """vbias, tail current, nsrc and the coherent frequency noise of one set of parts."""
        outputs = {"vbias": "v(vbias)", "tail": "v(xcore.itail)", "nsrc": "v(xcore.nsrc)", "fm": "v(xcore.fm)"}
        core = self.netlist(f"noise_{label}", study_core(sizes, frequency=gains))
        sweep = {"thevenin": self.thevenin, "points": offset_points(OFFSETS_HZ)}
        jobs = {name: Run(self.scratch / "noise" / label / name,
                          noise_deck(core, self.models, sizes, self.corner, self.temperature, self.tap_v,
                                     output, sweep, divider), self.temperature)
                for name, output in outputs.items()}
        return jobs

    def read_set(self, jobs) -> dict:
        return {name: read_noise(job.folder / "noise.txt", OFFSETS_HZ) for name, job in jobs.items()}

    def ramps(self, sizes, label) -> list[dict]:
        core = self.netlist(f"ramp_{label}", render_core(sizes))
        jobs = [Run(self.scratch / "ramp" / label / f"{name}_{temperature:g}",
                    ramp_deck(core, self.corners[name], temperature), temperature)
                for name, temperature in RAMP_POINTS]
        logs = self.run(jobs)
        return [{"corner": name, "temp_c": temperature, "filter": label,
                 "idd_ma": ngspice.printed(log, "idd_ma", 1, job.folder)[0]}
                for (name, temperature), job, log in zip(RAMP_POINTS, jobs, logs)]

# ==============================================================================
# Terms
# ==============================================================================

def terms(noise, gains, offsets=OFFSETS_HZ, divider=DIVIDER) -> dict:
    """Each term's density and L(fm) at each offset, and the coherent one."""
    vbias, tail, nsrc, fm = noise["vbias"], noise["tail"], noise["nsrc"], noise["fm"]
    densities = {
        "vbias_divider":   (vbias.term(divider), gains["kv"], "V"),
        "vbias_selector":  (vbias.term(SELECTOR), gains["kv"], "V"),
        "vbias_core":      (vbias.term(CORE_PATH), gains["kv"], "V"),
        "vbias_other":     (vbias.rest(divider, SELECTOR, CORE_PATH), gains["kv"], "V"),
        "vbias":           (list(vbias.total), gains["kv"], "V"),
        "tail_reference":  (tail.term(REFERENCE), gains["ki"], "A"),
        "tail_filter":     (tail.term(FILTER), gains["ki"], "A"),
        "tail_self":       (tail.term(TAIL), gains["ki"], "A"),
        "tail_other":      (tail.rest(REFERENCE, FILTER, TAIL), gains["ki"], "A"),
        "tail":            (list(tail.total), gains["ki"], "A"),
        "source_resistor": (nsrc.term(SOURCE), gains["kns"], "V"),
    }
    found = {}
    for name, (values, gain, unit) in densities.items():
        found[name] = {"unit": unit, "density": dict(zip(offsets, values)),
                       "dbc": {offset: fm_dbc(gain, value, offset) for offset, value in zip(offsets, values)}}
    found["coherent"] = {"unit": "Hz", "density": dict(zip(offsets, fm.total)),
                         "dbc": {offset: fm_dbc(1.0, value, offset) for offset, value in zip(offsets, fm.total)}}
    return found


def total_dbc(found, leeson, offset) -> float:
    """Power sum of the vbias, tail and RS terms and Leeson; the reference's
    noise is counted in both the vbias and the tail terms."""
    return power_sum_dbc([found["vbias"]["dbc"][offset], found["tail"]["dbc"][offset],
                          found["source_resistor"]["dbc"][offset], leeson])


def recommend(rows, target=TARGET_DBC, margin=MARGIN_DB) -> dict:
    """Least MIM area that meets the target with the margin and settles a tap
    change; equal areas go to the smaller RF."""
    fitting = [row for row in rows if row["total_dbc"] <= target - margin and row["settles"]]
    if not fitting:
        raise DayvarError(f"no CB and filter in the sweep reach {target - margin:g} dBc/Hz and settle in time")
    return min(fitting, key=lambda row: (row["mim_um2"], row["rf_ohm"], row["cb_pf"]))


def mim_area_um2(c_pf) -> tuple[float, float, float]:
    side = mim_side(c_pf * 1e3)
    return side, side * side, mim_ff(side) / 1e3

# ==============================================================================
# Study
# ==============================================================================

def run_study(spec_path, sizes_path, limits, scratch, workers) -> dict:
    study = Study(spec_path, sizes_path, limits, scratch, workers)
    sizes = study.sizes

    jobs = study.sensitivity_jobs()
    tone_job = study.tone_job()
    study.run([tone_job, *jobs.values()])
    runs = study.read_sensitivities(jobs)
    gains = study.gains(runs)
    base = runs["base"]["measurement"]
    f0 = base.frequency_hz

    geometry = spiral_geometry(sizes)
    inductance = spiral.inductance_wheeler(geometry)
    quality = spiral.quality(geometry, f0, study.temperature)
    rp = spiral.resistance(geometry, f0, study.temperature) * (1 + quality ** 2)
    signal = tank_signal_w(base.swing_vpp, rp)
    tail_a = runs["base"]["tail"][-1]
    rp_swing = math.pi * (base.swing_vpp / 2) / (4 * tail_a)
    factor = study.noise_factor(f0)
    leeson = {offset: leeson_dbc(f0, quality, signal, factor["factor"], offset) for offset in OFFSETS_HZ}

    # Leeson again with the tank loss that the swing implies, for comparison only
    quality_swing = rp_swing / (2 * math.pi * f0 * inductance)
    leeson_swing = leeson_dbc(f0, quality_swing, tank_signal_w(base.swing_vpp, rp_swing), factor["factor"],
                              OFFSET_HZ)

    capacitance = study.capacitance()
    tone = study.read_tone(tone_job)
    expected = sideband_dbc(gains["kv"], TONE_V, TONE_HZ)
    measured = 20 * math.log10(tone["deviation_hz"] / (2 * TONE_HZ))

    # Noise of the committed parts, the divider drawn as two halves, and the grid
    divider = sizes["divider"]
    halves = (divider["r_total"] * (1 - study.ratio), divider["r_total"] * study.ratio)
    sets = {"committed": study.noise_set("committed", sizes, gains),
            "halves": study.noise_set("halves", sizes, gains, halves)}
    grid = []
    for cb in CB_PF:
        for rf in RF_OHM:
            for cf in CF_PF:
                label = f"cb{cb:g}_rf{rf / 1e3:g}k_cf{cf:g}"
                grid.append((cb, rf, cf, label))
                sets[label] = study.noise_set(label, with_parts(sizes, cb, rf, cf), gains)
    study.run([job for jobs in sets.values() for job in jobs.values()])
    noise = {label: study.read_set(jobs) for label, jobs in sets.items()}
    committed = terms(noise["committed"], gains)
    halves_terms = terms(noise["halves"], gains, divider=HALVES)

    resistance = study.thevenin + SELECTOR_OHM
    well_f = capacitance["well_pf"] * 1e-12
    largest = largest_cb_f(resistance, well_f)
    rows = []
    for cb, rf, cf, label in grid:
        found = terms(noise[label], gains)
        cb_side, cb_area, cb_pf = mim_area_um2(cb)
        cf_side, cf_area, cf_pf = mim_area_um2(cf)
        tau = resistance * (cb_pf * 1e-12 + well_f)
        rows.append({"cb_pf": cb, "rf_ohm": rf, "cf_pf": cf, "cb_side": cb_side, "cf_side": cf_side,
                     "cb_drawn_pf": cb_pf, "cf_drawn_pf": cf_pf, "mim_um2": cb_area + cf_area,
                     "rf_l": rppd_length(rf, sizes["tail_filter"]["rf_w"]),
                     "vbias_dbc": found["vbias"]["dbc"][OFFSET_HZ], "tail_dbc": found["tail"]["dbc"][OFFSET_HZ],
                     "rs_dbc": found["source_resistor"]["dbc"][OFFSET_HZ], "leeson_dbc": leeson[OFFSET_HZ],
                     "total_dbc": total_dbc(found, leeson[OFFSET_HZ], OFFSET_HZ),
                     "coherent_dbc": power_sum_dbc([found["coherent"]["dbc"][OFFSET_HZ], leeson[OFFSET_HZ]]),
                     "tau_ns": tau * 1e9, "settles": TIME_CONSTANTS * tau <= SETTLE_S})
    choice = recommend(rows)

    ramps = study.ramps(sizes, "committed")
    chosen = with_parts(sizes, choice["cb_pf"], choice["rf_ohm"], choice["cf_pf"])
    if (chosen["tail_filter"] != sizes["tail_filter"]):
        ramps += study.ramps(chosen, "recommended")

    return {"study": study, "runs": runs, "gains": gains, "f0": f0, "base": base, "inductance": inductance,
            "quality": quality, "rp": rp, "rp_swing": rp_swing, "signal": signal, "tail_a": tail_a,
            "factor": factor, "leeson": leeson, "quality_swing": quality_swing, "leeson_swing": leeson_swing, "capacitance": capacitance, "tone": tone,
            "tone_expected": expected, "tone_measured": measured, "committed": committed,
            "halves": halves_terms, "rows": rows, "choice": choice, "largest_cb_f": largest,
            "resistance": resistance, "ramps": ramps,
            "wall": time.monotonic() - study.started, "cpu": ngspice.children_cpu() - study.cpu}

# ==============================================================================
# Records
# ==============================================================================

def study_lines(found, command) -> list[str]:
    gains, base, tone = found["gains"], found["base"], found["tone"]
    capacitance, factor = found["capacitance"], found["factor"]
    lines = [f"# Generated by '{command}'; do not edit. tt, 27 C, vdd 3.3 V, default tap; merged fingers, "
             "the spiral model; transients with an ideal vbias, .noise at the operating point with the divider "
             "as its Thevenin rppd and the selector as 3 kohm of rppd",
             "figure,offset_hz,value,unit,run"]

    def add(name, value, unit, run, offset=""):
        offset_text = f"{offset:g}" if offset != "" else ""
        lines.append(f"{name},{offset_text},{value:.6g},{unit},{run.replace(',', ';')}")

    add("f0", found["f0"], "Hz", f"transient base, last window of {SENSITIVITY_PERIODS} periods")
    add("f0_drift", base.windows_hz[-1] / base.windows_hz[-2] - 1, "", "transient base, last two windows")
    add("swing", base.swing_vpp, "Vpp", "transient base")
    add("vcm", base.vcm, "V", "transient base")
    add("idd", base.idd_ma, "mA", "transient base")
    add("tail_current", found["tail_a"] * 1e3, "mA", "transient base")
    add("kv", gains["kv"], "Hz/V", f"transients at vbias +-{BIAS_STEP_V * 1e3:g} mV")
    add("kv_window_change", gains["change"]["kv"], "", "kv of the last window over the one before, less 1")
    add("ki", gains["ki"], "Hz/A", f"transients with +-{INJECT_A * 1e6:g} uA into top")
    add("ki_window_change", gains["change"]["ki"], "", "ki of the last window over the one before, less 1")
    add("kn", gains["kn"], "Hz/A", f"transients with +-{INJECT_A * 1e6:g} uA into nsrc")
    add("kn_window_change", gains["change"]["kn"], "", "kn of the last window over the one before, less 1")
    add("kns", gains["kns"], "Hz/V", "transients with current into nsrc, per volt of v(nsrc)")
    add("kp", gains["kp"], "Hz/A", "tail sensitivity at fixed v(nsrc), for the coherent output")
    add("rs_small_signal", gains["rs_ohm"], "ohm", "transients with current into nsrc")
    add("spiral_inductance", found["inductance"], "H", "dayvar/spiral.py")
    add("spiral_q", found["quality"], "", "dayvar/spiral.py at f0 and 27 C")
    add("spiral_rp", found["rp"], "ohm", "dayvar/spiral.py at f0 and 27 C")
    add("rp_from_swing", found["rp_swing"], "ohm", "pi A / (4 I_tail) of transient base")
    add("signal_power", found["signal"], "W", "swing over spiral_rp")
    add("noise_factor", factor["factor"], "", "noise at f0, tank total over the spiral's own")
    add("noise_factor_pair_share", factor["pair_share"], "", "noise at f0")
    add("noise_factor_varactor_share", factor["varactor_share"], "", "noise at f0")
    add("noise_factor_pair_only", 1 + factor["pair_share"] / (1 + factor["varactor_share"]), "",
        "noise at f0, pair over spiral and varactors")
    add("q_from_swing", found["quality_swing"], "", "rp_from_swing over the spiral's reactance")
    add("pn_leeson_swing", found["leeson_swing"], "dBc/Hz", "Leeson with rp_from_swing and q_from_swing",
        OFFSET_HZ)
    add("tail_op", capacitance["tail_ma"], "mA", "operating point")
    add("vcm_op", capacitance["vcm_op"], "V", "operating point")
    add("c_vbias_op", capacitance["total_pf"], "pF", f"ac at {OFFSET_HZ:g} Hz, operating point")
    add("c_cb", capacitance["cb_pf"], "pF", "ac of the committed CB alone")
    add("c_well_op", capacitance["well_pf"], "pF", "c_vbias_op less c_cb")
    add("c_vbias_tone", tone["capacitance_f"] * 1e12, "pF", "tone transient, current of the vbias source")
    add("c_well_tone", tone["capacitance_f"] * 1e12 - capacitance["cb_pf"], "pF", "c_vbias_tone less c_cb")
    add("bias_resistance", found["resistance"], "ohm", "Thevenin resistance and selector")
    add("largest_cb", found["largest_cb_f"] * 1e12, "pF",
        f"{TIME_CONSTANTS} time constants within {SETTLE_S * 1e6:g} us with c_well_op")
    add("tone_deviation", tone["deviation_hz"], "Hz", f"tone transient, {tone['periods']} periods fitted")
    add("tone_sideband_measured", found["tone_measured"], "dBc", "tone transient")
    add("tone_sideband_expected", found["tone_expected"], "dBc", "kv with the tone")
    for name, value in found["committed"].items():
        unit = {"V": "V/rtHz", "A": "A/rtHz", "Hz": "Hz/rtHz"}[value["unit"]]
        for offset in OFFSETS_HZ:
            add(f"density_{name}", value["density"][offset], unit, "noise, committed parts", offset)
            add(f"pn_{name}", value["dbc"][offset], "dBc/Hz", "noise, committed parts", offset)
    for offset in OFFSETS_HZ:
        add("pn_leeson", found["leeson"][offset], "dBc/Hz", "Leeson", offset)
        add("pn_total", total_dbc(found["committed"], found["leeson"][offset], offset), "dBc/Hz",
            "vbias, tail, RS and Leeson as a power sum", offset)
        add("pn_coherent_total", power_sum_dbc([found["committed"]["coherent"]["dbc"][offset],
                                                found["leeson"][offset]]), "dBc/Hz",
            "coherent frequency output and Leeson", offset)
    for offset in OFFSETS_HZ:
        add("density_vbias_halves", found["halves"]["vbias"]["density"][offset], "V/rtHz",
            "noise, divider as two rppd halves carrying its current", offset)
        add("pn_vbias_halves", found["halves"]["vbias"]["dbc"][offset], "dBc/Hz",
            "noise, divider as two rppd halves carrying its current", offset)
    for ramp in found["ramps"]:
        add(f"ramp_idd_{ramp['corner']}_{ramp['temp_c']:g}c_{ramp['filter']}", ramp["idd_ma"], "mA",
            "1 ms ramp, mean over 1.15 to 1.2 ms, fingers apart")
    return lines


SWEEP_COLUMNS = ("cb_pf", "rf_kohm", "cf_pf", "cb_side_um", "cf_side_um", "rf_l_um", "mim_um2", "vbias_dbc",
                 "tail_dbc", "rs_dbc", "leeson_dbc", "total_dbc", "coherent_dbc", "margin_db", "tau_ns",
                 "settles", "meets")


def sweep_lines(rows, command) -> list[str]:
    lines = [f"# Generated by '{command}'; do not edit. L at {OFFSET_HZ:g} Hz in dBc/Hz for each CB and "
             f"tail-gate filter; the total is the power sum; the target is {TARGET_DBC:g} dBc/Hz with "
             f"{MARGIN_DB:g} dB of margin", ",".join(SWEEP_COLUMNS)]
    for row in rows:
        margin = TARGET_DBC - row["total_dbc"]
        values = (f"{row['cb_pf']:g}", f"{row['rf_ohm'] / 1e3:g}", f"{row['cf_pf']:g}", f"{row['cb_side']:g}",
                  f"{row['cf_side']:g}", f"{row['rf_l']:g}", f"{row['mim_um2']:.0f}", f"{row['vbias_dbc']:.2f}",
                  f"{row['tail_dbc']:.2f}", f"{row['rs_dbc']:.2f}", f"{row['leeson_dbc']:.2f}",
                  f"{row['total_dbc']:.2f}", f"{row['coherent_dbc']:.2f}", f"{margin:.2f}",
                  f"{row['tau_ns']:.1f}", "yes" if row["settles"] else "no",
                  "yes" if margin >= MARGIN_DB else "no")
        lines.append(",".join(values))
    return lines

# ==============================================================================
# Command
# ==============================================================================

def command_pn_study(args) -> int:
    command = f"dayvar pn-study {args.spec} --sizes {args.sizes}"
    found = run_study(args.spec, args.sizes, args.limits, args.scratch, args.jobs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "pn_study.csv").write_text("\n".join(study_lines(found, command)) + "\n")
    (out / "pn_sweep.csv").write_text("\n".join(sweep_lines(found["rows"], command)) + "\n")

    gains, choice = found["gains"], found["choice"]
    committed = found["committed"]
    print(f"f0 {found['f0'] / 1e9:.6f} GHz, Kv {gains['kv'] / 1e9:+.4f} GHz/V, Ki {gains['ki'] / 1e9:+.3f} kHz/uA "
          f"into top, Kn {gains['kn'] / 1e9:+.3f} kHz/uA into nsrc")
    print(f"L in dBc/Hz at {', '.join(f'{offset:g}' for offset in OFFSETS_HZ)} Hz, committed parts:")
    for name in ("vbias", "tail", "source_resistor", "coherent"):
        print(f"  {name:<16}" + "".join(f"{committed[name]['dbc'][offset]:>10.2f}" for offset in OFFSETS_HZ))
    print(f"  {'leeson':<16}" + "".join(f"{found['leeson'][offset]:>10.2f}" for offset in OFFSETS_HZ))
    print(f"tone: sideband {found['tone_measured']:.2f} dBc measured, {found['tone_expected']:.2f} dBc from Kv")
    print(f"largest CB {found['largest_cb_f'] * 1e12:.2f} pF at {found['resistance'] / 1e3:.2f} kohm")
    print(f"recommended: CB {choice['cb_pf']:g} pF, RF {choice['rf_ohm'] / 1e3:g} kohm, CF {choice['cf_pf']:g} pF, "
          f"total {choice['total_dbc']:.2f} dBc/Hz at 1 MHz")
    for ramp in found["ramps"]:
        print(f"ramp {ramp['corner']} {ramp['temp_c']:g} C ({ramp['filter']} filter): {ramp['idd_ma']:.3f} mA")
    print(f"wrote {out}/pn_study.csv and pn_sweep.csv from {found['study'].runs} runs in {found['wall']:.0f} s "
          f"({found['cpu'] / 60:.1f} CPU-minutes)")

    problems = []
    if abs(found["tone_measured"] - found["tone_expected"]) > TONE_LIMIT_DB:
        problems.append(f"the tone's sideband is {found['tone_measured'] - found['tone_expected']:+.2f} dB "
                        f"from Kv's, more than {TONE_LIMIT_DB:g} dB")
    problems += [f"ramp at {ramp['corner']}, {ramp['temp_c']:g} C draws {ramp['idd_ma']:.3f} mA, under "
                 f"{RAMP_MIN_MA:g} mA" for ramp in found["ramps"] if not ramp["idd_ma"] >= RAMP_MIN_MA]
    if problems:
        raise DayvarError("phase-noise study:\n  " + "\n  ".join(problems))
    return 0


def add_command(commands) -> None:
    study = commands.add_parser("pn-study", help="phase noise of the bias paths, CB and the tail-gate filter")
    study.add_argument("spec", nargs="?", default="specs/lcosc.toml")
    study.add_argument("--sizes", default="design/sizes.toml")
    study.add_argument("--limits", default="signoff/lcosc.limits.toml")
    study.add_argument("--out", default="doc/runs")
    study.add_argument("--scratch", default="build/noise")
    study.add_argument("--jobs", type=int, default=2)
    study.set_defaults(run=command_pn_study)
