# ------------------------------------------------------------------------------
# test_openloop.py : opened core, zero-phase gain, predicted figures
# ------------------------------------------------------------------------------

import pytest

from dayvar import ROOT, DayvarError
from dayvar.design import load_sizes
from dayvar.openloop import GROUPS, expected_widths, open_core, zero_phase_gain
from dayvar.predict import read_predicted

CASES = ROOT / "tests" / "cases" / "openloop"

COPIES      = {"copy_outp", "copy_outn", "copy_top", "copy_nsrc", "vss"}
SMALL_WIDTH = {"mp1": 10.0, "mp2": 10.0, "mn1": 8.0, "mn2": 8.0}
LOW_HZ      = 1e9
HIGH_HZ     = 4e9


def instances(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]

# ==============================================================================
# Committed core
# ==============================================================================

def test_committed_core_opened():
    sizes = load_sizes(ROOT / "design" / "sizes.toml")
    core = (ROOT / "cells" / "lcosc_core.spice").read_text()
    opened = open_core(core, expected_widths(sizes))
    fingers = {"mp1": sizes["pair_pmos"]["fingers"], "mp2": sizes["pair_pmos"]["fingers"],
               "mn1": sizes["pair_nmos"]["fingers"], "mn2": sizes["pair_nmos"]["fingers"]}

    assert opened.splitlines()[0] == ".subckt lcosc_core_open vdd vss outp outn vbias gate_a gate_b"
    assert opened.splitlines()[-1] == ".ends lcosc_core_open"

    for group, (_, closed_gate, new_gate) in GROUPS.items():
        pair = instances(opened, f"x{group}_")
        dummies = instances(opened, f"xdummy_{group}_")

        assert len(pair) == fingers[group]
        assert all(fields[2] == new_gate for fields in pair)
        assert len(dummies) == fingers[group]
        for fields in dummies:
            assert fields[2] == closed_gate
            assert {fields[1], fields[3]} <= COPIES


def test_committed_core_keeps_other_devices():
    sizes = load_sizes(ROOT / "design" / "sizes.toml")
    core = (ROOT / "cells" / "lcosc_core.spice").read_text()
    opened = open_core(core, expected_widths(sizes)).splitlines()

    for prefix in ("xmt_", "xmr", "xms", "xmv", "xct", "xcb", "xrs"):
        for line in core.splitlines():
            if line.startswith(prefix):
                assert line in opened

# ==============================================================================
# Hand-written cores
# ==============================================================================

def test_small_core():
    opened = open_core((CASES / "core_small.spice").read_text(), SMALL_WIDTH)

    assert "xmp1_0 outp gate_a top top sg13_hv_pmos w=5.0u l=0.5u ng=1" in opened
    assert "xmn2_1 outn gate_b vss vss sg13_hv_nmos w=4.0u l=0.6u ng=1" in opened
    assert "xdummy_mp1_0 copy_outp outn copy_top copy_top sg13_hv_pmos w=5.0u l=0.5u ng=1" in opened
    assert "xdummy_mn2_1 copy_outn outp vss vss sg13_hv_nmos w=4.0u l=0.6u ng=1" in opened
    assert "xmt_0 top pbias vdd vdd sg13_hv_pmos w=5.0u l=1.0u ng=1" in opened


# Magic lists a finger's source and drain in either order (DR-8)
def test_swapped_diffusions_opened():
    opened = open_core((CASES / "core_swapped.spice").read_text(), SMALL_WIDTH)

    assert "xmp1_1 top gate_a outp top sg13_hv_pmos w=5.0u l=0.5u ng=1" in opened
    assert "xmn2_0 vss gate_b outn vss sg13_hv_nmos w=4.0u l=0.6u ng=1" in opened
    assert "xdummy_mp1_1 copy_top outn copy_outp copy_top sg13_hv_pmos w=5.0u l=0.5u ng=1" in opened
    assert "xdummy_mn2_0 vss outp copy_outn vss sg13_hv_nmos w=4.0u l=0.6u ng=1" in opened


# file, text in the message
REFUSED_CORES = [
    ("core_missing_finger.spice", "mp2: the opened fingers add up to 5 um"),
    ("core_extra_finger.spice",   "mn1: the opened fingers add up to 12 um"),
    ("core_wrong_gate.spice",     "xmn2_1: gate outn"),
    ("core_no_subckt.spice",      "no subckt lcosc_core"),
]


@pytest.mark.parametrize("name, message", REFUSED_CORES)
def test_refused_core(name, message):
    with pytest.raises(DayvarError, match=message):
        open_core((CASES / name).read_text(), SMALL_WIDTH)

# ==============================================================================
# Zero-phase gain
# ==============================================================================

# Between 2.0 and 2.4 GHz the imaginary part goes from 1 to -3, so it crosses a
# quarter of the way along, at 2.1 GHz. The real part there is
# 8 + (16 - 8) / 4 = 10, which is 20 dB.
def test_one_crossing():
    frequency, gain = zero_phase_gain(CASES / "ratio_one.txt", LOW_HZ, HIGH_HZ)

    assert frequency == pytest.approx(2.1e9, rel=1e-12)
    assert gain == pytest.approx(20.0, abs=1e-9)


