# ------------------------------------------------------------------------------
# test_taylor.py : Taylor step on a tank of known parts
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from dayvar import DayvarError
from dayvar.taylor import (Source, Tank, curvature, nearest, quadratic, read_sources,
                           write_sources)
from dayvar.window import linear_slope

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "taylor"

# ==============================================================================
# A tank of known parts
# ==============================================================================
#
# 4 nH and no series R. The rest of the tank is 1000 fF rising 400 ppm/K, so
# with the varactors held at 1000 fF the frequency falls about 100 ppm/K.
# One varactor unit is 100 fF * (1 - 0.2 Vgb - 0.1 Vgb^2) at every temperature, and the
# tank's mean rises 2 mV/K from 1.0 V at 27 C; 20 units give 1000 fF
# differential at Vgb = 0.

INDUCTANCE = 4e-9
FINGERS    = 20
TEMPS      = (-20, 27, 120)


def unit(vgb, amplitude, temperature):
    return 100.0 * (1 - 0.2 * vgb - 0.1 * vgb * vgb)


def level(temperature):
    return 1.0 + 0.002 * (temperature - 27)


def rest(temperature):
    return 1000e-15 * (1 + 400e-6 * (temperature - 27))


def source_at(bias, series=0.0):
    runs = {}
    for temperature in TEMPS:
        c_var = FINGERS * unit(level(temperature) - bias, 0.5, temperature) / 2 * 1e-15
        c_total = rest(temperature) + c_var
        omega = math.sqrt(1 / (INDUCTANCE * c_total) - (series / INDUCTANCE) ** 2)
        runs[temperature] = (omega / (2 * math.pi), level(temperature), 2.0)
    return Source("tt", 3.3, bias, runs)


def tank_at(bias, series=0.0):
    return Tank(source_at(bias, series), unit, FINGERS, INDUCTANCE, lambda temperature: series)

# ==============================================================================
# Fits
# ==============================================================================

def test_parabola_through_three_points():
    points = [(-20, 1.0), (27, 0.0), (120, 4.0)]
    for t, value in points:
        assert quadratic(points, t) == pytest.approx(value)
    # y = 2 + 3 t + 0.5 t^2
    points = [(t, 2 + 3 * t + 0.5 * t * t) for t in (-1.0, 0.0, 2.0)]
    assert curvature(points) == pytest.approx(0.5)
    assert quadratic(points, 1.0) == pytest.approx(5.5)


def test_slope_hand_calculation():
    # -20, 27, 120 C: mean 42.33, 217.67 over 10152.7 is 0.021439 per K
    assert linear_slope(TEMPS, [1.0, 2.0, 4.0]) == pytest.approx(0.021439, rel=1e-4)

# ==============================================================================
# Taylor step
# ==============================================================================

def test_rest_of_tank_is_recovered():
    tank = tank_at(1.0)
    for (temperature, value) in tank.rest:
        assert value == pytest.approx(rest(temperature), rel=1e-9)


def test_required_tc_hand_calculation():
    # Held tank 2000 fF rising 200 ppm/K: a_osc about -100 ppm/K. A share of
    # one half asks 2 * a_osc / share = -400 ppm/K of the varactors. The path
    # gives -0.2 per V * 2 mV/K, plus -0.1 per V2 * (2 mV/K)^2 times the
    # slope of (T - 27)^2 over the three temperatures (52.60 K): -421.04 ppm/K.
    found = tank_at(1.0).taylor(1.0)
    assert found.a_osc == pytest.approx(-100.0, rel=0.01)
    assert found.share == pytest.approx(0.5, rel=1e-9)
    assert found.loss == 0
    assert found.first_order == pytest.approx(2 * found.a_osc / 0.5, rel=1e-9)
    assert found.required == pytest.approx(-400.0, rel=0.03)
    assert found.equivalent == pytest.approx(-421.04, rel=1e-4)
    assert found.intrinsic == pytest.approx(0.0, abs=1e-9)
    assert found.drift == pytest.approx(found.equivalent)


def test_series_resistance_lowers_the_requirement():
    # The R^2 C / L term: a_var = 2 a_osc (1 - x) / share
    found = tank_at(1.0, series=20.0).taylor(1.0)
    assert found.loss == pytest.approx(20.0 ** 2 * 2000e-15 / INDUCTANCE, rel=1e-3)
    assert found.first_order == pytest.approx(2 * found.a_osc * (1 - found.loss) / found.share, rel=1e-9)


def test_root_gives_zero_slope():
    tank = tank_at(1.0)
    roots = tank.roots(0.33, 2.97)
    # -421 ppm/K at 1.0 V; the path flattens above it, to -400 near 1.05 V
    assert roots and 1.0 < roots[0] < 1.1
    assert tank.slope(roots[0]) == pytest.approx(0.0, abs=0.2)
    # Off the root the slope takes the sign of the mismatch, through the share
    for bias in (roots[0] - 0.05, roots[0] + 0.05):
        assert tank.slope(bias) * tank.mismatch(bias) < 0


def test_required_sign_follows_the_rest():
    # A rest of the tank falling in C asks a rising varactor TC
    source = source_at(1.0)
    flipped = {}
    for temperature, (f_hz, vcm, swing) in source.runs.items():
        c_total = 1 / (INDUCTANCE * (2 * math.pi * f_hz) ** 2)
        c_rest = 1000e-15 * (1 - 400e-6 * (temperature - 27))
        c_total += c_rest - rest(temperature)
        flipped[temperature] = (1 / (2 * math.pi * math.sqrt(INDUCTANCE * c_total)), vcm, swing)
    found = Tank(Source("tt", 3.3, 1.0, flipped), unit, FINGERS, INDUCTANCE, lambda t: 0.0).taylor(1.0)
    assert found.a_osc > 0 and found.required > 0


def test_missing_source_temperature_fails():
    source = source_at(1.0)
    runs = {t: value for t, value in source.runs.items() if t != 120}
    with pytest.raises(DayvarError, match="no source run at 120 C"):
        Tank(Source("tt", 3.3, 1.0, runs), unit, FINGERS, INDUCTANCE, lambda t: 0.0)

# ==============================================================================
# Source file
# ==============================================================================

def test_sources_round_trip(tmp_path):
    path = tmp_path / "taylor.csv"
    write_sources(path, "test", "two sources", [source_at(1.0), source_at(1.5)])
    found = read_sources(path)
    assert [source.bias for source in found] == [1.0, 1.5]
    assert found[0].runs[27][0] == pytest.approx(source_at(1.0).runs[27][0], rel=1e-9)


@pytest.mark.parametrize("bias, expected", [(1.125, 1.0), (1.375, 1.5), (1.25, 1.0)])
def test_nearest_source(bias, expected):
    sources = [source_at(1.5), source_at(1.0)]
    assert nearest(sources, "tt", bias).bias == expected
    assert nearest(list(reversed(sources)), "tt", bias).bias == expected


@pytest.mark.parametrize("name, message", [
    ("missing.csv",     "cannot read"),
    ("no_header.csv",   "first line"),
    ("bad_columns.csv", "second line"),
    ("garbled.csv",     "not a number"),
    ("short_row.csv",   "fields, expected"),
    ("no_hot_run.csv",  "no run at 120 C"),
    ("twice.csv",       "a second run"),
    ("no_swing.csv",    "must be positive"),
])
def test_bad_source_files(name, message):
    with pytest.raises(DayvarError, match=message):
        read_sources(CASES / name)
