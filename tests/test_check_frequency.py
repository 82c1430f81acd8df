# ------------------------------------------------------------------------------
# test_check_frequency.py : predicted f27 against the tc bench
# ------------------------------------------------------------------------------

import csv
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from dayvar import DayvarError
from dayvar.cli import main
from dayvar.invariants import check_frequency, predicted_f27, worst

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "check_frequency"

# Predicted f27 of the case: tt 2.0000, slow_hot 2.1000, fast_cold 1.9000 GHz


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def log(tree, corner) -> Path:
    return tree / "run" / "spec" / "tc" / corner / "command.log"


def bench(tree, **values):
    """Sets the f27_ghz line of each corner's log named, and tt's row of values.csv with it."""
    for corner, value in values.items():
        path = log(tree, corner)
        text, count = re.subn(r"(?m)^f27_ghz = .*$", f"f27_ghz = {value}", path.read_text())
        assert count == 1
        path.write_text(text)
        if corner == "tt":
            table = tree / "run" / "spec" / "values.csv"
            text, count = re.subn(r"(?m)^frequency,tt,[^,]*,", f"frequency,tt,{value},", table.read_text())
            assert count == 1
            table.write_text(text)


def run(tree, predicted="predicted.md"):
    return check_frequency(tree / predicted, tree / "run", tree / "limits.toml")


def errors(found) -> dict:
    return {row.corner: round(100 * row.error, 4) for row in found}

# ==============================================================================
# Limit
# ==============================================================================

def test_case_passes_at_2_9_percent(tree):
    found = run(tree)
    assert errors(found) == {"tt": 2.9, "slow_hot": -1.0, "fast_cold": 0.5}
    assert worst(found).corner == "tt"


@pytest.mark.parametrize("value, error", [("2.0602", "+3.01 %"), ("1.9398", "-3.01 %")])
def test_just_past_the_limit_fails(tree, capsys, value, error):
    bench(tree, tt=value)
    assert main(["check-frequency", "--predicted", str(tree / "predicted.md"), "--run", str(tree / "run"),
                 "--limits", str(tree / "limits.toml")]) == 2
    captured = capsys.readouterr()
    assert f"worst: tt, {error} against a limit of 3 %" in captured.out
    assert f"from the prediction at tt ({error})" in captured.err