def test_negative_real_not_taken():
    frequency, gain = zero_phase_gain(CASES / "ratio_negative_real.txt", LOW_HZ, HIGH_HZ)

    assert frequency == pytest.approx(2.1e9, rel=1e-12)
    assert gain == pytest.approx(20.0, abs=1e-9)


def test_outside_band_not_taken():
    frequency, gain = zero_phase_gain(CASES / "ratio_outside.txt", LOW_HZ, HIGH_HZ)

    assert frequency == pytest.approx(2.1e9, rel=1e-12)
    assert gain == pytest.approx(20.0, abs=1e-9)
    with pytest.raises(DayvarError, match="3 crossings"):
        zero_phase_gain(CASES / "ratio_outside.txt", 0.1e9, 10e9)


# file, text in the message
REFUSED_RATIOS = [
    ("ratio_none.txt",         "0 crossings"),
    ("ratio_two.txt",          "2 crossings"),
    ("ratio_three_fields.txt", "expected four numbers"),
    ("ratio_word.txt",         "expected four numbers"),
]


@pytest.mark.parametrize("name, message", REFUSED_RATIOS)
def test_refused_ratio(name, message):
    with pytest.raises(DayvarError, match=message):
        zero_phase_gain(CASES / name, LOW_HZ, HIGH_HZ)


def test_missing_ratio():
    with pytest.raises(DayvarError, match="cannot read the return ratio"):
        zero_phase_gain(CASES / "missing.txt", LOW_HZ, HIGH_HZ)

def test_nmos_dummies_follow_a_copy_of_nsrc():
    sizes = load_sizes(ROOT / "design" / "sizes.toml")
    opened = open_core((ROOT / "cells" / "lcosc_core.spice").read_text(), expected_widths(sizes))

    # A dummy source on nsrc itself would draw current through RS
    for group in ("mn1", "mn2"):
        assert {fields[3] for fields in instances(opened, f"xdummy_{group}_")} == {"copy_nsrc"}
    assert "e_copy_nsrc copy_nsrc 0 nsrc 0 1" in opened.splitlines()

# ==============================================================================
# Predicted figures
# ==============================================================================

TABLE = """\
## 3 Corners

| Corner | f0 (GHz) | gain (dB) | swing (Vpp) |
|---|---|---|---|
| tt | 2.0999 | 9.92 | 3.29 |
| slow_hot | 2.2173 | 9.02 | 2.82 |
"""


def test_committed_predicted():
    typical = read_predicted(ROOT / "design" / "predicted.md", "tt")
    slow = read_predicted(ROOT / "design" / "predicted.md", "slow_hot")

    for row in (typical, slow):
        assert set(row) == {"f0_ghz", "gain_db"}
        assert all(type(value) is float for value in row.values())
    assert typical == {"f0_ghz": 2.1003, "gain_db": 10.42}
    assert slow == {"f0_ghz": 2.1431, "gain_db": 9.22}


def test_small_table(tmp_path):
    path = tmp_path / "predicted.md"
    path.write_text(TABLE)

    assert read_predicted(path, "slow_hot") == {"f0_ghz": 2.2173, "gain_db": 9.02}


# text replaced in the table, corner read, text in the message
REFUSED_TABLES = [
    (("| Corner |", "| Case |"),         "tt",        "no corner table"),
    (("| slow_hot |", "| tt |"),         "tt",        "2 rows"),
    (("| tt |", "| tt |"),               "fast_cold", "0 rows"),
    (("| 9.92 | 3.29 |", "| 9.92 |"),    "tt",        "3 cells for 4 columns"),
    (("| 9.92 |", "|  |"),               "tt",        "no readable"),
    (("| 2.0999 |", "| 2.0999 GHz |"),   "tt",        "no readable"),
]


@pytest.mark.parametrize("replace, corner, message", REFUSED_TABLES)
def test_refused_table(tmp_path, replace, corner, message):
    path = tmp_path / "predicted.md"
    path.write_text(TABLE.replace(*replace))

    with pytest.raises(DayvarError, match=message):
        read_predicted(path, corner)


def test_nan_figure(tmp_path):
    path = tmp_path / "predicted.md"
    path.write_text(TABLE.replace("| 2.0999 |", "| nan |"))

    with pytest.raises(DayvarError, match="no readable f0"):
        read_predicted(path, "tt")


def test_missing_predicted(tmp_path):
    with pytest.raises(DayvarError, match="cannot read"):
        read_predicted(tmp_path / "predicted.md", "tt")


def test_predicted_row_outside_the_table(tmp_path):
    # A tt row after the corner table ends is not read as a figure
    path = tmp_path / "predicted.md"
    path.write_text(TABLE + "\nNotes\n\n| tt | 9.9999 | 99.9 | | | | | |\n")
    assert read_predicted(path, "tt")["f0_ghz"] == 2.0999
