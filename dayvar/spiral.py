# ------------------------------------------------------------------------------
# spiral.py : lumped model of the kit's inductor2 spiral
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from dayvar import DayvarError

# ==============================================================================
# Process and closed-form constants
# ==============================================================================

# TopMetal2, SG13G2 process specification sections 2.13 and 2.16
SHEET_OHM    = 0.011
THICKNESS_UM = 3.0
TCR_PER_K    = 3800e-6
ROOM_C       = 27.0

# oxide stack from the substrate up to TopMetal2, section 2.16
STACK_NM = {
    "TSTI":    400, "TILD0":   640, "TMET1":   420,
    "TILD1":   540, "TILD2":   540, "TILD3":   540, "TILD4":  540,
    "TMET2":   490, "TMET3":   490, "TMET4":   490, "TMET5":  490,
    "TILDTM1": 850, "TTM1":   2000, "TILTM2": 2800,
}
HEIGHT_UM  = sum(STACK_NM.values()) / 1000
EPSILON_OX = 3.9
EPSILON_0  = 8.8541878128e-12
MU_0       = 1.25663706212e-6

# octagon, Mohan et al. 1999
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55
SHEET_C1   = 1.07
SHEET_C2   = 2.29
SHEET_C3   = 0.0
SHEET_C4   = 0.19

# perimeter of a regular octagon over its flat-to-flat width
OCTAGON_PERIMETER = 8 * math.tan(math.pi / 8)

# PCell minima of inductor2 (SG13_dev)
W_MIN_UM    = 2.0
S_MIN_UM    = 2.1
D_MIN_UM    = 15.48
TURNS_MIN   = 1

# model range; the model is not used beyond it
OUTER_MAX_UM = 500.0
TURNS_MAX    = 10

# fill block round the spiral, the plan's figure and not a kit rule
FILL_BLOCK_UM = 30.0

# R(T) fit points of the model's resistor
FIT_TEMPERATURES_C = (-20.0, 27.0, 120.0)

# ==============================================================================
# Geometry
# ==============================================================================

# The kit's GridFix floors to the technology grid of 0.005 um, while the PCell
# hands inductor_minD a grid of 0.01 um that only its one-turn term uses.
FIX_STEPS = 200
FIX_GUARD = 0.001
MIN_D_GRID_UM = 0.01


def grid_fix(value: float) -> float:
    return math.floor(value * FIX_STEPS + FIX_GUARD) / FIX_STEPS


def inductor_min_d(w: float, s: float, nr: int) -> float:
    """Smallest inner diameter the PCell draws, in um (the kit's inductor_minD)."""
    root2 = math.sqrt(2)
    if nr == 1:
        return grid_fix((s + w + w) * (1 + root2) / 2 + MIN_D_GRID_UM * 2) * 2
    if nr == 2:
        return grid_fix((grid_fix(w / root2 + s / 2) + grid_fix(s * 0.4143) + 0.02 + w)
                        * 2 * (1 + root2) + 0.01)
    return grid_fix(((grid_fix(w / root2 + s / 2) + grid_fix(s * 0.4143)) * 2 + 2 * s + 4 * w)
                    * (1 + root2))


