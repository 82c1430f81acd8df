# ------------------------------------------------------------------------------
# test_gmid_checks.py : gm/ID tables against a second simulation
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from dayvar import ngspice
from dayvar.ngspice import Corner, Run
from dayvar.tables import read_table

ROOT = Path(__file__).resolve().parents[1]

# The table's finger, at a tenth of its frequency. ID is not quite
# proportional to W, so a wider finger would differ by about 2 %.
WIDTH_UM     = 5.0
FREQUENCY_HZ = 2.1e8
LENGTH_UM    = 1.0
VGS_V        = 1.0
VDS_V        = 1.65
STEP_V       = 0.01


def deck(device, vgs, vds, analysis):
    sign = 1 if device == "nmos" else -1
    lines = ["* gm/ID second check", *ngspice.model_lines(Corner("tt")), ".temp 27",
             f"vd d 0 dc {sign * vds} ac 0", f"vg g 0 dc {sign * vgs} ac 0",
             f"xm d g 0 0 sg13_hv_{device} w={WIDTH_UM}u l={LENGTH_UM}u ng=1",
             ".control", "set numdgt=10", *analysis, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def current(device, vgs, vds, folder):
    analysis = ["op", f"print @n.xm.nsg13_hv_{device}[ids]"]
    log = ngspice.run(Run(folder, deck(device, vgs, vds, analysis), 27))
    return abs(ngspice.printed(log, f"@n.xm.nsg13_hv_{device}[ids]", 1, folder)[0])


def capacitances(device, folder):
    omega = f"(2*pi*{FREQUENCY_HZ:g})"
    analysis = ["alter @vg[acmag] = 1", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                f"let cgg = -imag(i(vg))/{omega}", "print cgg",
                "alter @vg[acmag] = 0", "alter @vd[acmag] = 1",
                f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                f"let cgd = imag(i(vg))/{omega}", f"let cdd = -imag(i(vd))/{omega}", "print cgd cdd"]
    log = ngspice.run(Run(folder, deck(device, VGS_V, VDS_V, analysis), 27))
    return {name: ngspice.printed(log, name, 1, folder)[0] for name in ("cgg", "cgd", "cdd")}


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gmid_point(device, tmp_path):
    rows = read_table(ROOT / "tables" / f"gmid_{device}.csv", f"gmid_{device}")
    row, = [row for row in rows if row["process"] == "tt" and row["temp_c"] == "27"
            and float(row["l_um"]) == LENGTH_UM and float(row["vgs_v"]) == VGS_V]

    middle = current(device, VGS_V, VDS_V, tmp_path / "middle")
    gm = (current(device, VGS_V + STEP_V, VDS_V, tmp_path / "gate_up")
          - current(device, VGS_V - STEP_V, VDS_V, tmp_path / "gate_down")) / (2 * STEP_V)
    gds = (current(device, VGS_V, VDS_V + STEP_V, tmp_path / "drain_up")
           - current(device, VGS_V, VDS_V - STEP_V, tmp_path / "drain_down")) / (2 * STEP_V)
    caps = capacitances(device, tmp_path / "ac")

    second = {
        "id_w_ua_um":  middle / WIDTH_UM * 1e6,
        "gm_id_s_a":   gm / middle,
        "gds_w_us_um": gds / WIDTH_UM * 1e6,
        "cgg_w_ff_um": caps["cgg"] / WIDTH_UM * 1e15,
        "cgd_w_ff_um": caps["cgd"] / WIDTH_UM * 1e15,
        "cdd_w_ff_um": caps["cdd"] / WIDTH_UM * 1e15,
    }
    for column, value in second.items():
        print(f"{device} {column}: table {row[column]:.5g}, second {value:.5g}")
    for column, value in second.items():
        assert abs(value / row[column] - 1) <= 0.02, column
