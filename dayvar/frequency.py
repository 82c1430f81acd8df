# ------------------------------------------------------------------------------
# frequency.py : settled oscillation frequency from a transient
# ------------------------------------------------------------------------------

import bisect
import re
from dataclasses import dataclass
from pathlib import Path

from dayvar import DayvarError, ngspice
from dayvar.ngspice import Corner

WINDOW_PERIODS   = 32
SETTLE_PPM       = 2.0
SETTLE_BIAS_V    = 1e-4
STEPS_PER_PERIOD = 400
STOP_PERIODS     = 256
RETRY_PERIODS    = 512     # stop count for a run that had not settled at 256
LAST_PERIODS     = 1024    # and at 512; CF of the tail-gate filter slows the hot corners
LOAD_FF          = 20
VECTORS          = ("vd", "vcm", "vb", "idd")

# ==============================================================================
# Waveforms
# ==============================================================================

def read_columns(path, count=1) -> tuple[list[float], list[list[float]]]:
    """Time and `count` vectors from ngspice's wrdata, which writes a time
    column before every vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DayvarError(f"{path}: cannot read the waveform ({error})") from None

    # Whole-file pass; on any doubt the line-by-line pass names the line
    width = 2 * count
    rows = [fields for fields in (line.split() for line in text.splitlines()) if fields]
    if rows and not STRAY.search(text) and all(len(fields) == width for fields in rows):
        try:
            flat = [float(field) for fields in rows for field in fields]
        except ValueError:
            flat = None
        if flat is not None:
            times = flat[0::width]
            if (all(flat[2 * index::width] == times for index in range(1, count))
                    and all(later > earlier for earlier, later in zip(times, times[1:]))):
                return times, [flat[2 * index + 1::width] for index in range(count)]
    return read_columns_by_line(path, text.splitlines(), count)


STRAY = re.compile(r"[^0-9eE+\-.\s]")


def read_columns_by_line(path, lines, count) -> tuple[list[float], list[list[float]]]:
    times, vectors = [], [[] for _ in range(count)]
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise DayvarError(f"{path}:{number}: expected {2 * count} fields, found {len(fields)}")
        if not all(ngspice.NUMBER.fullmatch(field) for field in fields):
            raise DayvarError(f"{path}:{number}: {line.strip()!r} holds a field that is no finite number")
        values = [float(field) for field in fields]
        if any(values[2 * index] != values[0] for index in range(count)):
            raise DayvarError(f"{path}:{number}: the time columns disagree")
        if times and values[0] <= times[-1]:
            raise DayvarError(f"{path}:{number}: time does not increase")
        times.append(values[0])
        for index in range(count):
            vectors[index].append(values[2 * index + 1])
    if not times:
        raise DayvarError(f"{path}: the waveform is empty")
    return times, vectors


def read_waveform(path) -> tuple[list[float], list[float]]:
    times, (values,) = read_columns(path, 1)
    return times, values


def rising_crossings(times, values) -> list[float]:
    """Times where the waveform rises through zero, interpolated linearly."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < 0 <= after:
            part = -before / (after - before)
            found.append(times[index - 1] + part * (times[index] - times[index - 1]))
    return found


def windows(crossings, periods=WINDOW_PERIODS) -> list[tuple[float, float]]:
    """(start, end) of each run of `periods` periods, ending at the last crossing."""
    if len(crossings) < periods + 1:
        raise DayvarError(f"{len(crossings)} rising zero crossings, fewer than the "
                          f"{periods + 1} of one {periods}-period window")
    found = []
    end = len(crossings) - 1
    while end - periods >= 0:
        found.append((crossings[end - periods], crossings[end]))
        end -= periods
    return found[::-1]


def window_frequencies(times, values, periods=WINDOW_PERIODS) -> list[float]:
    return [periods / (end - start) for start, end in windows(rising_crossings(times, values), periods)]


def window_mean(times, values, start, end) -> float:
    """Time average of a piecewise-linear waveform between start and end."""
    first = max(1, bisect.bisect_right(times, start))
    last = min(len(times), bisect.bisect_left(times, end) + 1)
    total = 0.0
    for index in range(first, last):
        low, high = max(times[index - 1], start), min(times[index], end)
        if high <= low:
            continue
        span = times[index] - times[index - 1]
        left = values[index - 1] + (values[index] - values[index - 1]) * (low - times[index - 1]) / span
        right = values[index - 1] + (values[index] - values[index - 1]) * (high - times[index - 1]) / span
        total += (left + right) / 2 * (high - low)
    return total / (end - start)


