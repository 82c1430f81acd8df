# ------------------------------------------------------------------------------
# taylor.py : required and equivalent varactor TC of one corner
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from dayvar import DayvarError
from dayvar.authority import SLOPE_TEMPS, box_ppm, number, records
from dayvar.tables import TEMPERATURES
from dayvar.window import linear_slope

REFERENCE_C = 27
BOX_TEMPS   = TEMPERATURES

# The rest of the tank is taken from runs at one bias and is good near it:
# moved 0.165 V along the hump it was off by 17 ppm/K of slope at tt, moved
# 40 mV by about 4 ppm/K. Roots are looked for within this distance.
ROOT_SPAN_V = 0.15
ROOT_STEP_V = 0.001

# ==============================================================================
# Fits over the slope temperatures
# ==============================================================================

def quadratic(points, temperature) -> float:
    """Lagrange parabola through three (temperature, value) points."""
    total = 0.0
    for index, (t_i, v_i) in enumerate(points):
        term = v_i
        for other, (t_j, _) in enumerate(points):
            if other != index:
                term *= (temperature - t_j) / (t_i - t_j)
        total += term
    return total


def curvature(points) -> float:
    """Second-order coefficient of the parabola through three points."""
    total = 0.0
    for index, (t_i, v_i) in enumerate(points):
        denominator = 1.0
        for other, (t_j, _) in enumerate(points):
            if other != index:
                denominator *= t_i - t_j
        total += v_i / denominator
    return total

# ==============================================================================
# Source runs and the tank
# ==============================================================================

@dataclass(frozen=True)
class Source:
    """Oscillator runs of one corner at one bias, at the slope temperatures:
    {temperature: (frequency in Hz, mean tank level in V, swing in Vpp)}."""
    corner: str
    vdd:    float
    bias:   float
    runs:   dict


@dataclass(frozen=True)
class Taylor:
    bias:         float
    a_osc:        float     # ppm/K, rest of tank with the varactors at their 27 C value
    c_osc:        float     # ppm/K2
    share:        float     # varactors over the whole tank at 27 C
    loss:         float     # R^2 C / L at 27 C
    first_order:  float     # required varactor TC, ppm/K
    required:     float     # the same to second order
    equivalent:   float     # along Vcm(T) - Vbias with A(T), ppm/K
    intrinsic:    float     # fixed Vgb and amplitude
    drift:        float     # the rest: Vgb and amplitude moving


