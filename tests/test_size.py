# ------------------------------------------------------------------------------
# test_size.py : sizing step, its rules and its refusals
# ------------------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import pytest

from dayvar import DayvarError, authority
from dayvar.cli import main
from dayvar.design import load_sizes
from dayvar.frequency import Measurement
from dayvar.invariants import predicted_f27
from dayvar.predict import read_predicted
from dayvar.size import (GAIN_MIN_DB, SWING_MIN_VPP, Refused, Varactor, curve_biases, even_down,
                         even_up, gain_db, gm_id_from_table, mim_ff, mim_side, rppd_ohm, rppd_width,
                         source_resistor, swing_vpp, table_curve)
from dayvar.tables import read_table
from recorded import Missing, Replay

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "size"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)

# ==============================================================================
# Formulas
# ==============================================================================

def test_mim_hand_calculation():
    # 10 um square: 1.5 fF/um2 x 100 um2 + 0.04 fF/um x 40 um = 151.6 fF
    assert mim_ff(10.0) == pytest.approx(151.6)
    assert mim_side(151.6) == pytest.approx(10.0)
    assert mim_side(151.7) == pytest.approx(10.01)
    assert mim_side(0.0) == 2.1


def test_swing_hand_calculation():
    # 2 x 4 / pi x 1 mA x 500 ohm = 1.2732 Vpp
    assert swing_vpp(1.0, 500.0) == pytest.approx(1.27324, rel=1e-5)


def test_gain_hand_calculation():
    # 4 mS into 708 ohm is a return ratio of 2.832, 9.04 dB
    assert gain_db(-4.0, 708.0) == pytest.approx(20 * math.log10(2.832))
    assert gain_db(0.0, 708.0) == -math.inf
    assert gain_db(1.0, 708.0) == -math.inf


@pytest.mark.parametrize("value, up, down", [(3.0, 4, 2), (4.0, 4, 4), (0.2, 2, 0)])
def test_even_rounding(value, up, down):
    assert even_up(value) == up
    assert even_down(value) == down


def test_varactor_lookup_against_table():
    rows = read_table(ROOT / "tables" / "varactor_cv.csv", "varactor_cv")
    varactor = Varactor(rows, "tt")
    row = next(row for row in rows if row["process"] == "tt" and row["temp_c"] == "27"
               and row["vgb_v"] == "-1")
    assert varactor.capacitance(-1.0, 0.0) == pytest.approx(row["c_ff"])
    assert varactor.capacitance(-1.0, 0.5) == pytest.approx(row["c_a500_ff"])
    assert varactor.capacitance(-1.0, 0.4) == pytest.approx((row["c_a300_ff"] + row["c_a500_ff"]) / 2)
    assert varactor.capacitance(-1.0, 0.9) == pytest.approx(row["c_a700_ff"])
    with pytest.raises(DayvarError, match="outside the table"):
        varactor.capacitance(2.01, 0.0)


def test_gm_id_lookup_against_table():
    rows = read_table(ROOT / "tables" / "gmid_nmos.csv", "gmid_nmos")
    row = next(row for row in rows if row["process"] == "tt" and row["temp_c"] == "27"
               and row["l_um"] == "0.6" and row["vgs_v"] == "1")
    assert gm_id_from_table(rows, "tt", 0.6, row["id_w_ua_um"]) == pytest.approx(row["gm_id_s_a"])
    with pytest.raises(DayvarError, match="outside the table"):
        gm_id_from_table(rows, "tt", 0.6, 1e6)
    with pytest.raises(DayvarError, match="no rows"):
        gm_id_from_table(rows, "tt", 0.7, 10.0)

# ==============================================================================
# Source resistor
# ==============================================================================

def test_rppd_hand_calculation():
    # 260 x 3.68 / 3.006 + 2 x 35 / 3 = 318.30 + 23.33 = 341.63 ohm
    assert rppd_ohm(3.0, 3.68) == pytest.approx(341.63, abs=0.005)


@pytest.mark.parametrize("current_ma, width", [
    # 1 contact asks 0.17 + 0.14 = 0.31 um: the 2 um floor
    (0.1,  2.0),
    # 5 contacts ask 4 x 0.34 + 0.31 = 1.67 um: still the floor
    (1.5,  2.0),
    # 6 contacts ask 2.01 um, the body 1.33 um: 2.5 um
    (1.6,  2.5),
    # 8 contacts ask 2.69 um, the body 2.0 um: 3.0 um
    (2.4,  3.0),
    # 9 contacts ask 3.03 um, the body 2.008 um: 3.5 um
    (2.41, 3.5),
])
def test_rppd_width_contacts_and_floor(current_ma, width):
    assert rppd_width(current_ma) == width