@dataclass(frozen=True)
class Geometry:
    w:  float
    s:  float
    d:  float
    nr: int

    def validate(self) -> None:
        for name in ("w", "s", "d", "nr"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DayvarError(f"spiral {name}: must be a number, found {value!r}")
            try:
                finite = math.isfinite(value)
            except OverflowError:
                finite = False
            if not finite:
                raise DayvarError(f"spiral {name}: must be finite, found {value}")

        if self.nr != int(self.nr) or not TURNS_MIN <= self.nr <= TURNS_MAX:
            raise DayvarError(f"spiral nr: must be a whole number of turns from {TURNS_MIN} "
                              f"to {TURNS_MAX}, found {self.nr}")
        if self.w < W_MIN_UM:
            raise DayvarError(f"spiral w: {self.w} um is below the PCell minimum of {W_MIN_UM} um")
        if self.s < S_MIN_UM:
            raise DayvarError(f"spiral s: {self.s} um is below the PCell minimum of {S_MIN_UM} um")

        least = max(D_MIN_UM, inductor_min_d(self.w, self.s, int(self.nr)))
        if self.d < least:
            raise DayvarError(f"spiral d: {self.d} um is below the PCell minimum of {least:g} um "
                              f"for w {self.w} um, s {self.s} um, nr {int(self.nr)}")

        outer = outer_diameter(self)
        if outer > OUTER_MAX_UM:
            raise DayvarError(f"spiral w, s, d: outer diameter {outer:.2f} um exceeds the model's "
                              f"range of {OUTER_MAX_UM:g} um")


def outer_diameter(geometry: Geometry) -> float:
    """Flat-to-flat outer diameter in um."""
    g = geometry
    return g.d + 2 * g.nr * g.w + 2 * (g.nr - 1) * g.s


def length_um(geometry: Geometry) -> float:
    """Centre-line length of the turns; the PCell's feed leads belong to the top cell's feed lines."""
    g = geometry
    return OCTAGON_PERIMETER * (g.nr * (g.d + g.w) + g.nr * (g.nr - 1) * (g.w + g.s))


def area_um2(geometry: Geometry) -> float:
    """Footprint: the octagon's bounding square plus the fill block on each side."""
    geometry.validate()
    return (outer_diameter(geometry) + 2 * FILL_BLOCK_UM) ** 2

# ==============================================================================
# Inductance
# ==============================================================================

def _diameters_m(geometry: Geometry) -> tuple[float, float]:
    outer = outer_diameter(geometry)
    average = (outer + geometry.d) / 2 * 1e-6
    fill = (outer - geometry.d) / (outer + geometry.d)
    return average, fill


def inductance_wheeler(geometry: Geometry) -> float:
    """Differential L between the two ends in henry, modified Wheeler."""
    geometry.validate()
    average, fill = _diameters_m(geometry)
    return WHEELER_K1 * MU_0 * geometry.nr ** 2 * average / (1 + WHEELER_K2 * fill)


def inductance_current_sheet(geometry: Geometry) -> float:
    """Differential L between the two ends in henry, current-sheet expression."""
    geometry.validate()
    average, fill = _diameters_m(geometry)
    return (MU_0 * geometry.nr ** 2 * average * SHEET_C1 / 2
            * (math.log(SHEET_C2 / fill) + SHEET_C3 * fill + SHEET_C4 * fill ** 2))

# ==============================================================================
# Series resistance and oxide capacitance
# ==============================================================================

def _number(name: str, value, positive: bool = False) -> float:
    try:
        finite = not isinstance(value, bool) and math.isfinite(value)
    except (TypeError, OverflowError):
        finite = False
    if not finite:
        raise DayvarError(f"spiral {name}: must be a finite number, found {value!r}")
    if positive and not value > 0:
        raise DayvarError(f"spiral {name}: must be above 0, found {value}")
    return float(value)


def resistivity(temperature_c: float) -> float:
    """TopMetal2 resistivity in ohm m."""
    temperature_c = _number("temperature", temperature_c)
    value = SHEET_OHM * THICKNESS_UM * 1e-6 * (1 + TCR_PER_K * (temperature_c - ROOM_C))
    if not value > 0:
        raise DayvarError(f"spiral temperature: {temperature_c} C is below the linear TCR's range")
    return value


def effective_sheet(frequency_hz: float, temperature_c: float) -> float:
    """Sheet resistance in ohm with the one-sided skin factor of Yue and Wong."""
    frequency_hz = _number("frequency", frequency_hz, positive=True)
    rho = resistivity(temperature_c)
    thickness = THICKNESS_UM * 1e-6
    depth = math.sqrt(rho / (math.pi * frequency_hz * MU_0))
    return rho / (depth * (1 - math.exp(-thickness / depth)))


def resistance(geometry: Geometry, frequency_hz: float, temperature_c: float) -> float:
    geometry.validate()
    return effective_sheet(frequency_hz, temperature_c) * length_um(geometry) / geometry.w


def resistance_dc(geometry: Geometry, temperature_c: float) -> float:
    geometry.validate()
    sheet = resistivity(temperature_c) / (THICKNESS_UM * 1e-6)
    return sheet * length_um(geometry) / geometry.w


def resistance_coefficients(geometry: Geometry, frequency_hz: float) -> tuple[float, float, float]:
    """R at 27 C, tc1 and tc2 of a resistor that meets R(f, T) at the fit temperatures."""
    cold, room, hot = (resistance(geometry, frequency_hz, temperature)
                       for temperature in FIT_TEMPERATURES_C)
    below = FIT_TEMPERATURES_C[0] - ROOM_C
    above = FIT_TEMPERATURES_C[2] - ROOM_C
    slope_cold = (cold / room - 1) / below
    slope_hot = (hot / room - 1) / above
    tc2 = (slope_cold - slope_hot) / (below - above)
    tc1 = slope_cold - tc2 * below
    return room, tc1, tc2


def area_capacitance() -> float:
    """TopMetal2 to substrate, F/m2."""
    return EPSILON_OX * EPSILON_0 / (HEIGHT_UM * 1e-6)


def oxide_capacitance(geometry: Geometry) -> float:
    """Metal area over the substrate in farad; the fringe is left out, as in the plan."""
    geometry.validate()
    return area_capacitance() * length_um(geometry) * geometry.w * 1e-12


def quality(geometry: Geometry, frequency_hz: float, temperature_c: float) -> float:
    return (2 * math.pi * frequency_hz * inductance_wheeler(geometry)
            / resistance(geometry, frequency_hz, temperature_c))

# ==============================================================================
# Geometry search
# ==============================================================================

SEARCH_WIDTHS_UM = tuple(float(width) for width in range(4, 31))
SEARCH_SPACES_UM = (2.1, 3.0)
SEARCH_D_STEP_UM = 5.0


def pick_best(candidates) -> Geometry:
    """Highest Q; equal Q goes to the smaller area, then to the first given."""
    best = None
    for geometry, q, area in candidates:
        if best is None or q > best[1] or (q == best[1] and area < best[2]):
            best = (geometry, q, area)
    if best is None:
        raise DayvarError("spiral search: no candidate to pick from")
    return best[0]


def best_geometry(frequency_hz, temperature_c, od_max_um, l_min, l_max, turns=(3, 4, 5)) -> Geometry:
    frequency_hz = _number("frequency", frequency_hz, positive=True)
    temperature_c = _number("temperature", temperature_c)
    od_max_um = _number("od_max_um", od_max_um, positive=True)
    l_min = _number("l_min", l_min, positive=True)
    l_max = _number("l_max", l_max, positive=True)
    if l_min > l_max:
        raise DayvarError(f"spiral search: l_min {l_min:g} H is above l_max {l_max:g} H")
    turns = tuple(turns)
    if not turns:
        raise DayvarError("spiral search: no turn count given")
    for count in turns:
        if isinstance(count, bool) or not isinstance(count, int) or not TURNS_MIN <= count <= TURNS_MAX:
            raise DayvarError(f"spiral search: turn count {count!r} is not a whole number "
                              f"from {TURNS_MIN} to {TURNS_MAX}")

    # R is sheet times squares, so one skin factor serves every geometry
    sheet = effective_sheet(frequency_hz, temperature_c)
    omega = 2 * math.pi * frequency_hz
    top = min(od_max_um, OUTER_MAX_UM)

    candidates = []
    for count in turns:
        for width in SEARCH_WIDTHS_UM:
            for space in SEARCH_SPACES_UM:
                start = max(D_MIN_UM, inductor_min_d(width, space, count))
                step = 0
                while True:
                    geometry = Geometry(width, space, round(start + step * SEARCH_D_STEP_UM, 3), count)
                    step += 1
                    if outer_diameter(geometry) > top:
                        break
                    inductance = inductance_wheeler(geometry)
                    if not l_min <= inductance <= l_max:
                        continue
                    q = omega * inductance / (sheet * length_um(geometry) / width)
                    candidates.append((geometry, q, area_um2(geometry)))

    if not candidates:
        counts = ", ".join(str(count) for count in turns)
        raise DayvarError(f"spiral search: no spiral of {counts} turns within {od_max_um:g} um outer "
                          f"diameter has L from {l_min * 1e9:g} to {l_max * 1e9:g} nH")
    return pick_best(candidates)

# ==============================================================================
# SPICE model
# ==============================================================================

def render_model(f_hz) -> str:
    f_hz = _number("frequency", f_hz, positive=True)
    header = "Generated by 'dayvar netlist'; do not edit."
    # Imported here: klayout's own Python, which reads the sizes, has no Jinja2
    from dayvar.netlist import render

    return render(
        "inductor2.spice.j2", header,
        freq          = f"{f_hz:.10g}",
        mu0           = f"{MU_0:.12g}",
        k1            = f"{WHEELER_K1:g}",
        k2            = f"{WHEELER_K2:g}",
        perimeter     = f"{OCTAGON_PERIMETER:.15g}",
        sheet         = f"{SHEET_OHM:g}",
        thickness     = f"{THICKNESS_UM:g}u",
        tcr           = f"{TCR_PER_K:g}",
        room          = f"{ROOM_C:g}",
        cold          = f"{FIT_TEMPERATURES_C[0]:g}",
        hot           = f"{FIT_TEMPERATURES_C[2]:g}",
        area_cap      = f"{area_capacitance():.10g}",
    )
