# ------------------------------------------------------------------------------
# authority.py : zero-slope bias and peak slope of each corner
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from dayvar import DayvarError

# The divider's taps lie between these fractions of vdd. The end segments
# keep a tenth of the string each, so that no tap is a supply rail.
REACH = (0.1, 0.9)

PEAK_MIN_PPM = 20.0
SLOPE_TEMPS  = (-20, 27, 120)
SPAN_C       = 140.0
COLUMNS      = ("vbias_v", "temp_c", "f_ghz", "vcm_v", "swing_vpp", "idd_ma", "failure")

# ==============================================================================
# Slope curve
# ==============================================================================

def slope_ppm(temperatures, frequencies) -> float:
    """Least-squares slope of f(T) over f at 27 C, in ppm/K."""
    if 27 not in temperatures or len(set(temperatures)) < 2:
        raise DayvarError("a slope needs 27 C and one more temperature")
    mean_t = sum(temperatures) / len(temperatures)
    mean_f = sum(frequencies) / len(frequencies)
    spread = sum((t - mean_t) ** 2 for t in temperatures)
    slope = sum((t - mean_t) * (f - mean_f) for t, f in zip(temperatures, frequencies)) / spread
    return slope / frequencies[list(temperatures).index(27)] * 1e6


def box_ppm(temperatures, frequencies) -> float:
    """(fmax - fmin) / (f27 * 140 C), in ppm/K."""
    return (max(frequencies) - min(frequencies)) / (frequencies[list(temperatures).index(27)] * SPAN_C) * 1e6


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


@dataclass(frozen=True)
class Verdict:
    corner:     str
    vdd:        float
    peak_ppm:   float
    peak_bias:  float
    zeros:      tuple
    inside:     tuple

    @property
    def met(self) -> bool:
        return bool(self.inside) and self.peak_ppm >= PEAK_MIN_PPM

    def fractions(self, biases) -> str:
        return ", ".join(f"{bias:.3f} V ({bias / self.vdd:.3f} vdd)" for bias in biases) or "none"


def judge(corner, vdd, biases, slopes) -> Verdict:
    """Zeros, the zeros inside the reach and the peak of one corner's curve."""
    if len(biases) < 2 or len(biases) != len(slopes):
        raise DayvarError(f"{corner}: a slope curve needs two biases or more")
    if any(b2 <= b1 for b1, b2 in zip(biases, biases[1:])):
        raise DayvarError(f"{corner}: the biases of the slope curve do not rise")
    zeros = zero_crossing(biases, slopes)
    low, high = REACH[0] * vdd, REACH[1] * vdd
    inside = tuple(bias for bias in zeros if low <= bias <= high)
    peak = max(range(len(slopes)), key=lambda index: (slopes[index], -index))
    return Verdict(corner, vdd, slopes[peak], biases[peak], tuple(zeros), inside)


def worst(verdicts) -> Verdict:
    """The corner with the least peak slope; the first named on a tie."""
    if not verdicts:
        raise DayvarError("no corner to judge")
    return min(verdicts, key=lambda verdict: verdict.peak_ppm)


def require(verdicts) -> None:
    """Rule 9 at every corner, or an error naming the corner and its peak."""
    for verdict in verdicts:
        if not verdict.inside:
            raise DayvarError(f"{verdict.corner}: no zero-slope bias between {REACH[0]:g} and "
                              f"{REACH[1]:g} of vdd (zeros at {verdict.fractions(verdict.zeros)}), "
                              f"peak slope {verdict.peak_ppm:+.2f} ppm/K at {verdict.peak_bias:.3f} V")
    least = worst(verdicts)
    if least.peak_ppm < PEAK_MIN_PPM:
        raise DayvarError(f"{least.corner}: peak slope {least.peak_ppm:+.2f} ppm/K at "
                          f"{least.peak_bias:.3f} V, below {PEAK_MIN_PPM:+g} ppm/K")

# ==============================================================================
# Sweep files
# ==============================================================================

def number(text, path, line, name) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DayvarError(f"{path}:{line}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DayvarError(f"{path}:{line}: {name} = {text!r} is not a finite number")
    return value


def records(path, columns, what) -> list[tuple[int, list[str]]]:
    """(line number, fields) of a generated CSV file whose first line names
    its command and whose second line is the given columns."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DayvarError(f"{path}: cannot read {what} ({error})") from None
    if not lines or not lines[0].startswith("# Generated by"):
        raise DayvarError(f"{path}: the first line must name the command that wrote it")
    if len(lines) < 2 or tuple(lines[1].split(",")) != tuple(columns):
        raise DayvarError(f"{path}: the second line must be the columns {','.join(columns)}")
    found = []
    for line, text in enumerate(lines[2:], start=3):
        if not text.strip():
            continue
        fields = text.split(",")
        if len(fields) != len(columns):
            raise DayvarError(f"{path}:{line}: {len(fields)} fields, expected {len(columns)}")
        found.append((line, fields))
    return found


def read_sweep(path) -> dict:
    """{bias: {temperature: frequency in Hz}} of a sweep file; every run
    must have settled and every bias must hold the slope temperatures."""
    path = Path(path)
    runs = {}
    for line, fields in records(path, COLUMNS, "the sweep"):
        if fields[-1].strip():
            raise DayvarError(f"{path}:{line}: the run at {fields[0]} V and {fields[1]} C did not "
                              f"settle ({fields[-1].strip()})")
        bias, temperature, frequency, *_ = (number(text, path, line, name)
                                            for text, name in zip(fields[:-1], COLUMNS))
        frequency *= 1e9
        if frequency <= 0:
            raise DayvarError(f"{path}:{line}: f_ghz must be positive")
        per = runs.setdefault(bias, {})
        if temperature in per:
            raise DayvarError(f"{path}:{line}: a second run at {bias:g} V and {temperature:g} C")
        per[temperature] = frequency
    if not runs:
        raise DayvarError(f"{path}: no runs")
    for bias, per in runs.items():
        missing = [t for t in SLOPE_TEMPS if t not in per]
        if missing:
            raise DayvarError(f"{path}: the bias {bias:g} V has no run at "
                              + ", ".join(f"{t:g} C" for t in missing))
    return runs


def sweep_curve(runs) -> tuple[list, list]:
    """Biases and their least-squares slopes over the slope temperatures.

    The runs at 0 and 60 C next to each zero give its box TC and stay out of
    the slope, so that every bias is fitted alike."""
    biases = sorted(runs)
    slopes = [slope_ppm(list(SLOPE_TEMPS), [runs[bias][t] for t in SLOPE_TEMPS]) for bias in biases]
    return biases, slopes


def sweep_path(folder, label, corner) -> Path:
    """doc/runs/LABEL_sweep.csv for tt, LABEL_CORNER_sweep.csv for the others."""
    name = f"{label}_sweep.csv" if corner == "tt" else f"{label}_{corner}_sweep.csv"
    return Path(folder) / name


def check_sweeps(corners, folder, label) -> list[Verdict]:
    """corners: (name, vdd) pairs. Every corner's sweep judged by rule 9."""
    verdicts = []
    for name, vdd in corners:
        biases, slopes = sweep_curve(read_sweep(sweep_path(folder, label, name)))
        verdicts.append(judge(name, vdd, biases, slopes))
    require(verdicts)
    return verdicts
