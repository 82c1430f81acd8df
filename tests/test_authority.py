# ------------------------------------------------------------------------------
# test_authority.py : rule 9 on recorded slope sweeps
# ------------------------------------------------------------------------------

import runpy

import pytest

from dayvar import ROOT, DayvarError
from dayvar.authority import (PEAK_MIN_PPM, REACH, check_sweeps, judge, read_sweep, require,
                              slope_ppm, sweep_curve, sweep_path, worst, zero_crossing)
from dayvar.characterise import load_corners
from dayvar.design import load_sizes
from dayvar.cli import main

CASES  = ROOT / "tests" / "cases" / "authority"
LIMITS = CASES / "corners.toml"
MAKER  = CASES / "make_cases.py"
VDD    = 3.3
BOTH   = [("tt", 3.3), ("slow_hot", 3.0)]

# The case files hold f(T) = f27 (1 + s 1e-6 (T - 27)) at -20, 27 and 120 C
# to the last digit, so each bias reads back with a slope of exactly s ppm/K.
SLOPE_TOLERANCE = 1e-6


def verdict(corner, peak):
    return judge(corner, VDD, [1.0, 2.0, 2.5], [-30.0, peak, -5.0])

# ==============================================================================
# Constants and reading back
# ==============================================================================

def test_rule_constants():
    assert REACH == (0.1, 0.9)
    assert PEAK_MIN_PPM == 20.0


def test_sweep_path_per_corner():
    assert sweep_path(CASES, "pair", "tt") == CASES / "pair_sweep.csv"
    assert sweep_path(CASES, "pair", "slow_hot") == CASES / "pair_slow_hot_sweep.csv"


def test_good_sweep_reads():
    runs = read_sweep(CASES / "pair_sweep.csv")

    assert sorted(runs) == [1.0, 1.5, 2.0, 2.5]
    assert all(sorted(per) == [-20, 27, 120] for per in runs.values())
    assert runs[1.5][27] == pytest.approx(2.05e9, rel=1e-15)


def test_slopes_read_back_exactly():
    biases, slopes = sweep_curve(read_sweep(CASES / "pair_sweep.csv"))

    assert biases == [1.0, 1.5, 2.0, 2.5]
    assert slopes == pytest.approx([-45.0, -5.0, 28.0, 12.0], abs=SLOPE_TOLERANCE)


def test_box_runs_stay_out_of_slope():
    runs = read_sweep(CASES / "box_sweep.csv")
    temperatures = sorted(runs[1.5])
    every_run = slope_ppm(temperatures, [runs[1.5][t] for t in temperatures])
    biases, slopes = sweep_curve(runs)

    # The -20, 27 and 120 C runs lie on one line, so their fit is its chord:
    # (2.053813 - 2.048073) GHz / 140 K / 2.05 GHz = +20.000 ppm/K.
    # All five runs: mean 37.4 C, spread 12135.2 K^2, and the -50 and +50 ppm
    # at 0 and 60 C add (37.4 x 50 + 22.6 x 50) / 12135.2 = +0.247 ppm/K.
    assert temperatures == [-20, 0, 27, 60, 120]
    assert biases == [1.5]
    assert slopes == pytest.approx([20.0], abs=SLOPE_TOLERANCE)
    assert every_run == pytest.approx(20.0 + 3000 / 12135.2, abs=SLOPE_TOLERANCE)
    assert abs(every_run - slopes[0]) > SLOPE_TOLERANCE

# ==============================================================================
# Case files
# ==============================================================================

def test_cases_match_their_generator(tmp_path):
    written = runpy.run_path(str(MAKER))["write_cases"](tmp_path)
    committed = [path.name for path in CASES.iterdir()
                 if path.is_file() and path.name not in ("corners.toml", MAKER.name)]

    assert sorted(written) == sorted(path.name for path in tmp_path.iterdir())
    assert sorted(written) == sorted(committed)
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name

# ==============================================================================
# Peak limit
# ==============================================================================

def test_peak_just_below_fails():
    with pytest.raises(DayvarError) as caught:
        check_sweeps([("tt", VDD)], CASES, "peak_below")

    assert str(caught.value) == "tt: peak slope +19.99 ppm/K at 1.500 V, below +20 ppm/K"


def test_peak_just_above_passes():
    [found] = check_sweeps([("tt", VDD)], CASES, "peak_above")

    assert found.met
    assert found.peak_ppm == pytest.approx(20.01, abs=SLOPE_TOLERANCE)
    assert found.peak_bias == 1.5
    assert len(found.inside) == 2

# ==============================================================================
# Divider reach
# ==============================================================================

# label, the only zero, inside the reach
EDGES = [
    ("high_inside",  REACH[1] * VDD - 0.005, True),
    ("high_outside", REACH[1] * VDD + 0.005, False),
    ("low_inside",   REACH[0] * VDD + 0.005, True),
    ("low_outside",  REACH[0] * VDD - 0.005, False),
]