# ==============================================================================
# Measurement
# ==============================================================================

@dataclass(frozen=True)
class Measurement:
    frequency_hz: float
    windows_hz:   tuple
    swing_vpp:    float
    vcm:          float
    vbias:        float
    idd_ma:       float


def settle(frequencies, biases, settle_ppm=SETTLE_PPM) -> None:
    """The last two windows must agree in frequency and in vbias."""
    if len(frequencies) < 2:
        raise DayvarError(f"{len(frequencies)} whole windows, two are needed to judge settling")
    drift_ppm = abs(frequencies[-1] / frequencies[-2] - 1) * 1e6
    if drift_ppm > settle_ppm:
        raise DayvarError(f"not settled: the last two windows differ by {drift_ppm:.2f} ppm, "
                          f"more than {settle_ppm:g} ppm")
    drift_v = abs(biases[-1] - biases[-2])
    if drift_v > SETTLE_BIAS_V:
        raise DayvarError(f"not settled: v(vbias) moved by {drift_v * 1e3:.3f} mV between the last two "
                          f"windows, more than {SETTLE_BIAS_V * 1e3:g} mV")


@dataclass(frozen=True)
class Trace:
    """Figures of every whole window of a run, oldest first: frequency (Hz),
    the means of v(vbias), the common mode and the supply current (A), and
    the differential peak-to-peak swing."""
    starts:      tuple
    ends:        tuple
    frequencies: tuple
    biases:      tuple
    vcms:        tuple
    idds:        tuple
    swings:      tuple

    def measurement(self) -> Measurement:
        """Figures of the last window."""
        return Measurement(self.frequencies[-1], self.frequencies, self.swings[-1], self.vcms[-1],
                           self.biases[-1], self.idds[-1] * 1e3)

    def after(self, release_s) -> "Trace":
        """The windows that start at or after release_s."""
        keep = [index for index, start in enumerate(self.starts) if start >= release_s]
        return Trace(*(tuple(column[index] for index in keep) for column in
                       (self.starts, self.ends, self.frequencies, self.biases, self.vcms, self.idds, self.swings)))


def read_trace(path, periods=WINDOW_PERIODS) -> Trace:
    """Windows of the wrdata of vd, vcm, vb and idd."""
    times, (vd, vcm, vb, idd) = read_columns(path, len(VECTORS))
    spans = windows(rising_crossings(times, vd), periods)
    swings = []
    for start, end in spans:
        inside = vd[bisect.bisect_left(times, start):bisect.bisect_right(times, end)]
        swings.append(max(inside) - min(inside))
    return Trace(tuple(start for start, _ in spans), tuple(end for _, end in spans),
                 tuple(periods / (end - start) for start, end in spans),
                 tuple(window_mean(times, vb, start, end) for start, end in spans),
                 tuple(window_mean(times, vcm, start, end) for start, end in spans),
                 tuple(window_mean(times, idd, start, end) for start, end in spans),
                 tuple(swings))


def measure(path, periods=WINDOW_PERIODS, settle_ppm=SETTLE_PPM) -> Measurement:
    """Settled figures from the wrdata of vd, vcm, vb and idd."""
    trace = read_trace(path, periods)
    settle(trace.frequencies, trace.biases, settle_ppm)
    return trace.measurement()

# ==============================================================================
# Settling after a hold
# ==============================================================================

SETTLE_PAIRS = 3


def settle_held(trace, release_s, tau_s, settle_ppm=SETTLE_PPM) -> Measurement:
    """Figures of the last window of a run whose slow nodes were held until
    release_s. Settled means SETTLE_PAIRS successive pairs of windows after
    the release within settle_ppm in frequency and SETTLE_BIAS_V in v(vbias),
    and a drift left, the last change times tau_s over the window length, of
    at most settle_ppm."""
    held = trace.after(release_s)
    needed = SETTLE_PAIRS + 1
    if len(held.frequencies) < needed:
        raise DayvarError(f"not settled: {len(held.frequencies)} whole windows after the release at "
                          f"{release_s * 1e9:g} ns, {needed} are needed")
    frequencies = held.frequencies[-needed:]
    biases = held.biases[-needed:]
    changes = [abs(after / before - 1) * 1e6 for before, after in zip(frequencies, frequencies[1:])]
    if max(changes) > settle_ppm:
        raise DayvarError(f"not settled: successive windows differ by up to {max(changes):.2f} ppm, more "
                          f"than {settle_ppm:g} ppm")
    moved = max(abs(after - before) for before, after in zip(biases, biases[1:]))
    if moved > SETTLE_BIAS_V:
        raise DayvarError(f"not settled: v(vbias) moved by {moved * 1e3:.3f} mV between successive windows, "
                          f"more than {SETTLE_BIAS_V * 1e3:g} mV")
    length = held.ends[-1] - held.starts[-1]
    left = changes[-1] * tau_s / length
    if left > settle_ppm:
        raise DayvarError(f"not settled: {changes[-1]:.3f} ppm in the last window leaves {left:.2f} ppm of "
                          f"drift with a {tau_s * 1e9:g} ns time constant, more than {settle_ppm:g} ppm")
    return held.measurement()

