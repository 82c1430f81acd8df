# ------------------------------------------------------------------------------
# test_check.py : wrong-region test of the committed design
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dayvar.check import Window, WrongRegion, region_test, window
from dayvar.cli import main
from dayvar.tables import read_table
from dayvar.taylor import Taylor

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def taylor(equivalent, required):
    return Taylor(2.5, -150.0, -0.3, 0.5, 0.005, required, required, equivalent, 0.0, equivalent)

# ==============================================================================
# Window and region
# ==============================================================================

def test_window_hand_interpolation():
    # tt at 0.6 V: halfway between the 0.5 and 0.7 V rows of tables/window.csv
    rows = read_table(ROOT / "tables" / "window.csv", "window")
    at = {float(row["amplitude_v"]): row for row in rows if row["corner"] == "tt"}
    found = window(rows, "tt", 0.6)
    assert found.low == pytest.approx((at[0.5]["eq_tc_min_ppm_k"] + at[0.7]["eq_tc_min_ppm_k"]) / 2)
    assert found.high == pytest.approx((at[0.5]["eq_tc_max_ppm_k"] + at[0.7]["eq_tc_max_ppm_k"]) / 2)
    assert window(rows, "tt", 0.9).low == at[0.7]["eq_tc_min_ppm_k"]


def test_window_margin():
    span = Window("tt", 0.6, -800.0, 1400.0)
    assert span.margin(-560.0) == pytest.approx(0.3)
    assert span.margin(700.0) == pytest.approx(0.5)
    assert span.holds(-800.0) and not span.holds(-800.1) and not span.holds(1400.1)


@pytest.mark.parametrize("equivalent, required, passes", [
    (-600.0, -600.0, True),
    (+600.0, -600.0, False),    # wrong sign
    (-19.9, -600.0, False),     # flat where a negative TC is needed
    (-20.1, -600.0, True),
    (-600.0, +600.0, False),
])
def test_region(equivalent, required, passes):
    if passes:
        region_test("tt", 3, 0.76, 3.3, taylor(equivalent, required))
    else:
        with pytest.raises(WrongRegion, match=r"TC region of the varactors .* needs a (negative|positive)"):
            region_test("tt", 3, 0.76, 3.3, taylor(equivalent, required))


@pytest.mark.parametrize("ratio, passes", [(0.1, True), (0.0999, False), (0.9, True), (0.9001, False)])
def test_reach_edges(ratio, passes):
    if passes:
        region_test("tt", 3, ratio, 3.3, taylor(-600.0, -600.0))
    else:
        with pytest.raises(WrongRegion, match="outside the divider's reach"):
            region_test("tt", 3, ratio, 3.3, taylor(-600.0, -600.0))


def test_outside_the_window():
    span = Window("tt", 0.6, -800.0, 1400.0)
    region_test("tt", 3, 0.76, 3.3, taylor(-800.0, -800.0), span=span)
    with pytest.raises(WrongRegion, match="outside the -800 to \\+1400 ppm/K"):
        region_test("tt", 3, 0.76, 3.3, taylor(-801.0, -800.0), span=span)

# ==============================================================================
# Committed design and copies of it
# ==============================================================================

def test_committed_design_passes(capsys):
    assert main(["check"]) == 0
    assert "every corner's tap lies in the region" in capsys.readouterr().out


def design_copy(tmp_path):
    folder = tmp_path / "design"
    shutil.copytree(ROOT / "design", folder)
    return folder


def test_moved_tap_is_refused(tmp_path, capsys):
    folder = design_copy(tmp_path)
    sizes = folder / "sizes.toml"
    text = sizes.read_text()
    default = re.search(r"^default\s*=\s*(\d)", text, re.M).group(1)
    text = re.sub(rf"^tap{default}(\s*)= \S+", rf"tap{default}\1= 0.3", text, flags=re.M)
    # Keep the taps rising so that the reader takes the file
    for code in range(int(default)):
        text = re.sub(rf"^tap{code}(\s*)= \S+", rf"tap{code}\1= {0.1 + 0.02 * code:.2f}", text, flags=re.M)
    sizes.write_text(text)
    assert main(["check", "--sizes", str(sizes)]) == 2
    assert "positive TC region of the varactors" in capsys.readouterr().err


def test_tap_table_must_match_the_divider(tmp_path, capsys):
    folder = design_copy(tmp_path)
    taps = folder / "taps.csv"
    lines = taps.read_text().splitlines()
    fields = lines[-1].split(",")
    fields[1] = f"{float(fields[1]) - 0.001:.4f}"
    lines[-1] = ",".join(fields)
    taps.write_text("\n".join(lines) + "\n")
    assert main(["check", "--sizes", str(folder / "sizes.toml")]) == 2
    assert "tap 7 is" in capsys.readouterr().err


@pytest.mark.parametrize("name, damage, message", [
    ("taps.csv",   None,             "cannot read the tap table"),
    ("taylor.csv", None,             "cannot read the Taylor sources"),
    ("taylor.csv", (",2.0", ",2.O"),  "not a number"),
    ("taps.csv",   (",0.6", ",0.6.0"), "not a number"),
])
def test_missing_or_garbled_design_files(tmp_path, capsys, name, damage, message):
    folder = design_copy(tmp_path)
    target = folder / name
    if damage is None:
        target.unlink()
    else:
        lines = target.read_text().splitlines()
        lines[2] = lines[2].replace(*damage, 1)
        target.write_text("\n".join(lines) + "\n")
    assert main(["check", "--sizes", str(folder / "sizes.toml")]) == 2
    assert message in capsys.readouterr().err


def test_missing_table(tmp_path, capsys):
    tables = tmp_path / "tables"
    tables.mkdir()
    shutil.copy(ROOT / "tables" / "varactor_cv.csv", tables)
    assert main(["check", "--tables", str(tables)]) == 2
    assert "window.csv" in capsys.readouterr().err


def test_divider_region_fault(tmp_path):
    """The planted divider_region patch, applied to a copy, is refused."""
    copy = tmp_path / "copy"
    for part in ("dayvar", "design", "tables", "signoff", "specs", "templates", "models"):
        shutil.copytree(ROOT / part, copy / part)
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "divider_region.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    found = subprocess.run([sys.executable, "-m", "dayvar", "check"], cwd=copy, capture_output=True, text=True)
    assert found.returncode == 2
    assert "TC region of the varactors" in found.stderr
    clean = subprocess.run([sys.executable, "-m", "dayvar", "check"], cwd=ROOT, capture_output=True, text=True)
    assert clean.returncode == 0, clean.stderr
