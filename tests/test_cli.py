# ------------------------------------------------------------------------------
# test_cli.py : dayvar command line, spec and netlist
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from dayvar.cli import main

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)

# ==============================================================================
# spec
# ==============================================================================

def test_spec_committed(capsys):
    assert main(["spec", "specs/lcosc.toml"]) == 0

    out, err = capsys.readouterr()
    assert out.startswith("specs/lcosc.toml: lcosc on ihp-sg13g2, ")
    assert err == ""


def test_spec_wrong_kit(capsys):
    path = "tests/cases/spec/wrong_kit.toml"
    assert main(["spec", path]) == 2

    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith(f"dayvar: {path}: ")
    assert "'nokit' is not supported" in err


def test_spec_missing_file(capsys):
    path = "tests/cases/spec/absent.toml"
    assert not Path(path).exists()
    assert main(["spec", path]) == 2

    out, err = capsys.readouterr()
    assert out == ""
    assert err == f"dayvar: {path}: spec file not found\n"

# ==============================================================================
# netlist
# ==============================================================================

def test_netlist_garbled_sizes(capsys, tmp_path):
    path = "tests/cases/sizes/garbled.toml"
    out_dir = tmp_path / "cells"
    assert main(["netlist", "--sizes", path, "--out", str(out_dir)]) == 2

    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith(f"dayvar: {path}: not valid TOML")
    assert list(tmp_path.iterdir()) == []


def test_netlist_committed(capsys, tmp_path):
    cells, models = tmp_path / "cells", tmp_path / "models"
    assert main(["netlist", "--out", str(cells), "--models", str(models)]) == 0

    out, err = capsys.readouterr()
    written = [cells / "lcosc_core.spice", cells / "divider.spice", cells / "selector.spice",
               cells / "lcosc.spice", models / "inductor2.spice"]
    assert out == "".join(f"wrote {path}\n" for path in written)
    assert err == ""
    assert sorted(path.name for path in cells.iterdir()) == ["divider.spice", "lcosc.spice", "lcosc_core.spice",
                                                            "selector.spice"]
    for path in written:
        assert path.read_text() == (ROOT / path.parent.name / path.name).read_text()

# ==============================================================================
# characterise, compare-tables and regions
# ==============================================================================

def test_characterise_missing_core(capsys, tmp_path):
    assert main(["characterise", "--core", "cells/absent.spice", "--out", str(tmp_path / "tables"),
                 "--scratch", str(tmp_path / "runs")]) == 2

    out, err = capsys.readouterr()
    assert "absent.spice: core netlist not found" in err
    assert not (tmp_path / "tables").exists()


def test_characterise_limits_without_corners(capsys, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    assert main(["characterise", "--limits", str(limits), "--out", str(tmp_path / "tables"),
                 "--scratch", str(tmp_path / "runs")]) == 2

    out, err = capsys.readouterr()
    assert "no [[corner]] entries" in err


def test_characterise_without_kit(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["characterise", "--out", str(tmp_path / "tables"),
                 "--scratch", str(tmp_path / "runs"), "--jobs", "1"]) == 2

    out, err = capsys.readouterr()
    assert "the kit's ngspice set-up is missing" in err


def test_compare_tables_committed(capsys):
    assert main(["compare-tables", "tables", "tables"]) == 0
    assert "agrees with tables" in capsys.readouterr().out


def test_compare_tables_changed(capsys, tmp_path):
    for path in Path("tables").glob("*.csv"):
        (tmp_path / path.name).write_text(path.read_text())
    table = tmp_path / "varactor_cv.csv"
    lines = table.read_text().splitlines()
    fields = lines[2].split(",")
    fields[3] = f"{float(fields[3]) * 1.001:.6g}"
    lines[2] = ",".join(fields)
    table.write_text("\n".join(lines) + "\n")

    assert main(["compare-tables", "tables", str(tmp_path)]) == 2
    out, err = capsys.readouterr()
    assert "c_ff differs on 1 rows, worst at line 3" in err


def test_compare_tables_missing(capsys, tmp_path):
    assert main(["compare-tables", "tables", str(tmp_path)]) == 2
    assert "varactor_cv.csv: table not found" in capsys.readouterr().err


def test_regions_tt(capsys):
    assert main(["regions", "--process", "tt"]) == 0
    out = capsys.readouterr().out.splitlines()
    labels = [line.split()[0] for line in out[2:]]
    assert labels[0] == "negative" and "positive" in labels


def test_regions_unknown_amplitude(capsys):
    assert main(["regions", "--amplitude", "0.4"]) == 2
    assert "no column for an amplitude of 0.4 V" in capsys.readouterr().err


@pytest.mark.parametrize("idd, live", [(0.49, False), (0.51, True)])
def test_core_common_mode_live(idd, live):
    from dayvar import DayvarError
    from dayvar.characterise import LIVE_IDD_MA, core_common_mode

    assert LIVE_IDD_MA == 0.5
    log = f"vcm = 9.1e-01\nidd_ma = {idd}\n"
    if live:
        assert core_common_mode(log, "case") == 0.91
    else:
        with pytest.raises(DayvarError, match="reference is dead"):
            core_common_mode(log, "case")
