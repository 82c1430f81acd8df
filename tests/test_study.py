# ------------------------------------------------------------------------------
# test_study.py : fits and records of the TC study
# ------------------------------------------------------------------------------

import pytest

from dayvar import DayvarError
from dayvar.authority import box_ppm
from dayvar.characterise import SignoffCorner
from dayvar.frequency import Measurement
from dayvar.study import (corner_curve, corner_summary, next_to, run_rows,
                          slope_ppm, slopes, trise_text, zero_crossing)

TEMPERATURES = [-20, 27, 120]


def measurement(frequency):
    return Measurement(frequency, (frequency, frequency), 2.6, 0.7, 2.0, 1.7)


def sloped(slope, temperatures=TEMPERATURES):
    """Runs of f = 2 GHz (1 + slope (T - 27)), slope in ppm/K."""
    return {t: measurement(2e9 * (1 + slope * 1e-6 * (t - 27))) for t in temperatures}

# ==============================================================================
# Fits
# ==============================================================================

def test_slope_of_a_line():
    # f = 2 GHz (1 + 50e-6 (T - 27)) has a slope of exactly 50 ppm/K
    frequencies = [2e9 * (1 + 50e-6 * (t - 27)) for t in TEMPERATURES]
    assert slope_ppm(TEMPERATURES, frequencies) == pytest.approx(50.0)


def test_slope_sign():
    frequencies = [2e9 * (1 - 80e-6 * (t - 27)) for t in TEMPERATURES]
    assert slope_ppm(TEMPERATURES, frequencies) == pytest.approx(-80.0)


def test_slope_needs_27():
    with pytest.raises(DayvarError, match="needs 27 C"):
        slope_ppm([-20, 120], [2e9, 2.1e9])


def test_box_hand_calculation():
    # (2.0014 - 2.0000) GHz / (2.0007 GHz x 140 C) = 4.998 ppm/K
    assert box_ppm(TEMPERATURES, [2.0e9, 2.0007e9, 2.0014e9]) == pytest.approx(4.998, rel=1e-3)
    assert box_ppm(TEMPERATURES, [2.0014e9, 2.0007e9, 2.0e9]) == pytest.approx(4.998, rel=1e-3)


def test_zero_crossing_interpolated():
    # -30 at 1.5 V and +10 at 2.0 V cross at 1.875 V
    assert zero_crossing([1.0, 1.5, 2.0], [-60.0, -30.0, 10.0]) == [pytest.approx(1.875)]


def test_zero_crossing_both_ways():
    found = zero_crossing([1.5, 2.0, 2.5], [-10.0, 30.0, -30.0])
    assert found == [pytest.approx(1.625), pytest.approx(2.25)]


def test_zero_crossing_none():
    assert zero_crossing([0.0, 1.0, 2.0], [-300.0, -200.0, -100.0]) == []


def test_zero_crossing_exact():
    assert zero_crossing([1.0, 2.0], [0.0, 5.0]) == [1.0]



# ==============================================================================
# Corner curves
# ==============================================================================

def test_corner_curve_skips_incomplete_biases():
    failed = sloped(-30.0)
    failed[27] = DayvarError("not settled")
    extra_failed = sloped(40.0, TEMPERATURES + [0, 60])
    extra_failed[60] = DayvarError("not settled")
    per_bias = {2.0: sloped(20.0), 1.0: sloped(-10.0), 1.5: failed,
                2.5: sloped(5.0, [-20, 27]), 3.0: extra_failed}

    biases, values = corner_curve(per_bias)

    # A failed run at 60 C is no slope temperature and keeps its bias
    assert biases == [1.0, 2.0, 3.0]
    assert values == [pytest.approx(-10.0), pytest.approx(20.0), pytest.approx(40.0)]


@pytest.mark.parametrize("zeros, found", [
    ([1.2, 2.2],  [1.0, 1.5, 2.0, 2.5]),
    ([2.2, 1.2],  [1.0, 1.5, 2.0, 2.5]),
    ([1.5],       [1.5]),
    ([1.2, 1.4],  [1.0, 1.5]),
    ([1.5, 1.7],  [1.5, 2.0]),
    ([0.5, 3.0],  [1.0, 2.5]),
])
def test_next_to(zeros, found):
    assert next_to([1.0, 1.5, 2.0, 2.5], zeros) == found


def test_corner_summary_takes_the_nearest_bias():
    # Slopes -10, +40, +40, -10 ppm/K at 1.0 to 2.5 V cross at
    # 1.0 + 0.5 x 10 / 50 = 1.1 V, nearer 1.0 V, and at
    # 2.0 + 0.5 x 40 / 50 = 2.4 V, nearer 2.5 V
    corner = SignoffCorner("tt", "tt", 3.3, "typ", "typ")
    per_bias = {1.0: sloped(-10.0), 1.5: sloped(40.0), 2.0: sloped(40.0), 2.5: sloped(-10.0)}

    summary = corner_summary(corner, per_bias)

    assert summary["verdict"].zeros == (pytest.approx(1.1), pytest.approx(2.4))
    assert [row["bias"] for row in summary["nearest"]] == [1.0, 2.5]
    assert summary["failed"] == 0

# ==============================================================================
# Records
# ==============================================================================

def test_slopes_skip_unsettled():
    outcomes = {1.0: {t: measurement(2e9) for t in TEMPERATURES},
                2.0: {-20: measurement(2e9), 27: DayvarError("not settled"), 120: measurement(2e9)}}
    found = slopes(outcomes)
    assert [row[0] for row in found] == [1.0]
    assert found[0][1] == pytest.approx(0.0)


def test_run_rows_name_the_failure():
    rows = run_rows("vbias_v", {2.0: {27: DayvarError("not settled, by far")}})
    assert rows == [[2.0, 27, "", "", "", "", "not settled; by far"]]


def test_trise_of_a_group():
    found = trise_text(["pair"], 120)
    assert set(found) == {"mp1", "mp2", "mn1", "mn2"}
    assert found["mp1"] == " trise=-93"
    assert trise_text(["spiral"], 120) == {}


def test_study_netlist_freezes_and_merges():
    from dayvar.design import load_sizes
    from dayvar.netlist import render_core

    sizes = load_sizes("design/sizes.toml")
    text = render_core(sizes, {"merge": True, "trise": trise_text(["pair", "reference"], -20)})
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("x")}
    assert lines["xmp1"].endswith(f"m={sizes['pair_pmos']['fingers']} trise=47")
    assert lines["xmn2"].endswith(f"m={sizes['pair_nmos']['fingers']} trise=47")
    assert lines["xrs"].endswith("b=0 trise=47")
    assert lines["xmv1"].endswith(f"m={sizes['varactor']['fingers']}")
    assert not any(name.startswith("xmp1_") for name in lines)
