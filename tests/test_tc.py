# ------------------------------------------------------------------------------
# test_tc.py : tc bench of the top cell
# ------------------------------------------------------------------------------

import math

import pytest

from dayvar import ROOT, DayvarError
from dayvar.frequency import Trace, settle_held
from dayvar.tc import (OPEN_NS, STEPS, TEMPERATURES, Point, bench_deck, corrected, decay_tau, environment,
                       figures, fit_ppm, main, merge_fingers, read_start, settled_value, start_of)

CASES = ROOT / "tests" / "cases" / "tc"

# ==============================================================================
# Finger merge
# ==============================================================================

NETLIST = """.subckt core a b vss
xm1_0 a b vss vss sg13_hv_nmos w=5.0u l=0.6u ng=1
xm1_1 a b vss vss sg13_hv_nmos w=5.0u l=0.6u ng=1
xm1_2 a b vss vss sg13_hv_nmos w=5.0u l=0.6u ng=1
xm2_0 b a vss vss sg13_hv_nmos w=5.0u l=0.6u ng=1
xm3_0 a b vss vss sg13_hv_nmos w=5.0u l=0.5u ng=1
xm4_0 a b vss vss sg13_hv_nmos w=5.0u l=0.6u ng=1 m=2
xr0 a vss vss rppd w=2u l=3u b=0
xr1 a vss vss rppd w=2u l=3u b=0
.ends core
.subckt other a b vss
xm1_0 a b vss vss sg13_hv_nmos w=5.0u l=0.6u ng=1
.ends other
"""


def test_merge_joins_equal_fingers():
    text, removed = merge_fingers(NETLIST)
    lines = text.splitlines()

    assert removed == 2
    assert "xm1_0 a b vss vss sg13_hv_nmos w=5.0u l=0.6u ng=1 m=3" in lines
    assert not any(line.startswith(("xm1_1", "xm1_2")) for line in lines)


def test_merge_keeps_other_nets_sizes_and_cells():
    lines = merge_fingers(NETLIST)[0].splitlines()

    # Swapped nets, another length, an instance with m= already, resistors
    for kept in ("xm2_0 b a vss vss sg13_hv_nmos w=5.0u l=0.6u ng=1",
                 "xm3_0 a b vss vss sg13_hv_nmos w=5.0u l=0.5u ng=1",
                 "xm4_0 a b vss vss sg13_hv_nmos w=5.0u l=0.6u ng=1 m=2",
                 "xr0 a vss vss rppd w=2u l=3u b=0", "xr1 a vss vss rppd w=2u l=3u b=0"):
        assert kept in lines

    # The same line in another subcircuit is its own device
    assert lines.count("xm1_0 a b vss vss sg13_hv_nmos w=5.0u l=0.6u ng=1") == 1

# ==============================================================================
# Step correction
# ==============================================================================

def test_correction_undoes_the_trapezoid():
    step = 1 / 2.1e9 / STEPS
    read = math.atan(math.pi * 2.1e9 * step) / (math.pi * step)

    assert corrected(read, step) == pytest.approx(2.1e9, rel=1e-12)


# The trapezoidal rule reads -329 ppm at a hundredth of a period on an ideal
# tank (DR-5); by hand, (pi / 100)^2 / 3 = 329.0 ppm
def test_correction_at_a_hundredth_of_a_period():
    step = 1 / 2.0e9 / 100

    assert (corrected(2.0e9, step) / 2.0e9 - 1) * 1e6 == pytest.approx(329.1, abs=0.5)

# ==============================================================================
# Figures
# ==============================================================================

def frequencies(slope, curvature, f27=2.0e9):
    return [f27 * (1 + slope * 1e-6 * (t - 27) + curvature * 1e-6 * (t - 27) ** 2) for t in TEMPERATURES]


@pytest.mark.parametrize("slope, curvature", [(3.0, -0.05), (-3.0, 0.05)])
def test_fit_recovers_slope_and_curvature(slope, curvature):
    found = fit_ppm(TEMPERATURES, frequencies(slope, curvature))

    assert found == pytest.approx((slope, curvature), abs=1e-6)


# The slope figure is the straight-line fit, the sizing's slope
def test_slope_is_the_straight_line_fit():
    linear = figures(points(frequencies(-4.0, 0.0)))
    curved = figures(points(frequencies(0.0, 0.2)))

    assert linear["tc_slope_ppm"] == pytest.approx(-4.0, abs=1e-6)
    assert linear["tc_curv_ppm"] == pytest.approx(0.0, abs=1e-9)
    assert curved["tc_curv_ppm"] == pytest.approx(0.2, abs=1e-9)

    # By hand: 0.2 sum((t - 46.17) (t - 27)^2) / sum((t - 46.17)^2) = 0.2 * 44.86 = 8.97 ppm/K
    assert curved["tc_slope_ppm"] == pytest.approx(8.97, abs=0.01)


