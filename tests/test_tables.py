# ------------------------------------------------------------------------------
# test_tables.py : characterisation tables, TC fit and C(V) columns
# ------------------------------------------------------------------------------

import math

import pytest

from dayvar import ROOT, DayvarError
from dayvar.characterise import LENGTHS_UM, VGS_STEP_V, load_corners, processes
from dayvar.spec import load_spec
from dayvar.tables import (AMPLITUDES, FINE_POINTS, FINE_STEP_V, GENERATED, SCHEMAS, TEMPERATURES,
                           VARACTOR_GRID, columns, describing_c, fine_voltage, fit_tc, interpolate,
                           read_table, write_table)

CASES  = ROOT / "tests" / "cases" / "varactor"
TABLES = ROOT / "tables"
LIMITS = ROOT / "signoff" / "lcosc.limits.toml"

# ==============================================================================
# TC fit
# ==============================================================================

# C0, first-order TC in ppm/K, second-order TC in ppm/K2
PARABOLAS = [
    (100.0,     1000.0,  2.0),
    (46.7564,   -300.0, -1.5),
    (1.2e-14,   4547.88, 0.7),
    (3.0,       -12.5,   40.0),
]


@pytest.mark.parametrize("c0, first, second", PARABOLAS)
def test_fit_exact_parabola(c0, first, second):
    values = [c0 * (1 + first * 1e-6 * (t - 27) + second * 1e-6 * (t - 27) ** 2) for t in TEMPERATURES]

    tc, curve = fit_tc(TEMPERATURES, values)

    assert tc    == pytest.approx(first,  rel=1e-9)
    assert curve == pytest.approx(second, rel=1e-9)


def test_fit_line_has_no_curvature():
    values = [100.0 * (1 - 300e-6 * (t - 27)) for t in TEMPERATURES]

    tc, curve = fit_tc(TEMPERATURES, values)

    assert tc    == pytest.approx(-300.0, rel=1e-9)
    assert curve == pytest.approx(0.0, abs=1e-9)


def test_fit_three_points():
    # Three points fix the parabola exactly. With x = T - 27:
    #   c1 = (C(37) - C(17)) / 20             = (102 - 99) / 20        = 0.15 /K
    #   c2 = (C(37) - 2 C(27) + C(17)) / 200  = (102 - 200 + 99) / 200 = 0.005 /K2
    #   tc = c1 / C(27) = 1.5e-3 /K  = 1500 ppm/K
    #   b  = c2 / C(27) = 5e-5 /K2   = 50 ppm/K2
    tc, curve = fit_tc([17, 27, 37], [99.0, 100.0, 102.0])

    assert tc    == pytest.approx(1500.0, rel=1e-9)
    assert curve == pytest.approx(50.0,   rel=1e-9)


SHORT = [
    ([27, 60],                 [1.0, 2.0]),
    ([27, 27, 60],             [1.0, 1.0, 2.0]),
    ([27, 27, 27, 60, 60, 60], [1.0, 1.1, 0.9, 2.0, 2.1, 1.9]),
    ([-20, 27, 120],           [1.0, 2.0]),
]


@pytest.mark.parametrize("temperatures, values", SHORT)
def test_fit_needs_three_temperatures(temperatures, values):
    with pytest.raises(DayvarError, match="three or more temperatures"):
        fit_tc(temperatures, values)


def test_fit_refuses_all_zero():
    with pytest.raises(DayvarError, match="zero at 27 C"):
        fit_tc(TEMPERATURES, [0.0] * len(TEMPERATURES))


# Lines through zero at 27 C; the fitted value there is zero
ZERO_LINES = [
    pytest.param(1.0, id="slope_1"),
    pytest.param(0.1, id="slope_0.1"),
]


@pytest.mark.parametrize("slope", ZERO_LINES)
def test_fit_refuses_zero_at_reference(slope):
    with pytest.raises(DayvarError, match="zero at 27 C"):
        fit_tc(TEMPERATURES, [slope * (t - 27) for t in TEMPERATURES])

# ==============================================================================
# First-harmonic capacitance
# ==============================================================================

def curve_of(function):
    return [function(fine_voltage(index)) for index in range(FINE_POINTS)]


SWINGS = [(-3.0, 0.7), (-1.0, 0.3), (-0.6, 0.5), (0.5, 0.7), (1.2, 0.5), (2.0, 0.7)]


def test_fine_grid_holds_the_table():
    assert fine_voltage(0)               == pytest.approx(VARACTOR_GRID[0] - max(AMPLITUDES), abs=1e-9)
    assert fine_voltage(FINE_POINTS - 1) == pytest.approx(VARACTOR_GRID[-1] + max(AMPLITUDES), abs=1e-9)

    offset = round(max(AMPLITUDES) / FINE_STEP_V)
    for index, vgb in enumerate(VARACTOR_GRID):
        assert fine_voltage(offset + 5 * index) == pytest.approx(vgb, abs=1e-9)