@pytest.mark.parametrize("current_ma, width", [
    # the body asks 2.0 um, 3 contacts of 1 mA 0.99 um: 2.0 um
    (2.4,  2.0),
    # the body asks 2.008 um, 3 contacts 0.99 um: 2.5 um
    (2.41, 2.5),
])
def test_rppd_width_body(current_ma, width, monkeypatch):
    # At 0.3 mA a contact the bar always asks more than the body, so the
    # body's limit is shown with contacts rated at 1 mA
    monkeypatch.setattr("dayvar.size.CONTACT_MA", 1.0)
    assert rppd_width(current_ma) == width


@pytest.mark.parametrize("ohm, current_ma, width, length", [
    # 3.0 um; (341.63 - 70 / 3) x 3.006 / 260 = 3.680 um
    (341.63, 2.4, 3.0, 3.68),
    # 2.5 um; (500 - 70 / 2.5) x 2.506 / 260 = 4.549 um
    (500.0,  1.6, 2.5, 4.55),
])
def test_source_resistor_round_trip(ohm, current_ma, width, length):
    found = source_resistor(ohm, current_ma)
    assert found == {"w": width, "l": pytest.approx(length)}

    # Half a 0.01 um step of length is 260 x 0.005 / (w + 0.006) ohm
    assert rppd_ohm(found["w"], found["l"]) == pytest.approx(ohm, abs=260 * 0.005 / (width + 0.006))


def test_source_resistor_below_its_heads():
    # The heads of a 2 um rppd alone are 2 x 35 / 2 = 35 ohm
    with pytest.raises(Refused, match="35 ohm is below the heads of a 2 um rppd"):
        source_resistor(35.0, 0.1)
    with pytest.raises(Refused, match="30 ohm is below the heads of a 2 um rppd"):
        source_resistor(30.0, 0.1)

def test_source_resistor_shortest():
    # 2 um rppd: l = (R - 35) x 2.006 / 260, so 99 ohm needs 0.49 um and 100 ohm 0.50 um
    with pytest.raises(Refused, match="99 ohm needs a 2 um rppd of 0.49 um, shorter than 0.5 um"):
        source_resistor(99.0, 0.1)
    assert source_resistor(100.0, 0.1) == {"w": 2.0, "l": pytest.approx(0.5)}


# ==============================================================================
# Slope prediction
# ==============================================================================

@pytest.mark.parametrize("vdd, count, low, high", [
    # 0.33 to 2.97 V: 264 steps
    (3.3, 265, 0.33, 2.97),
    # 0.30 to 2.70 V: 240 steps
    (3.0, 241, 0.30, 2.70),
])
def test_curve_biases(vdd, count, low, high):
    biases = curve_biases(vdd)

    assert len(biases) == count
    assert biases[0] == low
    assert biases[-1] == high
    assert all(b2 - b1 == pytest.approx(0.01) for b1, b2 in zip(biases, biases[1:]))


def fake_runs(slope_ppm_k):
    """Runs at the slope temperatures, f = 2 GHz (1 + slope (T - 27))."""
    runs = {}
    for offset, temperature in enumerate(authority.SLOPE_TEMPS):
        frequency = 2e9 * (1 + slope_ppm_k * 1e-6 * (temperature - 27))
        runs[temperature] = Measurement(frequency, (frequency, frequency), 1.2, 1.30 + 0.02 * offset,
                                        2.0, 3.0)
    return runs


def spy_frequencies(monkeypatch):
    """Frequencies that table_curve hands to the slope fit, per bias in order."""
    seen = []
    real = authority.slope_ppm

    def slope_ppm(temperatures, frequencies):
        seen.append(list(frequencies))
        return real(temperatures, frequencies)

    monkeypatch.setattr(authority, "slope_ppm", slope_ppm)
    return seen


def test_table_curve_at_its_base(monkeypatch):
    rows = read_table(ROOT / "tables" / "varactor_cv.csv", "varactor_cv")
    runs = fake_runs(30.0)
    series = lambda temperature: 1.0 + 0.004 * (temperature - 27)
    seen = spy_frequencies(monkeypatch)

    slopes = table_curve(runs, 2.0, 38, Varactor(rows, "tt"), 4e-9, series, [1.5, 2.0, 2.5])

    # At the base the varactor C cancels and the runs' own frequencies come back
    assert seen[1] == pytest.approx([runs[t].frequency_hz for t in sorted(runs)], rel=1e-12)
    assert slopes[1] == pytest.approx(30.0)
    assert slopes[1] == pytest.approx(authority.slope_ppm(sorted(runs),
                                                          [runs[t].frequency_hz for t in sorted(runs)]))


