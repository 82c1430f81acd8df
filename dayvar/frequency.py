# ------------------------------------------------------------------------------
# frequency.py : settled oscillation frequency from a transient
# ------------------------------------------------------------------------------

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
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DayvarError(f"{path}: cannot read the waveform ({error})") from None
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
    total = 0.0
    for index in range(1, len(times)):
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


def measure(path, periods=WINDOW_PERIODS, settle_ppm=SETTLE_PPM) -> Measurement:
    """Settled figures from the wrdata of vd, vcm, vb and idd."""
    times, (vd, vcm, vb, idd) = read_columns(path, len(VECTORS))
    spans = windows(rising_crossings(times, vd), periods)
    frequencies = [periods / (end - start) for start, end in spans]
    biases = [window_mean(times, vb, start, end) for start, end in spans]
    settle(frequencies, biases, settle_ppm)
    start, end = spans[-1]
    inside = [value for time, value in zip(times, vd) if start <= time <= end]
    return Measurement(frequencies[-1], tuple(frequencies), max(inside) - min(inside),
                       window_mean(times, vcm, start, end), biases[-1],
                       window_mean(times, idd, start, end) * 1e3)

# ==============================================================================
# Deck
# ==============================================================================

def transient_deck(core, corner, temperature, vbias, spiral, f_hz, spiral_dtemp=0.0,
                   models=None, periods=STOP_PERIODS, steps=STEPS_PER_PERIOD) -> str:
    """The top cell from a core netlist and the spiral model, started from its
    operating point at full supply with a 100 ps, 50 uA kick into outp."""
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
             ".options reltol=1e-4",
             ".control", "set numdgt=10",
             f"tran {step:.6g} {periods / f_hz:.6g} 0 {step:.6g}",
             "let vd = v(outp) - v(outn)",
             "let vcm = (v(outp) + v(outn))/2",
             "let vb = v(vbias)",
             "let idd = -i(vdd)",
             "wrdata wave.txt vd vcm vb idd",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_settled(cases, workers, window=WINDOW_PERIODS, stops=(STOP_PERIODS, RETRY_PERIODS),
                settle_ppm=SETTLE_PPM) -> tuple[list, int]:
    """cases: (folder, deck of a stop count, temperature). A run that has not
    settled is run again at the next stop count. Returns a Measurement or the
    DayvarError of each case, and the number of runs."""
    outcomes = [None] * len(cases)
    pending = list(range(len(cases)))
    count = 0
    for periods in stops:
        jobs = [ngspice.Run(Path(cases[index][0]) / f"p{periods}", cases[index][1](periods), cases[index][2])
                for index in pending]
        ngspice.run_all(jobs, workers)
        count += len(jobs)
        for index, job in zip(pending, jobs):
            try:
                outcomes[index] = measure(job.folder / "wave.txt", window, settle_ppm)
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
