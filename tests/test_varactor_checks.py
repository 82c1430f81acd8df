# ------------------------------------------------------------------------------
# test_varactor_checks.py : varactor table against second methods
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from dayvar import ngspice
from dayvar.characterise import VARACTOR_L_UM, VARACTOR_W_UM
from dayvar.ngspice import Corner, Run
from dayvar.regions import label_points
from dayvar.tables import read_table

ROOT  = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tables" / "varactor_cv.csv"

EPSILON_0    = 8.8541878128e-12
EPSILON_OX   = 3.9
FREQUENCY_HZ = 2.1e9


@pytest.fixture(scope="module")
def rows():
    return read_table(TABLE, "varactor_cv")


def table_value(rows, temperature, vgb, column):
    found = [row[column] for row in rows
             if row["process"] == "tt" and row["temp_c"] == str(temperature) and float(row["vgb_v"]) == vgb]
    assert len(found) == 1
    return found[0]


def deck(temperature, source, analysis):
    lines = ["* varactor unit, second check", *ngspice.model_lines(Corner("tt")),
             f".temp {temperature}", f"vg g 0 {source}",
             f"xmv 0 g 0 0 sg13_hv_pmos w={VARACTOR_W_UM}u l={VARACTOR_L_UM}u ng=1",
             ".control", "set numdgt=10", *analysis, ".endc", ".end"]
    return "\n".join(lines) + "\n"

# ==============================================================================
# Strong inversion against the oxide capacitance
# ==============================================================================

def pmos_oxide_thickness():
    models = ngspice.kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_parm.lib"
    text = models.read_text()
    block = text[text.index("sg13g2_hv_pmos_psp"):]
    return float(re.search(r"toxo\s*=\s*'([0-9.eE+-]+)\*", block)[1])


def test_strong_inversion_against_oxide(rows):
    tox = pmos_oxide_thickness()
    assert 5e-9 < tox < 10e-9

    # Cox W L of the drawn gate: 3.9 e0 / tox times 10 um x 1 um
    hand_ff = EPSILON_OX * EPSILON_0 / tox * VARACTOR_W_UM * 1e-6 * VARACTOR_L_UM * 1e-6 * 1e15
    table_ff = table_value(rows, 27, -3.0, "c_ff")
    print(f"strong inversion: table {table_ff:.4g} fF, oxide {hand_ff:.4g} fF, "
          f"{100 * (table_ff / hand_ff - 1):+.1f} %")
    assert abs(table_ff / hand_ff - 1) <= 0.10

# ==============================================================================
# Table TC against a finite difference of two fresh decks
# ==============================================================================

@pytest.mark.parametrize("vgb", [-2.0, 0.3])
def test_tc_against_finite_difference(rows, vgb, tmp_path):
    step = 5
    analysis = ["ac lin 1 2.1e9 2.1e9", f"let cvar = -imag(i(vg))/(2*pi*{FREQUENCY_HZ:g})", "print cvar"]
    jobs = [Run(tmp_path / f"t{temperature}", deck(temperature, f"dc {vgb} ac 1", analysis), temperature)
            for temperature in (27 - step, 27 + step)]
    cold, hot = (ngspice.printed(log, "cvar", 1, job.folder)[0]
                 for job, log in zip(jobs, ngspice.run_all(jobs, 2)))
    difference = (hot - cold) / (2 * step) / ((hot + cold) / 2) * 1e6

    table = {point.vgb: point.tc for point in label_points(rows, "tt", 0.0)}[vgb]
    print(f"TC at {vgb:+.2f} V: table {table:.2f} ppm/K, finite difference {difference:.2f} ppm/K")
    assert math.copysign(1, table) == math.copysign(1, difference)
    assert abs(difference / table - 1) <= 0.02

# ==============================================================================
# First-harmonic C against a large-signal transient
# ==============================================================================

def test_describing_c_against_transient(rows, tmp_path):
    vgb, amplitude = -1.0, 0.5
    period = 1 / FREQUENCY_HZ

    # Fundamental of the gate current in phase with dv/dt, over two whole periods
    analysis = [f"tran {period / 2000:.6g} {4 * period:.6g} {2 * period:.6g} {period / 2000:.6g}",
                "linearize",
                f"let quadrature = -i(vg)*cos(2*pi*{FREQUENCY_HZ:g}*time)",
                f"let cdf = 2*mean(quadrature)/({amplitude}*2*pi*{FREQUENCY_HZ:g})",
                "print cdf"]
    source = f"dc {vgb} sin({vgb} {amplitude} {FREQUENCY_HZ:g})"
    job = Run(tmp_path / "transient", deck(27, source, analysis), 27)
    transient_ff = ngspice.printed(ngspice.run(job), "cdf", 1, job.folder)[0] * 1e15

    table_ff = table_value(rows, 27, vgb, "c_a500_ff")
    small_ff = table_value(rows, 27, vgb, "c_ff")
    print(f"first harmonic at {vgb} V, {amplitude} V: table {table_ff:.4g} fF, "
          f"transient {transient_ff:.4g} fF, small signal {small_ff:.4g} fF")
    assert abs(transient_ff / table_ff - 1) <= 0.01
    # The swing must matter here, or the check proves nothing
    assert abs(small_ff / table_ff - 1) > 0.03
