# ------------------------------------------------------------------------------
# test_oxide.py : netlist flattening and the gate-oxide limit
# ------------------------------------------------------------------------------

import argparse

import pytest

from dayvar import ROOT, DayvarError
from dayvar.oxide import (Case, Device, add_command, cases_of, command_oxide, flatten, judge, oxide_deck,
                          read_op, stresses, tap_levels, worst_rows)

CASES   = ROOT / "tests" / "cases" / "oxide"
LIBRARY = CASES / "library"
TYPICAL = Case("tt", 27.0, 0)

# One NMOS whose gate is on an inner net, as in the op files
NMOS = Device("xdut.xm1", "sg13_hv_nmos", drain="out", gate="xdut.gate", source="vss", bulk="vss")


def device(name, gate, source, drain="out", bulk="0"):
    return Device(name, "sg13_hv_nmos", drain=drain, gate=gate, source=source, bulk=bulk)


def parse(argv):
    parser = argparse.ArgumentParser(prog="dayvar")
    add_command(parser.add_subparsers(dest="command", required=True))
    return parser.parse_args(argv)

# ==============================================================================
# Flattening
# ==============================================================================

def test_two_levels_flatten_to_hierarchical_nets():
    devices, top, pulled = flatten(CASES / "two_level.spice", "two_level", [LIBRARY])

    nets = {item.name: (item.model, item.drain, item.gate, item.source, item.bulk) for item in devices}
    assert nets == {
        "xdut.xa.x1.xmp": ("sg13_hv_pmos", "xdut.xa.mid", "tap0", "vdd", "vdd"),
        "xdut.xa.x1.xmn": ("sg13_hv_nmos", "xdut.xa.mid", "tap0", "vss", "vss"),
        "xdut.xa.x2.xmp": ("sg13_hv_pmos", "xdut.inner", "xdut.xa.mid", "vdd", "vdd"),
        "xdut.xa.x2.xmn": ("sg13_hv_nmos", "xdut.inner", "xdut.xa.mid", "vss", "vss"),
        "xdut.xb.x1.xmp": ("sg13_hv_pmos", "xdut.xb.mid", "xdut.inner", "vdd", "vdd"),
        "xdut.xb.x1.xmn": ("sg13_hv_nmos", "xdut.xb.mid", "xdut.inner", "0", "0"),
        "xdut.xb.x2.xmp": ("sg13_hv_pmos", "outp", "xdut.xb.mid", "vdd", "vdd"),
        "xdut.xb.x2.xmn": ("sg13_hv_nmos", "outp", "xdut.xb.mid", "0", "0"),
        "xdut.xc.xm1":    ("sg13_hv_pmos", "outn", "xdut.xc.gate", "tap2", "tap2"),
        "xdut.xm3":       ("sg13_lv_nmos", "outn", "tap1", "0", "vss"),
    }
    assert top.ports == ("vdd", "vss", "outp", "outn", "tap0", "tap1", "tap2")
    # inverter.spice comes through .include, leaf.spice from the library
    assert pulled == [(LIBRARY / "leaf.spice").resolve()]


def test_library_subcircuit_needs_the_library():
    with pytest.raises(DayvarError, match="instance of unknown subcircuit leaf"):
        flatten(CASES / "two_level.spice", "two_level")


def test_unknown_subcircuit_fails():
    with pytest.raises(DayvarError, match=r"unknown.spice:7: instance of unknown subcircuit nosuchcell"):
        flatten(CASES / "unknown.spice", "unknown", [LIBRARY])


def test_unknown_top_fails():
    with pytest.raises(DayvarError, match="instance of unknown subcircuit lcosc"):
        flatten(CASES / "two_level.spice", "lcosc", [LIBRARY])


@pytest.mark.parametrize("name, reason", [
    ("short_mos",       r"short_mos.spice:6: xm1 has 3 nodes, a sg13_hv_nmos has 4"),
    ("bad_element",     r"bad_element.spice:7: element rload has too few fields"),
    ("missing_include", r"no_such_file.spice: netlist not found"),
])
def test_unreadable_netlist_fails(name, reason):
    with pytest.raises(DayvarError, match=reason):
        flatten(CASES / f"{name}.spice", name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DayvarError, match="netlist not found"):
        flatten(tmp_path / "absent.spice", "absent")