def test_table_curve_more_c_is_lower(monkeypatch):
    rows = read_table(ROOT / "tables" / "varactor_cv.csv", "varactor_cv")
    varactor = Varactor(rows, "tt")
    runs = fake_runs(30.0)
    series = lambda temperature: 1.0
    seen = spy_frequencies(monkeypatch)

    # Vcm of 1.30 to 1.34 V: Vgb near 0 V at 1.3 V of bias, near -1.5 V at 2.8 V
    table_curve(runs, 2.0, 38, varactor, 4e-9, series, [1.3, 2.8])

    for index, temperature in enumerate(sorted(runs)):
        amplitude = runs[temperature].swing_vpp / 4
        vcm = runs[temperature].vcm
        assert varactor.capacitance(vcm - 2.8, amplitude, temperature) > \
            varactor.capacitance(vcm - 1.3, amplitude, temperature)
        assert seen[1][index] < seen[0][index]

# ==============================================================================
# Whole runs
# ==============================================================================

def corner_rows(path):
    return {corner: read_predicted(path, corner) for corner in ("tt", "slow_hot")}


def replayed(monkeypatch, name):
    """The sizing's ngspice runs answered from tests/cases/size/NAME.runs."""
    return Replay(CASES / f"{Path(name).stem}.runs").install(monkeypatch)


@pytest.mark.parametrize("name, target_ghz", [("budget_3300.toml", 2.1)])
def test_other_specs(name, target_ghz, tmp_path, capsys, monkeypatch):
    """A whole sizing of a spec variant. It reads the recorded results of its
    ngspice runs (tests/cases/size/budget_3300.runs), not fresh runs."""
    replay = replayed(monkeypatch, name)
    out = tmp_path / "design"
    assert main(["size", str(CASES / name), "--out", str(out), "--scratch", str(tmp_path / "runs")]) == 0

    assert replay.answered > 0
    sizes = load_sizes(out / "sizes.toml")
    assert (out / "sizes.toml").read_text().startswith(f"# Generated by 'dayvar size {CASES / name}'")
    figures = corner_rows(out / "predicted.md")
    assert figures["tt"]["f0_ghz"] == pytest.approx(target_ghz, rel=1e-3)
    f27 = predicted_f27(out / "predicted.md")
    assert sorted(f27) == sorted(["tt", "slow_hot", "fast_cold", "sf_low", "fs_high"])
    assert f27["tt"] == pytest.approx(target_ghz, rel=0.2)
    assert figures["slow_hot"]["gain_db"] >= GAIN_MIN_DB
    assert sizes["varactor"]["fingers"] >= 2
    assert sizes["source_resistor"]["w"] >= 2.0


# A rule-9 refusal names the corner with the least predicted peak among
# those without a zero inside the reach, and that peak
SLOPE_REFUSAL = (r"slope: with RS of \d+ ohm \(0\.\d V at tt\), (tt|slow_hot|fast_cold|sf_low|fs_high) has a "
                 r"predicted peak slope of [+-]\d+\.\d ppm/K at \d\.\d{3} V")


@pytest.mark.parametrize("name, figure", [("budget_300u.toml", r"supply current: a swing of 1\.32 Vpp"),
                                          ("budget_2500.toml", SLOPE_REFUSAL),
                                          ("target_1950.toml", SLOPE_REFUSAL)])
def test_refused_spec_leaves_files(name, figure, tmp_path, capsys, monkeypatch):
    """A refused spec variant. It reads the recorded results of its ngspice
    runs (tests/cases/size/NAME.runs), not fresh runs."""
    replay = replayed(monkeypatch, name)
    out = tmp_path / "design"
    out.mkdir()
    for file in ("sizes.toml", "predicted.md"):
        (out / file).write_text("committed\n")

    assert main(["size", str(CASES / name), "--out", str(out), "--scratch", str(tmp_path / "runs")]) == 2

    assert replay.answered > 0
    assert re.search(figure, capsys.readouterr().err)
    assert sorted(path.name for path in out.iterdir()) == ["predicted.md", "sizes.toml"]
    for file in ("sizes.toml", "predicted.md"):
        assert (out / file).read_text() == "committed\n"


def test_changed_deck_has_no_record(tmp_path, monkeypatch):
    # The bias capacitor's plates swapped in a copy of the templates: the
    # core netlist changes, so the first operating point has no record
    templates = tmp_path / "templates"
    shutil.copytree(ROOT / "templates", templates)
    core = templates / "lcosc_core.spice.j2"
    text = core.read_text()
    assert text.count("xcb vbias vss cap_cmim") == 1
    core.write_text(text.replace("xcb vbias vss cap_cmim", "xcb vss vbias cap_cmim"))
    monkeypatch.setattr("dayvar.netlist.TEMPLATES", templates)
    replayed(monkeypatch, "budget_300u.toml")

    with pytest.raises(Missing, match=r"no recorded run for the deck of digest \w+ in budget_300u\.runs; the deck has "
                                      r"changed, so record the runs again with 'python3 tests/cases/size/record\.py "
                                      r"budget_300u'"):
        main(["size", str(CASES / "budget_300u.toml"), "--out", str(tmp_path / "design"),
              "--scratch", str(tmp_path / "runs")])


