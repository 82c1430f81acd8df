# ------------------------------------------------------------------------------
# test_taps.py : tap placement, rule 7 and the tap table
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from dayvar import DayvarError
from dayvar.taps import (CODES, CornerTaps, judge, picks, place, read_taps, write_taps)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "taps"
NAMES = ["tt", "slow_hot", "fast_cold"]


def v_shape(zero, floor, steep=500.0):
    """Box TC of floor at the zero, rising steep ppm/K per volt either side."""
    return lambda bias: floor + steep * abs(bias - zero)


def corners():
    return [CornerTaps("tt", 3.3, v_shape(2.52, 7.0), lambda bias: -600.0, (2.52,)),
            CornerTaps("slow_hot", 3.0, v_shape(2.49, 2.0), lambda bias: -630.0, (2.49,)),
            CornerTaps("fast_cold", 3.6, v_shape(2.54, 11.0), lambda bias: -610.0, (2.54,))]

# ==============================================================================
# Placement
# ==============================================================================

def test_placement_meets_rule_7():
    found = corners()
    ratios = place(found, "tt")
    assert len(ratios) == CODES
    assert ratios == sorted(ratios)
    chosen = judge(ratios, found, "tt")
    # Each corner's least lies on a tap
    assert ratios[chosen["tt"]] == pytest.approx(2.52 / 3.3, abs=5e-4)
    assert ratios[chosen["slow_hot"]] == pytest.approx(2.49 / 3.0, abs=5e-4)
    assert ratios[chosen["fast_cold"]] == pytest.approx(2.54 / 3.6, abs=5e-4)
    # The taps next to the tt pick sit 8 ppm/K up the V: 16 mV at 500 ppm/K per V
    code = chosen["tt"]
    for other in (code - 1, code + 1):
        assert abs(ratios[other] - ratios[code]) * 3.3 == pytest.approx(0.016, abs=1.7e-3)


def test_close_corners_share_a_tap():
    # slow_hot's least 1.5 mV of vdd below sf_low's; one tap between them
    # keeps both within a few ppm/K
    found = corners() + [CornerTaps("sf_low", 3.0, v_shape(2.4945, 9.0), lambda bias: -630.0, (2.4945,))]
    ratios = place(found, "tt")
    chosen = judge(ratios, found, "tt")
    assert chosen["slow_hot"] == chosen["sf_low"]


def test_close_corners_too_steep_to_share():
    found = corners() + [CornerTaps("sf_low", 3.0, v_shape(2.4945, 9.0, steep=5000.0), lambda bias: -630.0,
                                    (2.4945,))]
    found[1] = CornerTaps("slow_hot", 3.0, v_shape(2.49, 2.0, steep=5000.0), lambda bias: -630.0, (2.49,))
    with pytest.raises(DayvarError, match="a shared tap leaves one of them"):
        place(found, "tt")


def test_too_many_picks_are_refused():
    many = [CornerTaps(f"c{index}", 3.3, v_shape(1.0 + 0.1 * index, 1.0), lambda bias: -600.0,
                       (1.0 + 0.1 * index,)) for index in range(7)]
    with pytest.raises(DayvarError, match="more than 8"):
        place(many, "c3")

# ==============================================================================
# Rule 7 on given taps
# ==============================================================================

def taps_around(pick, left, right):
    """Eight ratios: the pick at index 3 with its neighbours at the given
    distances, the rest far below and above."""
    return [0.30, 0.35, pick - left, pick, pick + right, 0.85, 0.87, 0.89]


# The least of one corner lies on the placement grid, at 0.7575 of vdd
LEAST = 0.7575


def one_corner(floor=5.0):
    zero = LEAST * 3.3
    return [CornerTaps("tt", 3.3, v_shape(zero, floor), lambda bias: -600.0, (zero,))]


@pytest.mark.parametrize("distance, passes", [(0.0060, True), (0.0061, False)])
def test_neighbour_limit(distance, passes):
    # 500 ppm/K per V at 3.3 V: 10 ppm/K is 0.00606 of vdd
    pick = LEAST
    ratios = taps_around(pick, 0.003, distance)
    if passes:
        assert judge(ratios, one_corner(), "tt")["tt"] == 3
    else:
        with pytest.raises(DayvarError, match="more than 10 ppm/K"):
            judge(ratios, one_corner(), "tt")


@pytest.mark.parametrize("offset, passes", [(0.00300, True), (0.00304, False)])
def test_pick_margin(offset, passes):
    # The best tap 0.003 of vdd off the least: 4.95 ppm/K over it; 0.00304 is 5.02
    least = LEAST
    ratios = [0.30, 0.35, least - 0.0035, least + offset, least + offset + 0.004, 0.85, 0.87, 0.89]
    if passes:
        judge(ratios, one_corner(), "tt")
    else:
        with pytest.raises(DayvarError, match="more than 5 ppm/K over the least"):
            judge(ratios, one_corner(), "tt")


@pytest.mark.parametrize("low, high, passes", [(0.1, 0.9, True), (0.0999, 0.9, False), (0.1, 0.9001, False)])
def test_reach_edges(low, high, passes):
    pick = LEAST
    ratios = [low, 0.35, pick - 0.003, pick, pick + 0.003, 0.85, 0.87, high]
    if passes:
        judge(ratios, one_corner(), "tt")
    else:
        with pytest.raises(DayvarError, match="outside the reach"):
            judge(ratios, one_corner(), "tt")


def test_least_box_picked_in_both_orders():
    ratios = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.89]
    boxes = {0.5: 3.0, 0.6: 4.0}
    first = CornerTaps("a", 1.0, lambda bias: boxes.get(round(bias, 4), 50.0), lambda bias: -1.0, (0.5,))
    assert picks(ratios, [first])["a"] == 2
    boxes = {0.5: 4.0, 0.6: 3.0}
    assert picks(ratios, [first])["a"] == 3
    boxes = {0.5: 3.0, 0.6: 3.0}
    assert picks(ratios, [first])["a"] == 2


def test_taps_too_close_are_refused():
    pick = LEAST
    ratios = [0.30, 0.35, pick - 0.0015, pick, pick + 0.003, 0.85, 0.87, 0.89]
    with pytest.raises(DayvarError, match="less than 0.002"):
        judge(ratios, one_corner(), "tt")

# ==============================================================================
# Tap table
# ==============================================================================

def test_table_round_trip(tmp_path):
    found = corners()
    ratios = place(found, "tt")
    chosen = judge(ratios, found, "tt")
    path = tmp_path / "taps.csv"
    write_taps(path, "test", ratios, found, chosen)
    rows = read_taps(path, NAMES)
    assert [row.ratio for row in rows] == pytest.approx(ratios, abs=1e-4)
    assert [row.code for row in rows if "tt" in row.picked_by] == [chosen["tt"]]
    assert rows[0].vbias["slow_hot"] == pytest.approx(ratios[0] * 3.0, abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("missing.csv",       "cannot read"),
    ("no_header.csv",     "first line"),
    ("bad_columns.csv",   "second line"),
    ("garbled.csv",       "not a number"),
    ("seven_codes.csv",   "7 codes, expected 8"),
    ("picked_twice.csv",  "tt is picked by 2 codes"),
    ("unknown_corner.csv", "not corners"),
    ("code_order.csv",    "where 3 was expected"),
])
def test_bad_tables(name, message):
    with pytest.raises(DayvarError, match=message):
        read_taps(CASES / name, NAMES)