class Tank:
    """The rest of the tank from a source: its run frequencies less the
    varactors' first-harmonic C from the table at each run's own mean level
    and swing. varactor(vgb, amplitude, temperature) gives one unit in fF."""

    def __init__(self, source, varactor, fingers, inductance, series_r):
        self.source = source
        self.varactor = varactor
        self.fingers = fingers
        self.inductance = inductance
        self.series_r = series_r
        missing = [t for t in SLOPE_TEMPS if t not in source.runs]
        if missing:
            raise DayvarError(f"{source.corner}: no source run at {', '.join(f'{t:g} C' for t in missing)}")
        rest, level, amplitude = [], [], []
        for temperature in sorted(source.runs):
            f_hz, vcm, swing = source.runs[temperature]
            if f_hz <= 0 or swing <= 0:
                raise DayvarError(f"{source.corner}: the source run at {temperature:g} C has no oscillation")
            omega = 2 * math.pi * f_hz
            c_total = 1 / (inductance * (omega ** 2 + (series_r(temperature) / inductance) ** 2))
            c_var = self.c_var(vcm - source.bias, swing / 4, temperature)
            rest.append((temperature, c_total - c_var))
            level.append((temperature, vcm))
            amplitude.append((temperature, swing / 4))
        self.rest, self.level, self.amplitude = rest, level, amplitude

    @staticmethod
    def value(points, temperature) -> float:
        """A run's own value at its temperatures, else the parabola through
        the slope temperatures."""
        for t, value in points:
            if t == temperature:
                return value
        return quadratic([(t, value) for t, value in points if t in SLOPE_TEMPS], temperature)

    def c_var(self, vgb, amplitude, temperature) -> float:
        """Differential C of the two varactors in series, in F."""
        return self.fingers * self.varactor(vgb, amplitude, temperature) / 2 * 1e-15

    def path(self, bias, temperature):
        """Vgb and amplitude at a bias and temperature."""
        return self.value(self.level, temperature) - bias, self.value(self.amplitude, temperature)

    def varactors(self, bias, temperature) -> float:
        vgb, amplitude = self.path(bias, temperature)
        return self.c_var(vgb, amplitude, temperature)

    def frequency(self, c_rest, c_var, temperature) -> float:
        """Equation (1) of the letter with the spiral's series R."""
        resistance = self.series_r(temperature)
        omega_sq = 1 / (self.inductance * (c_rest + c_var)) - (resistance / self.inductance) ** 2
        if omega_sq <= 0:
            raise DayvarError(f"{self.source.corner}: no resonance at {temperature:g} C")
        return math.sqrt(omega_sq) / (2 * math.pi)

    def frequencies(self, bias, temperatures=SLOPE_TEMPS) -> list[float]:
        return [self.frequency(self.value(self.rest, t), self.varactors(bias, t), t) for t in temperatures]

    def slope(self, bias) -> float:
        """Predicted least-squares slope over the slope temperatures, ppm/K."""
        frequencies = self.frequencies(bias)
        return linear_slope(SLOPE_TEMPS, [f / frequencies[SLOPE_TEMPS.index(REFERENCE_C)] for f in frequencies]) * 1e6

    def box(self, bias) -> float:
        """Predicted box TC over the bench temperatures, ppm/K."""
        return box_ppm(list(BOX_TEMPS), self.frequencies(bias, BOX_TEMPS))

    # ==========================================================================
    # Taylor step
    # ==========================================================================

    def taylor(self, bias) -> Taylor:
        temperatures = SLOPE_TEMPS
        offsets = [t - REFERENCE_C for t in temperatures]
        c_held = self.varactors(bias, REFERENCE_C)

        # Rest of the tank with the varactors held at their 27 C value
        held, log_held, shares, losses, first, second = [], [], [], [], [], []
        for temperature in temperatures:
            c_rest = self.value(self.rest, temperature)
            c_tank = c_rest + c_held
            f_hz = self.frequency(c_rest, c_held, temperature)
            held.append(f_hz)
            log_held.append(math.log(f_hz))
            loss = self.series_r(temperature) ** 2 * c_tank / self.inductance
            shares.append(c_held / c_tank)
            losses.append(loss)
            # d ln f / d(dC/C) of equation (1), first and second order
            first.append(-1 / (2 * (1 - loss)))
            second.append((1 - 2 * loss) / (2 * (1 - loss) ** 2))
        at27 = temperatures.index(REFERENCE_C)
        relative = [f / held[at27] - 1 for f in held]
        a_osc = linear_slope(temperatures, log_held)
        c_osc = curvature(list(zip(temperatures, relative)))

        # Equivalent TC along the path, and its parts
        change = [self.varactors(bias, t) / c_held - 1 for t in temperatures]
        equivalent = linear_slope(temperatures, change)
        vgb27, amplitude27 = self.path(bias, REFERENCE_C)
        fixed = [self.c_var(vgb27, amplitude27, t) / c_held - 1 for t in temperatures]
        intrinsic = linear_slope(temperatures, fixed)

        # Required TC: the varactor change a * (T - 27) + r(T), with the
        # curvature r(T) of the path, that gives zero slope of ln f
        curve = [u - equivalent * offset for u, offset in zip(change, offsets)]
        constant = linear_slope(temperatures, [lf + g1 * p * r + g2 * (p * r) ** 2 / 2 for lf, g1, g2, p, r
                                           in zip(log_held, first, second, shares, curve)])
        linear = linear_slope(temperatures, [g1 * p * d + g2 * p * p * d * r for g1, g2, p, d, r
                                         in zip(first, second, shares, offsets, curve)])
        square = linear_slope(temperatures, [g2 * (p * d) ** 2 / 2 for g2, p, d in zip(second, shares, offsets)])
        if linear == 0:
            raise DayvarError(f"{self.source.corner}: the varactors do not move the frequency")
        guess = -constant / linear
        if abs(square * guess) < 1e-12 * abs(linear):
            required = guess
        else:
            discriminant = linear ** 2 - 4 * square * constant
            if discriminant < 0:
                raise DayvarError(f"{self.source.corner}: no varactor TC gives zero slope at {bias:.3f} V")
            roots = [(-linear + sign * math.sqrt(discriminant)) / (2 * square) for sign in (1, -1)]
            required = min(roots, key=lambda root: abs(root - guess))

        # First order, for the report: a_var = 2 a_osc (1 - R^2 C / L) / share
        first_order = -a_osc / (first[at27] * shares[at27])
        return Taylor(bias, a_osc * 1e6, c_osc * 1e6, shares[at27], losses[at27], first_order * 1e6,
                      required * 1e6, equivalent * 1e6, intrinsic * 1e6, (equivalent - intrinsic) * 1e6)

    def mismatch(self, bias) -> float:
        found = self.taylor(bias)
        return found.equivalent - found.required

    def roots(self, low, high) -> list[float]:
        """Biases within the source's span and [low, high] where the equivalent
        TC meets the requirement, nearest the source bias first."""
        start = max(low, self.source.bias - ROOT_SPAN_V)
        end = min(high, self.source.bias + ROOT_SPAN_V)
        count = int(math.floor((end - start) / ROOT_STEP_V + 1e-9))
        grid = [start + index * ROOT_STEP_V for index in range(count + 1)]
        values = [self.mismatch(bias) for bias in grid]
        found = []
        for (b1, v1), (b2, v2) in zip(zip(grid, values), zip(grid[1:], values[1:])):
            if v1 == 0:
                found.append(b1)
            elif v1 * v2 < 0:
                for _ in range(30):
                    middle = (b1 + b2) / 2
                    value = self.mismatch(middle)
                    if value * v1 > 0:
                        b1, v1 = middle, value
                    else:
                        b2 = middle
                found.append((b1 + b2) / 2)
        return sorted(found, key=lambda bias: (abs(bias - self.source.bias), bias))