@pytest.mark.parametrize("name", ["budget_3300", "budget_300u", "budget_2500", "target_1950"])
def test_recordings_name_their_run(name):
    head = (CASES / f"{name}.runs").read_text().splitlines()[0]
    assert head.startswith(f"# Recorded by 'python3 tests/cases/size/record.py {name}' with ngspice-")


def test_swing_rule_is_the_specification_with_margin():
    assert SWING_MIN_VPP == pytest.approx(1.2 * 1.1)

# ==============================================================================
# Taylor step on a tank of known parts
# ==============================================================================
#
# The tank of test_taylor.py: 4 nH, no series R, a rest of 1000 fF rising
# 400 ppm/K and 20 varactor units of 100 fF * (1 - 0.2 Vgb - 0.1 Vgb^2) on a
# common mode rising 2 mV/K from 1.0 V. Three corners of other vdd put the
# root, near 1.05 V, at three tap ratios.

from types import SimpleNamespace

from dayvar.size import Sizing, taylor_step
from dayvar.taylor import Source


class Unit:
    @staticmethod
    def capacitance(vgb, amplitude, temperature):
        return 100.0 * (1 - 0.2 * vgb - 0.1 * vgb * vgb)


def known_source(name, vdd, bias=1.0):
    runs = {}
    for temperature in (-20, 27, 120):
        vcm = 1.0 + 0.002 * (temperature - 27)
        c_total = 1000e-15 * (1 + 400e-6 * (temperature - 27)) + 20 * Unit.capacitance(vcm - bias, 0.5, 0) / 2e15
        runs[temperature] = (1 / (2 * math.pi * math.sqrt(4e-9 * c_total)), vcm, 2.0)
    return Source(name, vdd, bias, runs)


def window_rows(low, high, names):
    return [{"corner": name, "amplitude_v": f"{amplitude:g}", "eq_tc_min_ppm_k": low, "eq_tc_max_ppm_k": high}
            for name in names for amplitude in (0.0, 0.3, 0.5, 0.7)]


def known_sizing(names_vdd):
    sizing = Sizing({"varactor": {"fingers": 20}}, None)
    sizing.sources = [known_source(name, vdd) for name, vdd in names_vdd]
    corners = [SimpleNamespace(name=name, vdd=vdd, process="tt") for name, vdd in names_vdd]
    return sizing, corners, {name: Unit for name, _ in names_vdd}


CORNERS = [("tt", 1.5), ("slow", 2.0), ("fast", 3.3)]


def test_taylor_step_places_taps():
    sizing, corners, units = known_sizing(CORNERS)
    taylor_step(sizing, corners, units, 4e-9, lambda t: 0.0, window_rows(-900, 1000, [n for n, _ in CORNERS]),
                corners[0])
    assert len(sizing.ratios) == 8
    # Each corner's least predicted box TC lies on its own tap
    assert [row["ratio"] for row in sizing.picks] == [row["least"][0] for row in sizing.picks]
    assert len({row["code"] for row in sizing.picks}) == 3
    assert all(1.0 < row["root"] < 1.1 for row in sizing.roots)
    assert sizing.figures["default_code"] == sizing.picks[0]["code"]


@pytest.mark.parametrize("low, refused", [(-410.0, False), (-390.0, True)])
def test_requirement_outside_the_window_is_refused(low, refused):
    # The picks need about -400 ppm/K of the varactors
    sizing, corners, units = known_sizing(CORNERS)
    rows = window_rows(low, 1000, [n for n, _ in CORNERS])
    if refused:
        with pytest.raises(Refused, match="outside the .* that tables/window.csv reaches"):
            taylor_step(sizing, corners, units, 4e-9, lambda t: 0.0, rows, corners[0])
    else:
        taylor_step(sizing, corners, units, 4e-9, lambda t: 0.0, rows, corners[0])


def test_root_outside_the_reach_is_refused():
    # At vdd = 11 V the root near 1.05 V lies under a tenth of vdd
    sizing, corners, units = known_sizing([("tt", 1.5), ("low", 11.0)])
    with pytest.raises(Refused, match=r"outside the divider's reach of 0\.1 to 0\.9 of vdd; the tank needs a "
                                      r"negative equivalent varactor TC"):
        taylor_step(sizing, corners, units, 4e-9, lambda t: 0.0, window_rows(-900, 1000, ["tt", "low"]),
                    corners[0])
