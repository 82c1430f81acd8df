# ------------------------------------------------------------------------------
# test_selector.py : tap selector netlist, sizes and layout
# ------------------------------------------------------------------------------

import copy
import os
import shutil
import subprocess
from pathlib import Path

import pya
import pytest

from dayvar import DayvarError
from dayvar.design import load_sizes
from dayvar.selector import PORTS, check_sizes, render_selector

ROOT    = Path(__file__).resolve().parents[1]
SIZES   = ROOT / "design" / "sizes.toml"
NETLIST = ROOT / "cells" / "selector.spice"
CASES   = ROOT / "tests" / "cases" / "selector"

SWITCHES  = 14
INVERTERS = 6
TAPS      = [f"d{code}" for code in range(8)]


@pytest.fixture(scope="module")
def sizes():
    return load_sizes(SIZES)


@pytest.fixture(scope="module")
def devices(sizes):
    return parse(render_selector(sizes))

# ==============================================================================
# Netlist reader and switch-level evaluation
# ==============================================================================

def parse(text):
    """Kit instances of the selector as dicts of their nets, model and sizes."""
    found = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            assert words[1:] == ["selector", *PORTS], f"ports {words[1:]}"
            inside = True
            continue
        if words[0] == ".ends":
            inside = False
            continue
        assert inside, f"line outside the subcircuit: {line}"
        assert words[0].startswith("x") and len(words) == 9, f"not a kit instance: {line}"
        name, drain, gate, source, bulk, model, *values = words
        params = dict(value.split("=") for value in values)
        found.append({"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model,
                      "w": float(params["w"].rstrip("u")), "l": float(params["l"].rstrip("u")),
                      "ng": int(params["ng"])})
    assert found, "no devices"
    return found


def levels(devices, code):
    """Logic level of every net that a pin or an inverter sets, for one code."""
    level = {"d7": 1, "vss": 0}
    level.update({f"tap{bit}": code >> bit & 1 for bit in range(3)})
    changed = True
    while changed:
        changed = False
        for device in devices:
            gate = level.get(device["g"])
            if gate is None:
                continue
            pulls = [("sg13_hv_pmos", "d7", 1, 0), ("sg13_hv_nmos", "vss", 0, 1)]
            for model, rail, value, on in pulls:
                if device["model"] != model or gate != on:
                    continue
                for one, other in (("d", "s"), ("s", "d")):
                    if device[one] == rail and device[other] not in level:
                        level[device[other]] = value
                        changed = True
    return level


def selected(devices, code):
    """Taps and rails joined to vbias through the devices that conduct at the code."""
    level = levels(devices, code)
    floating = sorted({device["g"] for device in devices} - set(level))
    assert not floating, f"code {code} leaves {floating[0]} undriven"
    joined = {"vbias"}
    changed = True
    while changed:
        changed = False
        for device in devices:
            on = 0 if device["model"] == "sg13_hv_pmos" else 1
            if level.get(device["g"]) != on:
                continue
            ends = {device["d"], device["s"]}
            if ends & joined and not ends <= joined:
                joined |= ends
                changed = True
    return joined & set(TAPS + ["vss"])


def check_codes(devices):
    for code in range(8):
        found = selected(devices, code)
        assert found == {f"d{code}"}, f"code {code} joins vbias to {sorted(found) or 'nothing'}"

# ==============================================================================
# Rendered netlist
# ==============================================================================

def test_device_count(sizes, devices):
    part = sizes["selector"]
    passes = [device for device in devices if device["name"].startswith("xpass")]
    assert len(passes) == SWITCHES * part["pass_fingers"]
    assert len(devices) == len(passes) + 2 * INVERTERS
    for device in passes:
        assert device["model"] == "sg13_hv_pmos"
        assert (device["w"], device["l"], device["ng"]) == (part["pass_w"], part["pass_l"], 1)


def test_wells_and_lengths(devices):
    for device in devices:
        if device["model"] == "sg13_hv_pmos":
            assert device["b"] == "d7", device["name"]
            assert device["l"] >= 0.5
            if device["name"].startswith("xinv"):
                assert device["s"] == "d7", device["name"]
        else:
            assert device["model"] == "sg13_hv_nmos"
            assert device["b"] == device["s"] == "vss", device["name"]
            assert device["l"] >= 0.6


def test_pins_drive_only_the_first_inverter(devices):
    for bit in range(3):
        gated = sorted(device["name"] for device in devices if device["g"] == f"tap{bit}")
        assert gated == [f"xinv{bit}a_n", f"xinv{bit}a_p"]
        assert not any(f"tap{bit}" in (device["d"], device["s"], device["b"]) for device in devices)


