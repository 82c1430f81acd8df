# ------------------------------------------------------------------------------
# test_regions.py : varactor TC regions and bias window helpers
# ------------------------------------------------------------------------------

import pytest

from dayvar import ROOT, DayvarError
from dayvar.regions import FLAT_PPM_K, Point, classify, label_points, spans
from dayvar.tables import TEMPERATURES, read_table
from dayvar.window import extremes, linear_slope

CASES = ROOT / "tests" / "cases" / "varactor"

# ==============================================================================
# Labels
# ==============================================================================

LABELLED = [
    (FLAT_PPM_K + 0.01,  "positive"),
    (FLAT_PPM_K,         "flat"),
    (0.0,                "flat"),
    (-FLAT_PPM_K,        "flat"),
    (-FLAT_PPM_K - 0.01, "negative"),
    (4547.88,            "positive"),
    (-111.085,           "negative"),
]


@pytest.mark.parametrize("tc, label", LABELLED)
def test_classify(tc, label):
    assert classify(tc) == label

# ==============================================================================
# Spans of points
# ==============================================================================

def points_of(tcs, step=0.1):
    return [Point(round(index * step, 6), tc, 0.0, classify(tc)) for index, tc in enumerate(tcs)]


# TCs of one run, label, extreme TC, its place in the run
RUNS = [
    ([800.0, 500.0],        "positive",  800.0, 0),
    ([500.0, 800.0],        "positive",  800.0, 1),
    ([-300.0, -100.0],      "negative", -300.0, 0),
    ([-100.0, -300.0],      "negative", -300.0, 1),
    ([3.0, -12.0, 15.0],    "flat",        3.0, 0),
    ([-15.0, 12.0, 4.0],    "flat",        4.0, 2),
    ([-4.0, 12.0, -15.0],   "flat",       -4.0, 0),
    ([15.0, -12.0, -3.0],   "flat",       -3.0, 2),
]


@pytest.mark.parametrize("tcs, label, tc, place", RUNS)
def test_span_extreme(tcs, label, tc, place):
    points = points_of(tcs)

    found = spans(points)

    assert len(found) == 1
    span = found[0]
    assert span.label == label
    assert (span.vgb_low, span.vgb_high) == (points[0].vgb, points[-1].vgb)
    assert (span.extreme_tc, span.extreme_vgb) == (tc, points[place].vgb)


def test_spans_merge_runs():
    points = points_of([-50.0, -60.0, 5.0, 30.0, 40.0, 25.0, -10.0])

    found = spans(points)

    assert [span.label for span in found] == ["negative", "flat", "positive", "flat"]
    assert [(span.vgb_low, span.vgb_high) for span in found] == [(0.0, 0.1), (0.2, 0.2), (0.3, 0.5), (0.6, 0.6)]
    assert [span.extreme_tc for span in found] == [-60.0, 5.0, 40.0, -10.0]


def test_spans_of_nothing():
    assert spans([]) == []

# ==============================================================================
# Varactor table
# ==============================================================================

# TC of the c_ff column of spans.csv by Vgb, in ppm/K
SMALL_SIGNAL = {
    -1.0: -300.0, -0.9: -100.0,
    -0.8: -15.0,  -0.7: 12.0,   -0.6: 4.0,
    -0.5: 500.0,  -0.4: 800.0,
    -0.3: -50.0,  -0.2: -200.0,
    -0.1: 3.0,     0.0: -12.0,   0.1: 15.0,
     0.2: 900.0,   0.3: 400.0,
}


@pytest.fixture(scope="module")
def rows():
    return read_table(CASES / "spans.csv", "varactor_cv")


def test_label_points(rows):
    points = label_points(rows, "tt", 0.0)

    assert [point.vgb for point in points] == pytest.approx(list(SMALL_SIGNAL), abs=1e-9)
    for point, tc in zip(points, SMALL_SIGNAL.values()):
        assert point.tc == pytest.approx(tc, abs=1e-6)
        assert point.curve == pytest.approx(0.0, abs=1e-6)
        assert point.label == classify(tc)
    assert [point.label for point in points] == (
        ["negative"] * 2 + ["flat"] * 3 + ["positive"] * 2 + ["negative"] * 2 + ["flat"] * 3 + ["positive"] * 2)