@pytest.mark.parametrize("centre, amplitude", SWINGS)
def test_describing_constant(centre, amplitude):
    curve = curve_of(lambda vgb: 46.75)

    assert describing_c(curve, centre, amplitude) == pytest.approx(46.75, rel=1e-12)


@pytest.mark.parametrize("centre, amplitude", SWINGS)
def test_describing_linear(centre, amplitude):
    curve = curve_of(lambda vgb: 40.0 + 5.0 * vgb)

    assert describing_c(curve, centre, amplitude) == pytest.approx(40.0 + 5.0 * centre, rel=1e-9)


@pytest.mark.parametrize("centre, amplitude", SWINGS)
def test_describing_quadratic(centre, amplitude):
    # (2/pi) * integral_0^pi (c + A cos t)^2 sin^2 t dt = c^2 + A^2/4, since the
    # cross term is odd about pi/2 and the mean of cos^2 sin^2 is 1/8 against 1/2
    q = 2.0
    curve = curve_of(lambda vgb: q * vgb ** 2)

    expected = q * (centre ** 2 + amplitude ** 2 / 4)
    assert describing_c(curve, centre, amplitude) == pytest.approx(expected, rel=1e-3)


def test_amplitude_zero_interpolates():
    q = 2.0
    curve = curve_of(lambda vgb: q * vgb ** 2)

    assert describing_c(curve, 0.5, 0) == pytest.approx(q * 0.25, rel=1e-12)
    halfway = describing_c(curve, 0.505, 0)
    assert halfway == pytest.approx((q * 0.5 ** 2 + q * 0.51 ** 2) / 2, rel=1e-9)
    assert halfway == interpolate(curve, 0.505)


def test_every_table_point_fits():
    curve = curve_of(lambda vgb: 40.0 + 5.0 * vgb)

    for vgb in VARACTOR_GRID:
        for amplitude in AMPLITUDES:
            assert math.isfinite(describing_c(curve, vgb, amplitude))


OUTSIDE = [(2.0, 0.71), (-3.0, 0.71), (2.5, 0.3), (2.71, 0), (-3.71, 0)]


@pytest.mark.parametrize("centre, amplitude", OUTSIDE)
def test_describing_outside_range(centre, amplitude):
    curve = curve_of(lambda vgb: 46.75)

    with pytest.raises(DayvarError, match="outside the simulated range"):
        describing_c(curve, centre, amplitude)

# ==============================================================================
# Reader refusals
# ==============================================================================

# file, text in the message
REFUSED = [
    ("absent.csv",           "table not found"),
    ("table_not_utf8.csv",   "not UTF-8 text"),
    ("table_first_line.csv", "the first line does not name 'dayvar characterise'"),
    ("table_columns.csv",    "the column line is not process,temp_c,vgb_v,c_ff,"),
    ("table_not_number.csv", ":4: c_ff = '46.7x89' is not a finite number"),
    ("table_nan.csv",        ":4: c_a500_ff = 'nan' is not a finite number"),
    ("table_inf.csv",        ":4: c_a700_ff = 'inf' is not a finite number"),
    ("table_short_row.csv",  ":4: 6 fields, expected 7"),
    ("table_long_row.csv",   ":4: 8 fields, expected 7"),
    ("table_empty_key.csv",  ":4: process is empty"),
    ("table_no_rows.csv",    "the table has no rows"),
]


def test_good_case_reads():
    rows = read_table(CASES / "table_good.csv", "varactor_cv")

    assert len(rows) == 2
    assert rows[1] == {"process": "tt", "temp_c": "-20", "vgb_v": "-2.95", "c_ff": 46.7489,
                       "c_a300_ff": 46.7457, "c_a500_ff": 46.7401, "c_a700_ff": 46.7314}


@pytest.mark.parametrize("name, reason", REFUSED)
def test_read_refused(name, reason):
    path = CASES / name
    assert path.is_file() == (name != "absent.csv")

    with pytest.raises(DayvarError) as caught:
        read_table(path, "varactor_cv")

    message = str(caught.value)
    assert str(path) in message
    assert reason in message


def test_read_directory_refused():
    with pytest.raises(DayvarError, match="cannot be read"):
        read_table(CASES, "varactor_cv")

# ==============================================================================
# Writer
# ==============================================================================