def points(values, swings=None, currents=None):
    swings = swings or [2.0] * len(values)
    currents = currents or [2.0] * len(values)
    return [Point(t, f, f, s, i, 2.5, 1e-6) for t, f, s, i in zip(TEMPERATURES, values, swings, currents)]


def test_box_by_hand():
    values = [2.0e9, 2.0e9, 2.0e9, 2.0e9 + 2800, 2.0e9, 2.0e9 - 1400]
    found = figures(points(values))

    # (2800 + 1400) Hz over 2 GHz and 140 K
    assert found["tc_ppm"] == pytest.approx(4200 / 2.0e9 / 140 * 1e6)
    assert found["f27_ghz"] == pytest.approx(2.0)


@pytest.mark.parametrize("swings, currents", [
    ([2.0, 1.9, 2.1, 2.2, 2.3, 2.4], [1.5, 1.6, 1.7, 1.8, 1.9, 2.0]),
    ([2.4, 2.3, 2.2, 2.1, 2.0, 1.9], [2.0, 1.9, 1.8, 1.7, 1.6, 1.5]),
])
def test_least_swing_and_greatest_current_in_both_orders(swings, currents):
    found = figures(points(frequencies(1.0, 0.0), swings, currents))

    assert found["swing_min_vpp"] == 1.9
    assert found["idd_max_ma"] == 2.0


def test_missing_temperature_fails():
    with pytest.raises(DayvarError, match="no settled run at 120"):
        figures(points(frequencies(1.0, 0.0))[:-1])

# ==============================================================================
# Start table
# ==============================================================================

HEADER = "corner,temp_c,code,steps,vbias_uv,pbiasf_uv,tau_ns"


def write_table(path, rows):
    path.write_text("# test table\n" + HEADER + "\n" + "\n".join(rows) + "\n")
    return path


def test_start_table_reads(tmp_path):
    table = read_start(write_table(tmp_path / "start.csv", [f"tt,27,4,{STEPS},12.5,-3.0,1180.0"]))
    start = start_of(table, "tt", 27)

    assert (start.code, start.vbias, start.pbiasf, start.tau_s) == (4, pytest.approx(12.5e-6),
                                                                     pytest.approx(-3e-6), pytest.approx(1.18e-6))


@pytest.mark.parametrize("rows, message", [
    ([f"tt,27,4,{STEPS},12.5,-3.0"], "fields"),
    ([f"tt,27,4,{STEPS},12.5x,-3.0,1180"], "no number"),
    ([f"tt,27,4,{STEPS},12.5,-3.0,0"], "positive time constant"),
    ([f"tt,27,4,{STEPS},nan,-3.0,1180"], "finite"),
    ([f"tt,27,4,{STEPS * 2},12.5,-3.0,1180"], "steps a period"),
    ([f"tt,27,4,{STEPS},12.5,-3.0,1180", f"tt,27,4,{STEPS},1,1,1180"], "twice"),
])
def test_garbled_start_table_fails(tmp_path, rows, message):
    with pytest.raises(DayvarError, match=message):
        read_start(write_table(tmp_path / "start.csv", rows))


def test_start_table_header_and_file(tmp_path):
    (tmp_path / "bad.csv").write_text("corner,temp_c,code\n")
    with pytest.raises(DayvarError, match="header"):
        read_start(tmp_path / "bad.csv")
    with pytest.raises(DayvarError, match="cannot read"):
        read_start(tmp_path / "none.csv")


def test_missing_time_constant_fails(tmp_path):
    table = read_start(write_table(tmp_path / "start.csv", [f"tt,27,4,{STEPS},12.5,-3.0,1180.0"]))

    with pytest.raises(DayvarError, match="slow_hot at 120"):
        start_of(table, "slow_hot", 120)


# Hand figure of the slowest time constant: RF, the rppd of the tail-gate
# filter with its body (b + 1) times l long, into CF and the tail's gate
# (thick oxide, about 2.9 fF/um2). The bench's runs also load pbiasf with
# the tail's overlap and Miller charge, so the table lies above the hand
# figure; the tolerance still catches a factor of two.
def test_time_constant_against_the_filter_by_hand():
    from dayvar.design import load_sizes
    from dayvar.size import mim_ff, rppd_ohm

    sizes = load_sizes(ROOT / "design" / "sizes.toml")
    filter_, tail = sizes["tail_filter"], sizes["tail"]
    rf = rppd_ohm(filter_["rf_w"], (filter_["rf_b"] + 1) * filter_["rf_l"])
    c = mim_ff(filter_["cf_w"]) * 1e-15 + tail["fingers"] * tail["finger_w"] * tail["l"] * 2.9e-15
    tau = start_of(read_start(ROOT / "benches" / "tc_start.csv"), "tt", 27).tau_s

    assert rf == pytest.approx(200e3, rel=0.02)
    assert tau == pytest.approx(rf * c, rel=0.25)