def test_table_spans(rows):
    found = spans(label_points(rows, "tt", 0.0))

    expected = [
        ("negative", -1.0, -0.9, -300.0, -1.0),
        ("flat",     -0.8, -0.6,    4.0, -0.6),
        ("positive", -0.5, -0.4,  800.0, -0.4),
        ("negative", -0.3, -0.2, -200.0, -0.2),
        ("flat",     -0.1,  0.1,    3.0, -0.1),
        ("positive",  0.2,  0.3,  900.0,  0.2),
    ]
    assert len(found) == len(expected)
    for span, (label, low, high, tc, vgb) in zip(found, expected):
        assert span.label == label
        assert (span.vgb_low, span.vgb_high, span.extreme_vgb) == pytest.approx((low, high, vgb), abs=1e-9)
        assert span.extreme_tc == pytest.approx(tc, abs=1e-6)


def test_amplitude_picks_its_column(rows):
    # c_a500_ff has a TC of 100 + 10 i ppm/K at the i-th Vgb
    found = spans(label_points(rows, "tt", 0.5))

    assert len(found) == 1
    assert found[0].label == "positive"
    assert (found[0].vgb_low, found[0].vgb_high) == pytest.approx((-1.0, 0.3), abs=1e-9)
    assert found[0].extreme_tc == pytest.approx(230.0, abs=1e-6)
    assert found[0].extreme_vgb == pytest.approx(0.3, abs=1e-9)

    assert {point.label for point in label_points(rows, "tt", 0.3)} == {"flat"}
    assert {point.label for point in label_points(rows, "tt", 0.7)} == {"negative"}


def test_table_lacks_temperature():
    rows = read_table(CASES / "missing_temperature.csv", "varactor_cv")

    with pytest.raises(DayvarError, match="tt, -0.5 V lacks 60 C"):
        label_points(rows, "tt", 0.0)


def test_table_duplicate_row():
    rows = read_table(CASES / "duplicate_row.csv", "varactor_cv")

    with pytest.raises(DayvarError, match="tt, 90 C, -1 V appears twice"):
        label_points(rows, "tt", 0.0)


def test_table_unknown_process(rows):
    with pytest.raises(DayvarError, match="no rows for process ff"):
        label_points(rows, "ff", 0.0)


@pytest.mark.parametrize("amplitude", [0.4, 0.1, 1.0])
def test_amplitude_without_column(rows, amplitude):
    with pytest.raises(DayvarError, match=f"no column for an amplitude of {amplitude:g} V"):
        label_points(rows, "tt", amplitude)

# ==============================================================================
# Window helpers
# ==============================================================================

# (value, place) pairs; least and greatest pair
EXTREMES = [
    ([(1.0, "a"), (2.0, "b"), (3.0, "c")],     (1.0, "a"),  (3.0, "c")),
    ([(3.0, "c"), (2.0, "b"), (1.0, "a")],     (1.0, "a"),  (3.0, "c")),
    ([(5.0, -1.0), (-2.0, 0.5), (9.0, 1.2)],   (-2.0, 0.5), (9.0, 1.2)),
    ([(9.0, 1.2), (-2.0, 0.5), (5.0, -1.0)],   (-2.0, 0.5), (9.0, 1.2)),
    ([(-7.5, 0.0)],                            (-7.5, 0.0), (-7.5, 0.0)),
]


@pytest.mark.parametrize("pairs, least, greatest", EXTREMES)
def test_extremes(pairs, least, greatest):
    assert extremes(pairs) == (least, greatest)


def test_extremes_of_nothing():
    with pytest.raises(DayvarError, match="holds no table point"):
        extremes([])


def test_linear_slope():
    values = [0.928719 + 0.384664e-3 * (temperature - 27) for temperature in TEMPERATURES]

    assert linear_slope(TEMPERATURES, values) == pytest.approx(0.384664e-3, rel=1e-9)
    assert linear_slope([0.0, 1.0, 2.0], [5.0, 3.0, 1.0]) == pytest.approx(-2.0, rel=1e-12)