def test_wrapper_finds_every_core_device():
    devices, _, _ = flatten(CASES / "core_wrapper.spice", "core_wrapper", [ROOT / "cells", ROOT / "models"])

    lines = (ROOT / "cells" / "lcosc_core.spice").read_text().splitlines()
    expected = [line.split()[0] for line in lines if line.startswith("x") and " sg13_hv_" in line]
    assert [item.name for item in devices] == [f"xdut.xcore.{name}" for name in expected]

# ==============================================================================
# Cases and decks
# ==============================================================================

def test_tap_codes():
    assert tap_levels(0) == {"tap0": 0.0, "tap1": 0.0, "tap2": 0.0}
    assert tap_levels(5) == {"tap0": 3.3, "tap1": 0.0, "tap2": 3.3}


def test_cases_cover_processes_temperatures_and_codes():
    cases = cases_of(ROOT / "signoff" / "lcosc.limits.toml", (-20, 120))

    assert len(cases) == 5 * 2 * 8
    assert {case.process for case in cases} == {"tt", "ss", "ff", "sf", "fs"}
    assert {(case.temperature, case.code) for case in cases} == {(t, c) for t in (-20, 120) for c in range(8)}


def test_wrong_kit_fails():
    with pytest.raises(DayvarError, match="kit 'nokit' is not ihp-sg13g2"):
        cases_of(CASES / "corners_nokit.toml", (27,))


def test_deck_drives_the_top_ports():
    _, top, pulled = flatten(CASES / "two_level.spice", "two_level", [LIBRARY])
    deck = oxide_deck(Case("ss", 120.0, 6, "wcs", "wcs"), 3.6, CASES / "two_level.spice", pulled, top)

    assert ".temp 120" in deck
    assert "cornerMOShv.lib mos_ss" in deck and "cornerRES.lib res_wcs" in deck
    assert f".include {(LIBRARY / 'leaf.spice').resolve()}" in deck
    for line in ("vdd vdd 0 3.6", "vtap0 tap0 0 0", "vtap1 tap1 0 3.3", "vtap2 tap2 0 3.3",
                 "xdut vdd vss outp outn tap0 tap1 tap2 two_level"):
        assert line in deck.splitlines()


def test_deck_refuses_other_ports():
    _, top, pulled = flatten(CASES / "inverter.spice", "inverter")
    with pytest.raises(DayvarError, match="inverter must have the ports vdd vss outp outn tap0 tap1 tap2"):
        oxide_deck(TYPICAL, 3.6, CASES / "inverter.spice", pulled, top)

# ==============================================================================
# Operating points and the limit
# ==============================================================================

def test_just_past_the_limit_fails():
    rows = worst_rows(stresses([NMOS], read_op(CASES / "op_over.txt"), TYPICAL, "op_over.txt"))

    assert (rows[0].device.name, rows[0].pair, rows[0].voltage) == ("xdut.xm1", "g-s", pytest.approx(3.301))
    with pytest.raises(DayvarError) as caught:
        judge(rows)
    assert "xdut.xm1 sees 3.3010 V across g-s at tt, 27 C, code 0, over the 3.3 V limit" in str(caught.value)


def test_at_the_limit_passes():
    # 3.6 V on the gate and 0.3 V on the source differ by a hair over 3.3 in floating point
    rows = worst_rows(stresses([NMOS], read_op(CASES / "op_at_limit.txt"), TYPICAL, "op_at_limit.txt"))

    assert rows[0].voltage == pytest.approx(3.3)
    assert not rows[0].over
    judge(rows)


@pytest.mark.parametrize("first, second", [(2.9, 2.1), (2.1, 2.9)])
def test_worst_device_in_either_order(first, second):
    devices = [device("xdut.xm1", "g1", "vss"), device("xdut.xm2", "g2", "vss")]
    voltages = {"g1": first, "g2": second, "vss": 0.0, "out": 0.5}

    rows = worst_rows(stresses(devices, voltages, TYPICAL, "op"))

    assert rows[0].device.name == ("xdut.xm1" if first > second else "xdut.xm2")
    assert rows[0].voltage == max(first, second)