# ==============================================================================
# Deck
# ==============================================================================

HOLD_NS    = 40.0     # slow nodes held through the bench switch from t = 0
HOLD_OHM   = 100.0
PIN_HIGH_V = 3.3      # highest level of the tap pins


def hold_lines(node, value="0") -> list[str]:
    """A HOLD_OHM switch from node to the source vhold, closed until HOLD_NS."""
    return [f"vhold hold 0 {value}",
            f"vrelease release 0 dc 0 pwl(0 1 {HOLD_NS:g}n 1 {HOLD_NS + 0.01:g}n 0)",
            f"shold {node} hold release 0 hold_switch",
            f".model hold_switch sw vt=0.5 vh=0.1 ron={HOLD_OHM:g} roff=1e12"]


def transient_deck(core, corner, temperature, vbias, spiral, f_hz, spiral_dtemp=0.0,
                   models=None, periods=STOP_PERIODS, steps=STEPS_PER_PERIOD, hold_tail=False) -> str:
    """The top cell from a core netlist and the spiral model, started from its
    operating point at full supply with a 100 ps, 50 uA kick into outp.
    hold_tail: the tail gate pbiasf is held at its operating-point value
    until HOLD_NS, while the oscillation builds up."""
    step = 1 / f_hz / steps
    lines = [f"* lcosc transient at {corner.name}, {temperature:g} C",
             *ngspice.model_lines(Corner(corner.process, corner.res, corner.cap)),
             f".temp {temperature:g}",
             f".include {models}",
             f".include {core}",
             f"vdd vdd 0 {corner.vdd:g}",
             f"vbias vbias 0 {vbias:g}",
             f"cloadp outp 0 {LOAD_FF}f",
             f"cloadn outn 0 {LOAD_FF}f",
             "ikick 0 outp pulse(0 50u 0.1n 1p 1p 100p 1)",
             "xcore vdd 0 outp outn vbias lcosc_core",
             f"xl1 outp outn 0 inductor2 w={spiral['w']}u s={spiral['s']}u d={spiral['d']}u "
             f"nr_r={spiral['turns']} dtemp={spiral_dtemp:g}",
             *(hold_lines("xcore.pbiasf") if hold_tail else []),
             ".options reltol=1e-4",
             ".control", "set numdgt=10"]
    # The switch is open in the first operating point, whose pbiasf then
    # sets the held value; the transient's own operating point has it closed
    if hold_tail:
        lines += ["op", "let held = v(xcore.pbiasf)", "alter vhold dc = held"]
    lines += [f"tran {step:.6g} {periods / f_hz:.6g} 0 {step:.6g}",
              "let vd = v(outp) - v(outn)",
              "let vcm = (v(outp) + v(outn))/2",
              "let vb = v(vbias)",
              "let idd = -i(vdd)",
              "wrdata wave.txt vd vcm vb idd",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def top_body(text) -> list[str]:
    """The lines inside the top subcircuit lcosc, for a bench that must reach
    its inner nets. The ports keep their names, and vss is tied to ground."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "lcosc"]]
    if len(starts) != 1:
        raise DayvarError("the top netlist holds no single .subckt lcosc")
    start = starts[0]
    ends = [index for index in range(start, len(lines)) if lines[index].split()[0] == ".ends"]
    if not ends:
        raise DayvarError("the top netlist's .subckt lcosc has no .ends")
    ports = lines[start].split()[2:]
    if ports != ["vdd", "vss", "outp", "outn", "tap0", "tap1", "tap2"]:
        raise DayvarError(f"the top subcircuit has ports {' '.join(ports)}, not vdd vss outp outn tap0 tap1 tap2")
    return ["vvss vss 0 0", *lines[start + 1:ends[0]]]


def pin_source(bit, code, high, change=None) -> str:
    level = high if code >> bit & 1 else 0.0
    if change is None:
        return f"vtap{bit} tap{bit} 0 {level:g}"
    time_ns, next_code = change
    after = high if next_code >> bit & 1 else 0.0
    return f"vtap{bit} tap{bit} 0 pwl(0 {level:g} {time_ns:g}n {level:g} {time_ns + 0.1:g}n {after:g})"


def top_deck(includes, top_text, corner, temperature, code, f_hz, hold_v=None,
             periods=STOP_PERIODS, steps=STEPS_PER_PERIOD, operating_point=False, change=None) -> str:
    """The top schematic with its divider and selector at a tap code. With
    hold_v the bench switch holds vbias at hold_v for HOLD_NS, then opens.
    operating_point: print v(vbias) of the operating point instead.
    change: (time in ns, code) of a tap change during the transient."""
    for value in [code] + ([change[1]] if change else []):
        if not 0 <= value <= 7:
            raise DayvarError(f"tap code {value} is not one of 0 to 7")
    high = min(corner.vdd, PIN_HIGH_V)
    step = 1 / f_hz / steps
    lines = [f"* lcosc with its divider at {corner.name}, {temperature:g} C, tap {code}",
             *ngspice.model_lines(Corner(corner.process, corner.res, corner.cap)),
             f".temp {temperature:g}",
             *[f".include {path}" for path in includes],
             f"vdd vdd 0 {corner.vdd:g}",
             *[pin_source(bit, code, high, change) for bit in range(3)],
             f"cloadp outp 0 {LOAD_FF}f",
             f"cloadn outn 0 {LOAD_FF}f",
             "ikick 0 outp pulse(0 50u 0.1n 1p 1p 100p 1)",
             *top_body(top_text)]
    if hold_v is not None:
        lines += hold_lines("vbias", f"{hold_v:.9g}")
    # The divider's series rppd pieces leave the first Newton step singular,
    # so the operating point starts with gmin stepping
    lines += [".options reltol=1e-4 noopiter", ".control", "set numdgt=10"]
    if operating_point:
        lines += ["op", "print v(vbias)"]
    else:
        lines += [f"tran {step:.6g} {periods / f_hz:.6g} 0 {step:.6g}",
                  "let vd = v(outp) - v(outn)",
                  "let vcm = (v(outp) + v(outn))/2",
                  "let vb = v(vbias)",
                  "let idd = -i(vdd)",
                  "wrdata wave.txt vd vcm vb idd"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_windows(jobs, workers, periods=WINDOW_PERIODS) -> list:
    """Runs transient decks; the Trace of each, or the DayvarError that
    reading its waveform raised. A failed run raises."""
    ngspice.run_all(jobs, workers)
    traces = []
    for job in jobs:
        try:
            traces.append(read_trace(job.folder / "wave.txt", periods))
        except DayvarError as error:
            traces.append(error)
    return traces


def run_settled(cases, workers, window=WINDOW_PERIODS, stops=(STOP_PERIODS, RETRY_PERIODS, LAST_PERIODS),
                settle_ppm=SETTLE_PPM, judge=None) -> tuple[list, int]:
    """cases: (folder, deck of a stop count, temperature). A run that has not
    settled is run again at the next stop count. judge turns a Trace into a
    Measurement or raises; by default the last two windows are compared.
    A list of judges gives each case its own. Returns a Measurement or the
    DayvarError of each case, and the number of runs."""
    if judge is None:
        def judge(trace):
            settle(trace.frequencies, trace.biases, settle_ppm)
            return trace.measurement()
    judges = judge if isinstance(judge, list) else [judge] * len(cases)
    outcomes = [None] * len(cases)
    pending = list(range(len(cases)))
    count = 0
    for periods in stops:
        jobs = [ngspice.Run(Path(cases[index][0]) / f"p{periods}", cases[index][1](periods), cases[index][2])
                for index in pending]
        traces = run_windows(jobs, workers, window)
        count += len(jobs)
        for index, trace in zip(pending, traces):
            try:
                if isinstance(trace, DayvarError):
                    raise trace
                outcomes[index] = judges[index](trace)
            except DayvarError as error:
                outcomes[index] = error
        pending = [index for index in pending if isinstance(outcomes[index], DayvarError)
                   and str(outcomes[index]).startswith("not settled")]
        if not pending:
            break
    return outcomes, count


def run_transients(jobs, workers) -> list[Measurement]:
    """jobs: Run objects whose decks came from transient_deck."""
    ngspice.run_all(jobs, workers)
    return [measure(job.folder / "wave.txt") for job in jobs]
