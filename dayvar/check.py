# ------------------------------------------------------------------------------
# check.py : wrong-region test of the divider against the tables
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from dayvar import DayvarError, spiral
from dayvar.authority import REACH
from dayvar.characterise import load_corners
from dayvar.design import load_sizes, spiral_geometry
from dayvar.regions import classify
from dayvar.tables import AMPLITUDES, Varactor, read_table
from dayvar.taps import picked, read_taps
from dayvar.taylor import Tank, nearest, read_sources

RULE5_MARGIN = 0.3         # required TC kept this far inside the window's end
RATIO_TOLERANCE = 1e-4     # taps.csv against sizes.toml, which keeps six digits


class WrongRegion(DayvarError):
    """A picked bias whose varactor TC has the wrong sign or lies outside the table."""


@dataclass(frozen=True)
class Window:
    corner:    str
    amplitude: float
    low:       float        # most negative equivalent TC the divider reaches, ppm/K
    high:      float        # most positive

    def holds(self, tc) -> bool:
        return self.low <= tc <= self.high

    def margin(self, tc) -> float:
        """Share of the end on the requirement's side that is left over."""
        end = self.low if tc < 0 else self.high
        return 1 - tc / end if end else 0.0


def window(rows, corner, amplitude) -> Window:
    """The reachable equivalent TC of tables/window.csv at a corner, linear
    between its amplitude columns and held beyond the last."""
    mine = sorted(((float(row["amplitude_v"]), row) for row in rows if row["corner"] == corner),
                  key=lambda pair: pair[0])
    if [value for value, _ in mine] != list(AMPLITUDES):
        raise DayvarError(f"window table: {corner} does not have the amplitudes "
                          f"{', '.join(f'{a:g}' for a in AMPLITUDES)}")
    if amplitude >= mine[-1][0]:
        low, high = mine[-1][1]["eq_tc_min_ppm_k"], mine[-1][1]["eq_tc_max_ppm_k"]
        return Window(corner, amplitude, low, high)
    upper = next(index for index, (value, _) in enumerate(mine) if value > amplitude)
    (a1, r1), (a2, r2) = mine[upper - 1], mine[upper]
    share = (amplitude - a1) / (a2 - a1)
    values = [r1[key] * (1 - share) + r2[key] * share for key in ("eq_tc_min_ppm_k", "eq_tc_max_ppm_k")]
    return Window(corner, amplitude, *values)


def region_test(corner, code, ratio, vdd, found, reach=REACH, span=None) -> None:
    """Refuses a tap outside the reach, or whose equivalent TC lies in a
    region of another sign than the requirement, or outside the window."""
    bias = ratio * vdd
    if not reach[0] <= ratio <= reach[1]:
        raise WrongRegion(f"{corner}: tap {code} puts vbias at {bias:.3f} V ({ratio:.4f} of vdd), outside the "
                          f"divider's reach of {reach[0]:g} to {reach[1]:g} of vdd; the tank needs a "
                          f"{classify(found.required)} equivalent varactor TC ({found.required:+.0f} ppm/K)")
    region, needed = classify(found.equivalent), classify(found.required)
    if region != needed:
        raise WrongRegion(f"{corner}: tap {code} puts vbias at {bias:.3f} V ({ratio:.4f} of vdd) in the {region} "
                          f"TC region of the varactors ({found.equivalent:+.0f} ppm/K); the tank needs a {needed} "
                          f"equivalent varactor TC ({found.required:+.0f} ppm/K)")
    if span is not None and not span.holds(found.equivalent):
        raise WrongRegion(f"{corner}: tap {code} at vbias {bias:.3f} V gives an equivalent varactor TC of "
                          f"{found.equivalent:+.0f} ppm/K, outside the {span.low:+.0f} to {span.high:+.0f} ppm/K "
                          f"that tables/window.csv reaches at {span.amplitude:.3f} V amplitude")


def check_design(sizes_path, tables, limits, f_hz) -> list[dict]:
    """Every corner's picked tap against the Taylor requirement and the window;
    then taps.csv against the divider of sizes.toml."""
    sizes_path = Path(sizes_path)
    sizes = load_sizes(sizes_path)
    if "divider" not in sizes:
        raise DayvarError(f"{sizes_path}: no [divider] section, so no tap to check")
    divider = sizes["divider"]
    folder = sizes_path.parent
    corners = load_corners(limits)
    names = [corner.name for corner in corners]
    rows = read_taps(folder / "taps.csv", names)
    sources = read_sources(folder / "taylor.csv")
    tables = Path(tables)
    varactor_rows = read_table(tables / "varactor_cv.csv", "varactor_cv")
    window_rows = read_table(tables / "window.csv", "window")
    geometry = spiral_geometry(sizes)
    inductance = spiral.inductance_wheeler(geometry)

    results = []
    for corner in corners:
        row = picked(rows, corner.name)
        ratio = divider[f"tap{row.code}"]
        bias = ratio * corner.vdd
        source = nearest(sources, corner.name, bias)
        tank = Tank(source, Varactor(varactor_rows, corner.process).capacitance, sizes["varactor"]["fingers"],
                    inductance, lambda temperature: spiral.resistance(geometry, f_hz, temperature))
        found = tank.taylor(bias)
        span = window(window_rows, corner.name, tank.path(bias, 27)[1])
        region_test(corner.name, row.code, ratio, corner.vdd, found, span=span)
        results.append({"corner": corner.name, "code": row.code, "ratio": ratio, "bias": bias, "taylor": found,
                        "window": span, "margin": span.margin(found.required)})

    # The tap table must describe the divider that is built
    for row in rows:
        ratio = divider[f"tap{row.code}"]
        if abs(row.ratio - ratio) > RATIO_TOLERANCE:
            raise DayvarError(f"{folder / 'taps.csv'}: tap {row.code} is {row.ratio:.4f} of vdd, but "
                              f"{sizes_path} builds {ratio:.6g}")
    typical = next(corner.name for corner in corners if corner.process == "tt")
    if divider["default"] != picked(rows, typical).code:
        raise DayvarError(f"{sizes_path}: the default tap is {divider['default']}, but {typical} picks "
                          f"{picked(rows, typical).code} in taps.csv")
    return results