def test_round_trip(tmp_path):
    path = tmp_path / "varactor_cv.csv"
    rows = [
        ["tt", 27,  -3.0, 46.7564, 46.7532, 46.7476, 46.7389],
        ["ss", -20, 2.0,  1e-3,    12345.6, 0.5,     7],
    ]

    write_table(path, "varactor_cv", "two rows", rows)

    assert path.read_text().splitlines()[:2] == [f"{GENERATED} two rows", ",".join(columns("varactor_cv"))]
    assert read_table(path, "varactor_cv") == [
        {"process": "tt", "temp_c": "27", "vgb_v": "-3", "c_ff": 46.7564,
         "c_a300_ff": 46.7532, "c_a500_ff": 46.7476, "c_a700_ff": 46.7389},
        {"process": "ss", "temp_c": "-20", "vgb_v": "2", "c_ff": 1e-3,
         "c_a300_ff": 12345.6, "c_a500_ff": 0.5, "c_a700_ff": 7.0},
    ]


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_write_refuses_non_finite(tmp_path, value):
    path = tmp_path / "varactor_cv.csv"

    with pytest.raises(DayvarError, match="a table value is"):
        write_table(path, "varactor_cv", "bad", [["tt", 27, -3.0, 46.7564, value, 46.7476, 46.7389]])

    assert not path.exists()


def test_write_refuses_short_row(tmp_path):
    path = tmp_path / "varactor_cv.csv"

    with pytest.raises(DayvarError, match="a row has 6 values for 7 columns"):
        write_table(path, "varactor_cv", "short", [["tt", 27, -3.0, 46.7564, 46.7532, 46.7476]])

    assert not path.exists()

# ==============================================================================
# Committed tables
# ==============================================================================

def test_committed_table_names():
    assert sorted(path.stem for path in TABLES.glob("*.csv")) == sorted(SCHEMAS)


@pytest.mark.parametrize("name", sorted(SCHEMAS))
def test_committed_table_reads(name):
    rows = read_table(TABLES / f"{name}.csv", name)

    assert rows


def test_committed_varactor():
    rows = read_table(TABLES / "varactor_cv.csv", "varactor_cv")
    used = processes(load_corners(LIMITS))

    assert len(used) == 5
    assert len(rows) == 5 * 6 * 101
    assert {row["process"] for row in rows} == set(used)
    for process in used:
        for temperature in TEMPERATURES:
            biases = [float(row["vgb_v"]) for row in rows
                      if row["process"] == process and int(row["temp_c"]) == temperature]
            assert biases == pytest.approx(list(VARACTOR_GRID), abs=1e-9), (process, temperature)
    assert VARACTOR_GRID[0] == -3.0
    assert VARACTOR_GRID[-1] == 2.0

    for row in rows:
        for column in SCHEMAS["varactor_cv"]["numbers"]:
            assert row[column] > 0, (row["process"], row["temp_c"], row["vgb_v"], column)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_committed_gmid_count(device):
    rows = read_table(TABLES / f"gmid_{device}.csv", f"gmid_{device}")
    points = int(round(load_spec(ROOT / "specs" / "lcosc.toml").vdd_nom_v / VGS_STEP_V)) + 1

    assert len(rows) == 5 * 6 * len(LENGTHS_UM[device]) * points


def test_committed_window():
    rows = read_table(TABLES / "window.csv", "window")
    corners = load_corners(LIMITS)

    assert len(rows) == 20
    assert sorted((row["corner"], float(row["amplitude_v"])) for row in rows) == sorted(
        (corner.name, amplitude) for corner in corners for amplitude in AMPLITUDES)

    by_name = {corner.name: corner for corner in corners}
    for row in rows:
        corner = by_name[row["corner"]]
        assert row["process"] == corner.process
        assert row["vdd_v"] == corner.vdd
        assert row["vgb_low_v"] < row["vgb_high_v"]
        assert row["vgb_high_v"] - row["vgb_low_v"] == pytest.approx(row["vdd_v"], abs=1e-5)

# ==============================================================================
# Signoff corners
# ==============================================================================

def test_committed_corners():
    corners = load_corners(LIMITS)

    assert [corner.name for corner in corners] == ["tt", "slow_hot", "fast_cold", "sf_low", "fs_high"]
    slow_hot = corners[1]
    assert (slow_hot.process, slow_hot.vdd, slow_hot.res, slow_hot.cap) == ("ss", 3.0, "wcs", "wcs")
    assert (corners[0].res, corners[0].cap) == ("typ", "typ")


CORNERS_REFUSED = [
    pytest.param("absent.toml",          "cannot read the corners", id="absent"),
    pytest.param("corners_garbled.toml", "cannot read the corners", id="garbled"),
    pytest.param("corners_none.toml",    "no [[corner]] entries",   id="none"),
    pytest.param("corners_no_vdd.toml",  "needs vdd as a number", id="no_vdd"),
    pytest.param("corners_bool_vdd.toml", "needs vdd as a number", id="bool_vdd"),
]


@pytest.mark.parametrize("name, reason", CORNERS_REFUSED)
def test_corners_refused(name, reason):
    path = CASES / name

    with pytest.raises(DayvarError) as caught:
        load_corners(path)

    assert str(path) in str(caught.value)
    assert reason in str(caught.value)