def test_committed_start_table_covers_every_corner():
    from dayvar.characterise import load_corners

    table = read_start(ROOT / "benches" / "tc_start.csv")
    for corner in load_corners(ROOT / "signoff" / "lcosc.limits.toml"):
        for temperature in TEMPERATURES:
            assert start_of(table, corner.name, temperature).tau_s > 0

# ==============================================================================
# Time constant
# ==============================================================================

def windows(count=40, length_s=16e-9):
    starts = tuple(index * length_s for index in range(count))
    flat = tuple([2.5] * count)
    return Trace(starts, tuple(start + length_s for start in starts), tuple([2e9] * count), flat, flat, flat, flat)


def approach(tau_s, settled=2.26, kick=1e-3, count=40, length_s=16e-9):
    times = [index * 1e-10 for index in range(int(count * length_s / 1e-10) + 1)]
    return times, [settled + kick * math.exp(-time / tau_s) for time in times]


@pytest.mark.parametrize("tau_s, kick", [(0.3e-6, 1e-3), (1.5e-6, 1e-3), (1.5e-6, -1e-3)])
def test_decay_tau_recovers_the_constant(tau_s, kick):
    times, values = approach(tau_s, kick=kick)

    assert decay_tau(windows(), times, values, 2.26, 0.0) == pytest.approx(tau_s, rel=1e-3)


def test_decay_tau_refuses_a_crossing():
    times, values = approach(1e-6)

    # Settled value in the middle of the decay
    with pytest.raises(DayvarError, match="one side"):
        decay_tau(windows(), times, values, 2.26 + 0.8e-3, 0.0)


def test_decay_tau_refuses_a_growing_distance():
    times, values = approach(-2e-6)

    with pytest.raises(DayvarError, match="moves away"):
        decay_tau(windows(), times, values, 2.26, 0.0)


def test_decay_tau_needs_four_windows():
    times, values = approach(1e-6)

    with pytest.raises(DayvarError, match="4 are needed"):
        decay_tau(windows(count=6), times, values, 2.26, 0.0)


def test_settled_value_extrapolates_an_exponential():
    values = [2.5 + 1e-3 * math.exp(-index * 17 / 137) for index in range(30)]

    assert settled_value(values) == pytest.approx(2.5, abs=1e-9)
    assert settled_value([2.5] * 12) == 2.5
    with pytest.raises(DayvarError, match="12 are needed"):
        settled_value([2.5] * 11)

# ==============================================================================
# Deck and environment
# ==============================================================================

def test_deck_sets_its_temperature_after_the_header():
    lines = bench_deck("header.spice", "cells.spice", 3.3, -20, 4, 2.1e9, 384).splitlines()

    assert lines.index(".temp -20") == lines.index(".include header.spice") + 1
    assert "vtap2 tap2 0 3.3" in lines and "vtap0 tap0 0 0" in lines


def test_deck_pins_stop_at_the_oxide_limit():
    lines = bench_deck("header.spice", "cells.spice", 3.6, 27, 7, 2.1e9, 384).splitlines()

    assert "vtap1 tap1 0 3.3" in lines


def test_deck_refuses_a_code_past_7():
    with pytest.raises(DayvarError, match="tap code 8"):
        bench_deck("header.spice", "cells.spice", 3.3, 27, 8, 2.1e9, 384)


def test_switches_open_before_the_windows():
    deck = bench_deck("header.spice", "cells.spice", 3.3, 27, 4, 2.1e9, 384)

    # 1/100 S falls by e^25 by OPEN_NS, past 7e12 ohm
    assert "/ 1n)" in deck and OPEN_NS == pytest.approx(65.0)
    assert 100 * math.exp(25) > 7e12


def test_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)

    with pytest.raises(DayvarError, match="SIGNOFF_CORNER"):
        environment()
    assert main(["bench"]) == 2

# ==============================================================================
# Recorded runs
# ==============================================================================

def read_case(path) -> Trace:
    rows = [line.split(",") for line in path.read_text().splitlines()[2:]]
    columns = list(zip(*[[float(value) for value in row] for row in rows]))
    return Trace(*(tuple(column) for column in columns))


# RF shorted until 40 ns and released, nothing else held, tt and 120 C, at
# the bench's last stop count (doc/runs/tc_checks.py). The run is still
# hundreds of ppm off and must be reported unsettled.
def test_released_filter_short_is_unsettled():
    trace = read_case(CASES / "rf_short_tt_120.csv")
    tau = start_of(read_start(ROOT / "benches" / "tc_start.csv"), "tt", 120).tau_s

    assert len(trace.frequencies) > 8
    with pytest.raises(DayvarError, match="not settled"):
        settle_held(trace, OPEN_NS * 1e-9, tau)