# ==============================================================================
# Source file
# ==============================================================================

COLUMNS = ("corner", "vdd_v", "source_v", "temp_c", "f_ghz", "vcm_v", "swing_vpp")


def write_sources(path, command, description, sources) -> None:
    lines = [f"# Generated by '{command}'; do not edit. {description}", ",".join(COLUMNS)]
    for source in sources:
        for temperature in sorted(source.runs):
            f_hz, vcm, swing = source.runs[temperature]
            lines.append(f"{source.corner},{source.vdd:g},{source.bias:.4f},{temperature:g},"
                         f"{f_hz / 1e9:.9f},{vcm:.6f},{swing:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_sources(path) -> list[Source]:
    path = Path(path)
    found = {}
    for line, fields in records(path, COLUMNS, "the Taylor sources"):
        corner = fields[0].strip()
        if not corner:
            raise DayvarError(f"{path}:{line}: the corner is empty")
        vdd, bias, temperature, f_ghz, vcm, swing = (number(value, path, line, name)
                                                     for value, name in zip(fields[1:], COLUMNS[1:]))
        if f_ghz <= 0 or swing <= 0 or vdd <= 0:
            raise DayvarError(f"{path}:{line}: vdd, f_ghz and swing_vpp must be positive")
        key = (corner, bias)
        vdd_seen, runs = found.setdefault(key, (vdd, {}))
        if vdd_seen != vdd:
            raise DayvarError(f"{path}:{line}: a second vdd for {corner} at {bias:g} V")
        if temperature in runs:
            raise DayvarError(f"{path}:{line}: a second run of {corner} at {bias:g} V and {temperature:g} C")
        runs[temperature] = (f_ghz * 1e9, vcm, swing)
    if not found:
        raise DayvarError(f"{path}: no source runs")
    sources = []
    for (corner, bias), (vdd, runs) in found.items():
        missing = [t for t in SLOPE_TEMPS if t not in runs]
        if missing:
            raise DayvarError(f"{path}: {corner} at {bias:g} V has no run at "
                              + ", ".join(f"{t:g} C" for t in missing))
        sources.append(Source(corner, vdd, bias, runs))
    return sources


def nearest(sources, corner, bias) -> Source:
    """The source of a corner whose bias lies nearest; the lower on a tie."""
    mine = [source for source in sources if source.corner == corner]
    if not mine:
        raise DayvarError(f"no Taylor source for {corner}")
    return min(mine, key=lambda source: (abs(source.bias - bias), source.bias))