@pytest.mark.parametrize("low, high", [(0, 1), (1, 0)])
def test_worst_case_in_either_order(low, high):
    cases = [Case("tt", -20.0, 0), Case("tt", 120.0, 3)]
    levels = {low: 2.0, high: 2.5}
    found = []
    for index, case in enumerate(cases):
        found += stresses([NMOS], {"xdut.gate": levels[index], "vss": 0.0, "out": 0.0}, case, "op")

    worst = worst_rows(found)[0]

    assert worst.case == cases[high]
    assert worst.voltage == 2.5


@pytest.mark.parametrize("gate, drain, bulk, pair", [
    (1.0, 3.5, 0.0, "g-d"),
    (1.0, 0.0, 3.5, "g-b"),
    (3.5, 1.0, 1.0, "g-s"),
])
def test_worst_pair(gate, drain, bulk, pair):
    voltages = {"xdut.gate": gate, "out": drain, "xdut.well": bulk, "vss": 0.0}
    item = Device("xdut.xm1", "sg13_hv_nmos", drain="out", gate="xdut.gate", source="vss", bulk="xdut.well")

    assert worst_rows(stresses([item], voltages, TYPICAL, "op"))[0].pair == pair


@pytest.mark.parametrize("name, reason", [
    ("op_absent.txt",       "operating point not found"),
    ("op_garbled.txt",      r"op_garbled.txt:4: cannot read 'Index   xdut.gate'"),
    ("op_truncated.txt",    r"op_truncated.txt:4: cannot read 'xdut.gate ='"),
    ("op_word.txt",         r"op_word.txt:4: cannot read 'xdut.gate = nan'"),
    ("op_empty.txt",        "the operating point is empty"),
])
def test_unreadable_op_fails(name, reason):
    with pytest.raises(DayvarError, match=reason):
        read_op(CASES / name)


def test_missing_node_fails():
    voltages = read_op(CASES / "op_missing_node.txt")
    with pytest.raises(DayvarError, match="op_missing_node.txt: no voltage for node xdut.gate"):
        stresses([NMOS], voltages, TYPICAL, "op_missing_node.txt")


def test_no_device_fails():
    with pytest.raises(DayvarError, match="no kit MOS device to check"):
        stresses([], read_op(CASES / "op_over.txt"), TYPICAL, "op_over.txt")

# ==============================================================================
# Command
# ==============================================================================

def test_command_defaults():
    args = parse(["oxide"])

    assert args.run is command_oxide
    assert (args.netlist, args.cell, args.library) == ("cells/lcosc.spice", "lcosc", "cells,models")
    assert args.out == "" and args.jobs == 2


def test_command_without_devices_fails(tmp_path):
    args = parse(["oxide", str(ROOT / "specs" / "lcosc.toml"), "--netlist", str(CASES / "no_mos.spice"),
                  "--cell", "no_mos", "--library", "", "--limits", str(CASES / "corners_tt.toml"),
                  "--scratch", str(tmp_path)])
    with pytest.raises(DayvarError, match="no kit MOS device under no_mos"):
        command_oxide(args)


def test_command_on_ngspice(tmp_path, capsys):
    # 16 operating points of two devices: tt at -20 and 120 C, every code
    report = tmp_path / "oxide.csv"
    args = parse(["oxide", str(ROOT / "specs" / "lcosc.toml"), "--netlist", str(CASES / "single.spice"),
                  "--cell", "single", "--library", "", "--limits", str(CASES / "corners_tt.toml"),
                  "--scratch", str(tmp_path / "runs"), "--out", str(report)])
    with pytest.raises(DayvarError) as caught:
        command_oxide(args)

    # xm2's gate is on vdd, its source on vss
    assert "xdut.xleaf.xm2 sees 3.6000 V across g-s at tt, -20 C, code 0, over the 3.3 V limit" \
        in str(caught.value)
    lines = report.read_text().splitlines()
    assert lines[0].startswith("# Generated by 'dayvar oxide")
    assert len(lines) == 2 + 2 * 3
    # xm1's gate follows tap0 through the inner net, below 3.3 V
    row = next(line.split(",") for line in lines if line.startswith("xdut.xleaf.xm1,") and ",g-s," in line)
    assert row[3] == "xdut.xleaf.mid"
    assert 0.0 < float(row[5]) < 3.3
    assert row[10] in {"1", "3", "5", "7"}
    assert "worst: xdut.xleaf.xm2 g-s 3.6000 V" in capsys.readouterr().out
