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
    assert main(["netlist", "--out", str(tmp_path)]) == 0

    target = tmp_path / "lcosc_core.spice"
    out, err = capsys.readouterr()
    assert out == f"wrote {target}\n"
    assert err == ""
    assert [path.name for path in tmp_path.iterdir()] == ["lcosc_core.spice"]
    assert target.read_text() == (ROOT / "cells" / "lcosc_core.spice").read_text()