@pytest.mark.parametrize("label, zero, inside", EDGES)
def test_zero_at_reach_edge(label, zero, inside):
    biases, slopes = sweep_curve(read_sweep(sweep_path(CASES, label, "tt")))
    found = judge("tt", VDD, biases, slopes)

    assert found.zeros == (pytest.approx(zero, abs=1e-9),)
    assert found.inside == ((pytest.approx(zero, abs=1e-9),) if inside else ())
    assert found.peak_ppm >= PEAK_MIN_PPM


@pytest.mark.parametrize("label, zero, inside", EDGES)
def test_reach_edge_decides(label, zero, inside):
    if inside:
        assert check_sweeps([("tt", VDD)], CASES, label)[0].met
        return

    with pytest.raises(DayvarError) as caught:
        check_sweeps([("tt", VDD)], CASES, label)

    message = str(caught.value)
    assert message.startswith("tt: no zero-slope bias between 0.1 and 0.9 of vdd (zeros at ")
    assert f"{zero:.3f} V" in message

# ==============================================================================
# Corners
# ==============================================================================

def test_both_corners_pass():
    found = check_sweeps(BOTH, CASES, "pair")

    assert [item.corner for item in found] == ["tt", "slow_hot"]
    assert [item.vdd for item in found] == [3.3, 3.0]
    assert [item.peak_ppm for item in found] == pytest.approx([28.0, 22.0], abs=SLOPE_TOLERANCE)


def test_missing_corner_fails():
    assert sweep_path(CASES, "lone", "tt").is_file()
    missing = sweep_path(CASES, "lone", "slow_hot")
    assert not missing.exists()
    assert check_sweeps([("tt", VDD)], CASES, "lone")[0].met

    with pytest.raises(DayvarError) as caught:
        check_sweeps(BOTH, CASES, "lone")

    message = str(caught.value)
    assert message.startswith(f"{missing}: cannot read the sweep")


def test_no_corner_fails():
    with pytest.raises(DayvarError, match="no corner to judge"):
        check_sweeps([], CASES, "pair")


def test_single_bias_fails():
    with pytest.raises(DayvarError, match="tt: a slope curve needs two biases or more"):
        check_sweeps([("tt", VDD)], CASES, "single_bias")

# ==============================================================================
# Reader refusals
# ==============================================================================

# file, text in the message
REFUSED = [
    # file and header
    ("absent.csv",          "cannot read the sweep"),
    ("not_utf8.csv",        "cannot read the sweep"),
    ("empty.csv",           "the first line must name the command that wrote it"),
    ("no_generated.csv",    "the first line must name the command that wrote it"),
    ("columns.csv",         "the second line must be the columns vbias_v,temp_c,f_ghz,"),
    ("no_rows.csv",         "no runs"),

    # rows
    ("short_row.csv",       ":6: 6 fields, expected 7"),
    ("long_row.csv",        ":10: 8 fields, expected 7"),
    ("truncated_row.csv",   ":14: 3 fields, expected 7"),
    ("truncated.csv",       "the bias 2.5 V has no run at 120 C"),
    ("unsettled.csv",       ":7: the run at 1.5 V and 27 C did not settle (not settled; period drifts"),
    ("duplicate.csv",       ":9: a second run at 1.5 V and 27 C"),

    # values
    ("word_frequency.csv",  ":4: f_ghz = '2.1o5' is not a number"),
    ("nan_frequency.csv",   ":7: f_ghz = 'nan' is not a finite number"),
    ("inf_temperature.csv", ":5: temp_c = 'inf' is not a finite number"),
    ("inf_bias.csv",        ":9: vbias_v = '-inf' is not a finite number"),
    ("zero_frequency.csv",  ":6: f_ghz must be positive"),
    ("nan_idd.csv",         ":8: idd_ma = 'nan' is not a finite number"),
]


@pytest.mark.parametrize("name, reason", REFUSED)
def test_read_refused(name, reason):
    path = CASES / name
    assert path.is_file() == (name != "absent.csv")

    with pytest.raises(DayvarError) as caught:
        read_sweep(path)

    message = str(caught.value)
    assert message.startswith(str(path))
    assert reason in message


def test_read_directory_refused():
    with pytest.raises(DayvarError, match="cannot read the sweep"):
        read_sweep(CASES)

# ==============================================================================
# Worst corner
# ==============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_worst_least_peak_both_orders(order):
    verdicts = [verdict("fast_cold", 25.0), verdict("slow_hot", 21.0)][::order]

    assert worst(verdicts).corner == "slow_hot"


def test_worst_first_named_on_tie():
    assert worst([verdict("tt", 21.0), verdict("slow_hot", 21.0)]).corner == "tt"
    assert worst([verdict("slow_hot", 21.0), verdict("tt", 21.0)]).corner == "slow_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_require_names_least_peak_both_orders(order):
    verdicts = [verdict("tt", 30.0), verdict("slow_hot", 19.0)][::order]

    with pytest.raises(DayvarError) as caught:
        require(verdicts)

    assert str(caught.value) == "slow_hot: peak slope +19.00 ppm/K at 2.000 V, below +20 ppm/K"