def test_command_prints_every_corner(tree, capsys):
    assert main(["check-frequency", "--predicted", str(tree / "predicted.md"), "--run", str(tree / "run"),
                 "--limits", str(tree / "limits.toml")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split() for line in lines[1:4]] == [["tt", "2.0000", "2.05800", "+2.90"],
                                                    ["slow_hot", "2.1000", "2.07900", "-1.00"],
                                                    ["fast_cold", "1.9000", "1.90950", "+0.50"]]
    assert lines[4] == "worst: tt, +2.90 % against a limit of 3 %"


@pytest.mark.parametrize("slow_hot, fast_cold, named", [("2.142", "1.8525", "fast_cold"),
                                                        ("2.0475", "1.938", "slow_hot")])
def test_worst_corner_in_both_orders(tree, slow_hot, fast_cold, named):
    # +2 % against -2.5 %, then -2.5 % against +2 %
    bench(tree, tt="2.02", slow_hot=slow_hot, fast_cold=fast_cold)
    assert worst(run(tree)).corner == named

# ==============================================================================
# Inputs
# ==============================================================================

def test_missing_log_fails(tree):
    log(tree, "fast_cold").unlink()
    with pytest.raises(DayvarError, match=r"fast_cold/command\.log: cannot read the tc bench's log"):
        run(tree)


@pytest.mark.parametrize("line, message", [("f27_ghz = 2.0x", r"'2\.0x' is not a number"),
                                           ("f27_ghz = nan", r"'nan' is not a number"),
                                           ("f27_ghz = 1e999", r"not a finite frequency above zero"),
                                           ("f27_ghz = failed", r"'failed' is not a number")])
def test_garbled_value_fails(tree, line, message):
    path = log(tree, "slow_hot")
    path.write_text(path.read_text().replace("f27_ghz = 2.079", line))
    with pytest.raises(DayvarError, match=message):
        run(tree)


def test_two_values_in_one_log_fail(tree):
    path = log(tree, "slow_hot")
    path.write_text(path.read_text() + "f27_ghz = 2.079\n")
    with pytest.raises(DayvarError, match=r"slow_hot/command\.log: 2 lines 'f27_ghz = \.\.\.', expected one"):
        run(tree)


def test_log_without_value_fails(tree):
    path = log(tree, "tt")
    path.write_text(path.read_text().replace("f27_ghz = 2.058\n", ""))
    with pytest.raises(DayvarError, match=r"tt/command\.log: 0 lines 'f27_ghz = \.\.\.', expected one"):
        run(tree)


def test_predicted_without_column_fails(tree):
    with pytest.raises(DayvarError, match=r"the tap table has 0 columns 'f27 \(GHz\)', expected one"):
        run(tree, "predicted_without_f27.md")


@pytest.mark.parametrize("old, new, message", [
    ("| fast_cold | 1 | 0.7035 | 2.5326 | 1.9000 |", "| fast_cold | 1 | 0.7035 | 2.5326 | 1.9x |",
     r"fast_cold's f27 \(GHz\): '1\.9x' is not a number"),
    ("| fast_cold | 1 | 0.7035 | 2.5326 | 1.9000 |", "| fast_cold | 1 | 0.7035 | 2.5326 | 0 |",
     r"'0' is not a finite frequency above zero"),
    ("| fast_cold | 1 |", "| slow_hot | 1 |", r"a second row for slow_hot"),
    ("| fast_cold | 1 |", "| ff_cold | 1 |", r"the tap table lacks fast_cold and has ff_cold"),
    ("## 7 Taps", "## 7 Tap picks", r"0 sections '## 7 Taps', expected one"),
    ("| tt | 4 | 0.7585 | 2.5030 | 2.0000 |", "| tt | 4 | 0.7585 | 2.0000 |", r"11 cells for 12 columns"),
])
def test_garbled_predicted_fails(tree, old, new, message):
    path = tree / "predicted.md"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(DayvarError, match=message):
        run(tree)


def test_values_disagreeing_with_tt_log_fails(tree):
    table = tree / "run" / "spec" / "values.csv"
    table.write_text(table.read_text().replace("frequency,tt,2.058,", "frequency,tt,2.059,"))
    with pytest.raises(DayvarError, match=r"frequency at tt is 2\.059 GHz, but .*tt/command\.log prints "
                                          r"f27_ghz = 2\.058"):
        run(tree)


@pytest.mark.parametrize("old, new, message", [
    ("frequency,tt,2.058,GHz,schematic\n", "", r"0 rows 'frequency' at tt, expected one"),
    ("frequency,tt,2.058,GHz,schematic\n", "frequency,tt,2.058,GHz,schematic\n" * 2,
     r"2 rows 'frequency' at tt, expected one"),
    ("row,where,value,", "row,corner,value,", r"the header does not hold the column where once"),
    ("frequency,tt,2.058,GHz,schematic", "frequency,tt,2.058", r"values\.csv:2: 3 fields for 5 columns"),
])
def test_garbled_values_fail(tree, old, new, message):
    table = tree / "run" / "spec" / "values.csv"
    table.write_text(table.read_text().replace(old, new))
    with pytest.raises(DayvarError, match=message):
        run(tree)


def test_missing_values_fail(tree):
    (tree / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(DayvarError, match=r"values\.csv: cannot read the specification values"):
        run(tree)

# ==============================================================================
# Committed prediction
# ==============================================================================

def test_tt_f27_by_hand():
    """tt's f27 in design/predicted.md from its nearest Taylor source run.
    Lossless, the run's tank holds C = 1 / (L w^2). Moving vbias from the
    source to the tap changes only the varactors, fingers x unit C / 2 in
    series, each read from tables/varactor_cv.csv at Vgb = Vcm - vbias and
    amplitude swing / 4; then f = 1 / (2 pi sqrt(L C))."""
    text = (ROOT / "design" / "predicted.md").read_text()
    row = next(line for line in text.split("## 7 Taps")[1].splitlines() if line.startswith("| tt |"))
    ratio = float(row.split("|")[3])
    henry = float(re.search(r"\| L \(modified Wheeler\) \| ([\d.]+) nH \|", text)[1]) * 1e-9
    fingers = tomllib.loads((ROOT / "design" / "sizes.toml").read_text())["varactor"]["fingers"]

    lines = (ROOT / "design" / "taylor.csv").read_text().splitlines()[1:]
    runs = [run for run in csv.DictReader(lines) if run["corner"] == "tt" and run["temp_c"] == "27"]
    bias = ratio * float(runs[0]["vdd_v"])
    source = min(runs, key=lambda run: abs(float(run["source_v"]) - bias))
    f_run = float(source["f_ghz"]) * 1e9
    vcm, amplitude = float(source["vcm_v"]), float(source["swing_vpp"]) / 4

    table = [line for line in (ROOT / "tables" / "varactor_cv.csv").read_text().splitlines()
             if not line.startswith("#")]
    curve = sorted((float(point["vgb_v"]), point) for point in csv.DictReader(table)
                   if point["process"] == "tt" and point["temp_c"] == "27")
    assert 0.5 < amplitude < 0.7

    def unit_ff(vgb):
        (v1, p1), (v2, p2) = next(pair for pair in zip(curve, curve[1:]) if pair[0][0] <= vgb <= pair[1][0])
        at = {column: float(p1[column]) + (vgb - v1) / (v2 - v1) * (float(p2[column]) - float(p1[column]))
              for column in ("c_a500_ff", "c_a700_ff")}
        return at["c_a500_ff"] + (amplitude - 0.5) / 0.2 * (at["c_a700_ff"] - at["c_a500_ff"])

    c_tank = 1 / (henry * (2 * math.pi * f_run) ** 2)
    change = fingers / 2 * (unit_ff(vcm - bias) - unit_ff(vcm - float(source["source_v"]))) * 1e-15
    by_hand = 1 / (2 * math.pi * math.sqrt(henry * (c_tank + change))) / 1e9

    assert predicted_f27(ROOT / "design" / "predicted.md")["tt"] == pytest.approx(by_hand, rel=2e-4)

# ==============================================================================
# Tap code
# ==============================================================================

def test_bench_at_another_tap_fails(tree):
    path = log(tree, "slow_hot")
    path.write_text(path.read_text().replace("tap_code = 7", "tap_code = 6"))

    with pytest.raises(DayvarError, match="ran tap 6 at slow_hot"):
        run(tree)


@pytest.mark.parametrize("line", ["", "tap_code = 8", "tap_code = 4\ntap_code = 4"])
def test_missing_or_garbled_tap_code_fails(tree, line):
    path = log(tree, "tt")
    path.write_text(path.read_text().replace("tap_code = 4", line))

    with pytest.raises(DayvarError, match="tap_code|tap code"):
        run(tree)