def test_code_five_path(devices):
    """d5 reaches vbias through pair2 and quad1, and every other switch on the way is off."""
    level = levels(devices, 5)
    path = [("d5", "pair2"), ("pair2", "quad1"), ("quad1", "vbias")]
    for source, output in path:
        along = [device for device in devices if {device["d"], device["s"]} == {source, output}]
        assert along and all(level[device["g"]] == 0 for device in along), (source, output)
    for other in ("d4", "pair3", "quad0"):
        beside = [device for device in devices if other in (device["d"], device["s"])
                  and {device["d"], device["s"]} & {"pair2", "quad1", "vbias"}]
        assert beside and all(level[device["g"]] == 1 for device in beside), other


def test_every_code_selects_its_tap(devices):
    check_codes(devices)


def test_committed_netlist_is_current(sizes):
    assert NETLIST.read_text() == render_selector(sizes)


@pytest.mark.parametrize("case, message", [
    ("swapped_level2.spice", "code 0 joins vbias to"),
    ("missing_switch.spice", "code 4 joins vbias to nothing"),
])
def test_miswired_netlists_fail(case, message):
    devices = parse((CASES / case).read_text())
    with pytest.raises(AssertionError, match=message):
        check_codes(devices)


def test_garbled_netlist_fails():
    with pytest.raises(AssertionError, match="not a kit instance"):
        parse((CASES / "garbled.spice").read_text())

# ==============================================================================
# Size refusals
# ==============================================================================

@pytest.mark.parametrize("key, value, message", [
    ("pass_l",          0.49,  "below 0.5"),
    ("inverter_nmos_l", 0.59,  "below 0.6"),
    ("inverter_pmos_l", 0.49,  "below 0.5"),
    ("pass_w",          0.29,  "below 0.3"),
    ("inverter_nmos_w", 0.29,  "below 0.3"),
    ("pass_fingers",    3,     "must be even"),
    ("pass_fingers",    0,     "below 2"),
    ("pass_w",          7.505, "off the 0.01 um grid"),
    ("pass_l",          "0.5", "not a number"),
    ("inverter_pmos_w", None,  "missing or not a number"),
])
def test_bad_sizes_are_refused(sizes, key, value, message):
    bad = copy.deepcopy(sizes)
    if value is None:
        del bad["selector"][key]
    else:
        bad["selector"][key] = value
    with pytest.raises(DayvarError, match=message):
        render_selector(bad)


def test_sizes_at_the_limits_pass(sizes):
    edge = copy.deepcopy(sizes)
    edge["selector"].update(pass_l=0.5, inverter_nmos_l=0.6, inverter_pmos_l=0.5, pass_w=0.3,
                            pass_fingers=2)
    assert check_sizes(edge) is edge["selector"]


def test_missing_section_is_refused(sizes):
    bare = {key: value for key, value in sizes.items() if key != "selector"}
    with pytest.raises(DayvarError, match=r"no \[selector\] section"):
        render_selector(bare)

# ==============================================================================
# Layout
# ==============================================================================

DRAW = """
import sys
sys.path.insert(0, {root!r})
import pya
from dayvar.design import load_sizes
from dayvar.layout.selector import draw_selector
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
draw_selector(layout, load_sizes({sizes!r}))
layout.write({out!r})
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    folder = tmp_path_factory.mktemp("selector")
    out = folder / "selector.gds"
    script = folder / "draw.py"
    script.write_text(DRAW.format(root=str(ROOT), sizes=str(SIZES), out=str(out)))
    technology = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    result = subprocess.run([klayout, "-zz", "-r", str(script)], capture_output=True, text=True,
                            env=dict(os.environ, KLAYOUT_PATH=str(technology)))
    assert result.returncode == 0 and "ERROR" not in result.stdout + result.stderr, result.stderr
    layout = pya.Layout()
    layout.read(str(out))
    return layout


def test_layout_labels_every_port(drawn):
    top = drawn.top_cell()
    assert top.name == "selector"
    labels = [shape for shape in top.each_shape(drawn.layer(30, 25)) if shape.is_text()]
    assert sorted(shape.text.string for shape in labels) == sorted(PORTS)
    pins = pya.Region(top.begin_shapes_rec(drawn.layer(30, 2)))
    metal3 = pya.Region(top.begin_shapes_rec(drawn.layer(30, 0)))
    for shape in labels:
        spot = pya.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
        assert not (pins & pya.Region(spot)).is_empty(), shape.text.string
        assert not (metal3 & pya.Region(spot)).is_empty(), shape.text.string


def test_layout_finger_count(drawn, sizes):
    """Channels of the switches and inverters, plus one dummy at each end of the 13 rows."""
    top = drawn.top_cell()
    poly = pya.Region(top.begin_shapes_rec(drawn.layer(5, 0)))
    active = pya.Region(top.begin_shapes_rec(drawn.layer(1, 0)))
    channels = (poly & active).merged().count()
    assert channels == SWITCHES * sizes["selector"]["pass_fingers"] + 2 * INVERTERS + 2 * 13