@pytest.mark.parametrize("order", [1, -1])
def test_check_sweeps_names_least_peak_both_orders(order):
    with pytest.raises(DayvarError) as caught:
        check_sweeps(BOTH[::order], CASES, "low_peak")

    assert str(caught.value) == "slow_hot: peak slope +19.00 ppm/K at 2.000 V, below +20 ppm/K"


def test_zero_checked_before_peak():
    without_zero = judge("tt", VDD, [1.0, 2.0], [-30.0, -10.0])

    with pytest.raises(DayvarError, match="tt: no zero-slope bias"):
        require([verdict("slow_hot", 19.0), without_zero])

# ==============================================================================
# Zero crossings
# ==============================================================================

HUMP_BIASES = [1.0, 1.5, 2.0, 2.5]
HUMP_SLOPES = [-30.0, 10.0, 24.0, -8.0]


def test_hump_zero_crossings():
    # rising:  1.0 + 0.5 x 30 / (30 + 10) = 1.375 V
    # falling: 2.0 + 0.5 x 24 / (24 + 8)  = 2.375 V
    assert zero_crossing(HUMP_BIASES, HUMP_SLOPES) == [pytest.approx(1.375), pytest.approx(2.375)]


def test_hump_judged():
    found = judge("tt", VDD, HUMP_BIASES, HUMP_SLOPES)

    assert found.zeros == (pytest.approx(1.375), pytest.approx(2.375))
    assert found.inside == found.zeros
    assert found.peak_ppm == 24.0
    assert found.peak_bias == 2.0
    assert found.met


def test_hump_from_file():
    [found] = check_sweeps([("tt", VDD)], CASES, "hump")

    assert found.zeros == (pytest.approx(1.375, abs=1e-9), pytest.approx(2.375, abs=1e-9))
    assert found.peak_ppm == pytest.approx(24.0, abs=SLOPE_TOLERANCE)


def test_zero_on_a_bias_counted_once():
    assert zero_crossing([1.0, 1.5, 2.0], [-10.0, 0.0, 10.0]) == [1.5]
    assert zero_crossing([1.0, 1.5, 2.0], [-10.0, 5.0, 0.0]) == [pytest.approx(1.333333333), 2.0]


def test_curve_must_rise_in_bias():
    with pytest.raises(DayvarError, match="the biases of the slope curve do not rise"):
        judge("tt", VDD, [1.0, 1.0, 2.0], [-10.0, 5.0, 25.0])

# ==============================================================================
# Command line
# ==============================================================================

def sweep_command(label):
    return ["check-sweeps", "--runs", str(CASES), "--label", label, "--limits", str(LIMITS)]


def test_command_passing_set(capsys):
    assert main(sweep_command("pair")) == 0

    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert err == ""
    assert len(lines) == 3
    assert lines[0].startswith("tt         zero slope at 1.576 V (0.478 vdd); peak +28.00 ppm/K at 2.0000 V")
    assert lines[1].startswith("slow_hot   zero slope at 1.676 V (0.559 vdd); peak +22.00 ppm/K at 2.0000 V")
    assert lines[2].startswith("rule 9 holds at 2 corners")


def test_command_failing_set(capsys):
    assert main(sweep_command("low_peak")) == 2

    out, err = capsys.readouterr()
    assert out == ""
    assert err == "dayvar: slow_hot: peak slope +19.00 ppm/K at 2.000 V, below +20 ppm/K\n"


def test_command_missing_corner(capsys):
    assert main(sweep_command("lone")) == 2

    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith(f"dayvar: {CASES / 'lone_slow_hot_sweep.csv'}: cannot read the sweep")

# ==============================================================================
# Committed runs of the sized design
# ==============================================================================

def test_committed_sweeps_meet_rule_9():
    corners = [(corner.name, corner.vdd) for corner in load_corners(ROOT / "signoff" / "lcosc.limits.toml")]
    verdicts = check_sweeps(corners, ROOT / "doc" / "runs", "sized")

    assert sorted(verdict.corner for verdict in verdicts) == sorted(name for name, _ in corners)
    assert len(verdicts) == 5


def test_committed_sweeps_are_of_the_design():
    # The sweeps hold vbias from an ideal source, so the divider, selector and
    # CB are not theirs, and they ran before the tail-gate filter was added
    kept = load_sizes(ROOT / "doc" / "runs" / "sized_sizes.toml")
    design = load_sizes(ROOT / "design" / "sizes.toml")
    for section in ("divider", "selector", "tail_filter", "bias_cap"):
        design.pop(section)
    kept.pop("bias_cap")
    assert kept == design
