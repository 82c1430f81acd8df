# ------------------------------------------------------------------------------
# test_reference.py : Taylor step against the direct reference
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dayvar import DayvarError
from dayvar.cli import main
from dayvar.reference import AGREEMENT, Agreement, direct_zero, interpolated, read_reference

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reference"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)

# ==============================================================================
# Zero-slope bias
# ==============================================================================

def test_zero_of_two_taps():
    # +10 at 2.50 V and -20 at 2.53 V: zero a third of the way, 2.51 V
    assert direct_zero([(2.53, -20.0), (2.50, 10.0)], 2.51) == pytest.approx(2.51)


def test_zero_of_three_taps():
    # s = -1000 (b - 2.5) - 2000 (b - 2.5)^2 has its zero at 2.5 V and 2.0 V
    points = [(bias, -1000 * (bias - 2.5) - 2000 * (bias - 2.5) ** 2) for bias in (2.47, 2.50, 2.53)]
    assert direct_zero(points, 2.52) == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("points, message", [
    ([(2.50, 10.0)], "two taps or more"),
    ([(2.50, 10.0), (2.53, 10.0)], "same slope"),
    ([(2.50, 50.0), (2.53, 40.0)], "no zero-slope bias within"),
])
def test_zero_refusals(points, message):
    with pytest.raises(DayvarError, match=message):
        direct_zero(points, 2.51)


@pytest.mark.parametrize("past, taken", [(0.019, True), (0.021, False)])
def test_zero_past_the_taps(past, taken):
    # +20 ppm/K at the upper tap, falling so that the zero lies past it
    upper = 2.53
    points = [(2.50, 20.0 + 20.0 * 0.03 / past), (upper, 20.0)]
    if taken:
        assert direct_zero(points, upper) == pytest.approx(upper + past)
    else:
        with pytest.raises(DayvarError, match="no zero-slope bias within"):
            direct_zero(points, upper)


def test_interpolated_runs():
    taps = {0: (2.0, {t: (2.0e9, 1.2, 2.4) for t in (-20, 27, 120)}),
            1: (2.1, {t: (2.1e9, 1.3, 2.6) for t in (-20, 27, 120)}),
            2: (3.0, {t: (9.9e9, 9.9, 9.9) for t in (-20, 27, 120)})}
    found = interpolated(taps, 2.025)
    assert found[27] == pytest.approx((2.025e9, 1.225, 2.45))

# ==============================================================================
# Agreement
# ==============================================================================

def agreement(direct, required):
    return Agreement("tt", 3, 2.52, direct, required, 6.0, 6.0)


@pytest.mark.parametrize("direct, required, agrees", [
    (-600.0, -600.0 * (1 + AGREEMENT) + 0.01, True),
    (-600.0, -600.0 * (1 + AGREEMENT) - 0.01, False),
    (-600.0, -600.0 * (1 - AGREEMENT) - 0.01, True),
    (-600.0, -600.0 * (1 - AGREEMENT) + 0.01, False),
    (-600.0, +600.0, False),
    (+600.0, -600.0, False),
])
def test_agreement_limits(direct, required, agrees):
    assert agreement(direct, required).agrees is agrees

# ==============================================================================
# Recorded reference
# ==============================================================================

@pytest.mark.parametrize("name, message", [
    ("missing.csv",     "cannot read"),
    ("no_header.csv",   "first line"),
    ("garbled.csv",     "not a number"),
    ("unsettled.csv",   "did not settle"),
    ("no_hot_run.csv",  "no run at 120 C"),
    ("no_code.csv",     "a tap code"),
])
def test_bad_reference_files(name, message):
    with pytest.raises(DayvarError, match=message):
        read_reference(CASES / name)


def test_invariant_on_the_committed_design(capsys):
    """Taylor requirement against the recorded direct reference: same sign and
    within 20 % at every corner, box TC at the default tap within 5 ppm/K."""
    assert main(["check-taylor"]) == 0
    assert "agrees with the direct reference" in capsys.readouterr().out


def test_tc_sign_fault(tmp_path):
    """The planted tc_sign patch, applied to a copy, fails the invariant."""
    copy = tmp_path / "copy"
    for part in ("dayvar", "design", "tables", "signoff", "specs"):
        shutil.copytree(ROOT / part, copy / part)
    (copy / "doc" / "runs").mkdir(parents=True)
    shutil.copy(ROOT / "doc" / "runs" / "reference.csv", copy / "doc" / "runs")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "tc_sign.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    found = subprocess.run([sys.executable, "-m", "dayvar", "check-taylor"], cwd=copy, capture_output=True,
                           text=True)
    assert found.returncode == 2
    assert "differs in sign" in found.stderr
