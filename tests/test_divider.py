# ------------------------------------------------------------------------------
# test_divider.py : bias divider pieces, netlist and layout
# ------------------------------------------------------------------------------

import copy
import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pya
import pytest

from dayvar import DayvarError, divider
from dayvar.design import load_sizes
from dayvar.divider import head_shifts, pieces, realised, render_divider, segments, worst_head_shift
from dayvar.layout.divider import columns
from dayvar.netlist import HEADER

ROOT    = Path(__file__).resolve().parents[1]
SIZES   = ROOT / "design" / "sizes.toml"
NETLIST = ROOT / "cells" / "divider.spice"

PORTS = ["vdd", "vss"] + [f"d{code}" for code in range(8)]

LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
          "Metal2.text": (10, 25), "PolyRes": (128, 0)}


def hand_point():
    taps = {f"tap{code}": round(0.30 + 0.02 * code, 6) for code in range(8)}
    return {"divider": {**taps, "default": 3, "w": 2.0, "r_total": 20000.0}}


@pytest.fixture(scope="module")
def committed():
    return load_sizes(SIZES)


def with_divider(sizes, **changes):
    changed = copy.deepcopy(sizes)
    changed["divider"].update(changes)
    return changed


def nm(value):
    return int(round(value * 1000))

# ==============================================================================
# Pieces at one point
# ==============================================================================

# w = 2 um, r_total = 20 kohm, taps 0.30 to 0.44 in steps of 0.02.
# rppd: 260 / 2.006 = 129.611 ohm/um of body and 2 * 35 / 2 = 35 ohm of heads.
#   vss-d0   6000 ohm  ceil(6000 / 4000) = 2 pieces of 3000 ohm
#            (3000 - 35) / 129.611 = 22.876 -> 22.875 um
#   dk-dk+1  400 ohm   1 piece, (400 - 35) / 129.611 = 2.816 -> 2.815 um
#   d7-vdd   11200 ohm ceil(2.8) = 3 pieces of 3733.3 ohm
#            (3733.3 - 35) / 129.611 = 28.534 -> 28.535 um
# Drawn pieces: 2999.86, 399.86 and 3733.45 ohm, 19999.06 ohm in all, so
# d0 = 5999.71 / 19999.06 = 0.30000 and d7 = 1 - 11200.36 / 19999.06 = 0.43996.
# Heads 30 % up add 10.5 ohm to each of the 12 pieces: d7 = 1 - 11231.86 /
# 20125.06 = 0.44190, a shift of +0.00194. Heads 30 % down: d7 = 1 - 11168.86 /
# 19873.06 = 0.43799, a shift of -0.00197, the worst of both.

def test_hand_point_segments():
    found = segments(hand_point())
    assert [segment.pieces for segment in found] == [2, 1, 1, 1, 1, 1, 1, 1, 3]
    assert [segment.l for segment in found] == [22.875] + [2.815] * 7 + [28.535]
    assert [(segment.low, segment.high) for segment in found][:2] == [("vss", "d0"), ("d0", "d1")]
    assert (found[-1].low, found[-1].high) == ("d7", "vdd")


def test_hand_point_chain():
    chain = pieces(hand_point())
    active = [piece for piece in chain if piece.segment >= 0]
    dummies = [piece for piece in chain if piece.segment < 0]
    assert len(active) == 12
    assert [(piece.a, piece.b) for piece in active[:3]] == [("vss", "s0_1"), ("s0_1", "d0"), ("d0", "d1")]
    assert [(piece.a, piece.b) for piece in active[-3:]] == [("d7", "s8_1"), ("s8_1", "s8_2"), ("s8_2", "vdd")]
    assert all(piece.a == active[index - 1].b for index, piece in enumerate(active) if index)
    assert [(piece.a, piece.b, piece.l) for piece in dummies] == [("vss", "vss", 28.535)] * 2


def test_hand_point_ratios():
    ratios = realised(hand_point())
    assert ratios[0] == pytest.approx(0.30000, abs=2e-5)
    assert ratios[7] == pytest.approx(0.43996, abs=2e-5)
    shifts = head_shifts(hand_point())
    assert shifts[1.3][7] == pytest.approx(0.00194, abs=1e-5)
    assert shifts[0.7][7] == pytest.approx(-0.00197, abs=1e-5)
    assert worst_head_shift(hand_point()) == pytest.approx(0.00197, abs=1e-5)


@pytest.mark.parametrize("shifts, worst", [
    ({1.3: [0.001, -0.003], 0.7: [-0.002, 0.002]}, 0.003),
    ({1.3: [-0.002, 0.002], 0.7: [0.001, -0.003]}, 0.003),
    ({1.3: [0.0004, 0.0001], 0.7: [-0.0001, -0.0005]}, 0.0005),
    ({1.3: [0.0001, 0.0005], 0.7: [-0.0004, -0.0001]}, 0.0005),
])
def test_worst_head_shift_either_way(monkeypatch, shifts, worst):
    monkeypatch.setattr(divider, "head_shifts", lambda sizes: shifts)
    assert worst_head_shift(hand_point()) == worst

# ==============================================================================
# Committed taps
# ==============================================================================

def test_committed_ratios(committed):
    taps = [committed["divider"][f"tap{code}"] for code in range(8)]
    for ratio, tap in zip(realised(committed), taps):
        assert abs(ratio - tap) < 0.0005


def test_committed_pieces_within_limit(committed):
    for segment in segments(committed):
        assert segment.target_ohm / segment.pieces <= divider.PIECE_LIMIT_OHM
        assert segment.l >= divider.L_MIN_UM
        assert round(segment.l / divider.GRID_UM, 6) == round(segment.l / divider.GRID_UM)

# ==============================================================================
# Refusals
# ==============================================================================

# At r_total = 80 kohm and w = 2 um the kit's 0.5 um piece is 99.8 ohm: a step
# of 0.00125 (100 ohm) draws 0.5015 -> 0.500 um, one of 0.0012 (96 ohm) 0.470 um.
def test_least_length_at_limit(committed):
    tap0 = committed["divider"]["tap0"]
    sizes = with_divider(committed, tap1=tap0 + 0.00125, r_total=80000.0)
    assert segments(sizes)[1].l == 0.5


def test_least_length_just_below(committed):
    tap0 = committed["divider"]["tap0"]
    sizes = with_divider(committed, tap1=tap0 + 0.0012, r_total=80000.0)
    with pytest.raises(DayvarError, match="shorter than the kit's 0.5 um"):
        segments(sizes)


@pytest.mark.parametrize("changes, message", [
    ({"tap3": 0.727}, "must rise"),
    ({"tap3": 0.72}, "must rise"),
    ({"tap7": 1.0}, "between 0 and 1"),
    ({"tap0": 0.0}, "between 0 and 1"),
    ({"tap7": 1.2}, "between 0 and 1"),
    ({"tap2": "0.727"}, "not a number"),
    ({"tap2": True}, "not a number"),
    ({"w": float("nan")}, "not a number"),
    ({"w": 0.4}, "below the kit's"),
    ({"r_total": 0.0}, "not positive"),
])
def test_refused(committed, changes, message):
    with pytest.raises(DayvarError, match=message):
        pieces(with_divider(committed, **changes))


def test_tap_just_inside(committed):
    sizes = with_divider(committed, tap7=0.99)
    assert realised(sizes)[7] == pytest.approx(0.99, abs=0.0005)


def test_missing_section(committed):
    sizes = copy.deepcopy(committed)
    del sizes["divider"]
    with pytest.raises(DayvarError, match=r"\[divider\] is missing or not a table"):
        pieces(sizes)


def test_garbled_section(committed):
    sizes = copy.deepcopy(committed)
    sizes["divider"] = "tap0 = 0.698"
    with pytest.raises(DayvarError, match=r"\[divider\] is missing or not a table"):
        pieces(sizes)


def test_missing_key(committed):
    sizes = copy.deepcopy(committed)
    del sizes["divider"]["tap5"]
    with pytest.raises(DayvarError, match="missing key divider.tap5"):
        pieces(sizes)

# ==============================================================================
# Netlist
# ==============================================================================

def test_committed_netlist_is_rendered(committed):
    text = render_divider(committed)
    assert NETLIST.read_text() == text
    assert text.splitlines()[0] == f"* {HEADER}"


def test_netlist_instances(committed):
    lines = render_divider(committed).splitlines()
    assert ".subckt divider vdd vss d0 d1 d2 d3 d4 d5 d6 d7" in lines
    assert lines[-1] == ".ends divider"
    elements = [line.split() for line in lines if line.startswith("x")]
    expected = pieces(committed)
    assert len(elements) == len(expected)
    for fields, piece in zip(elements, expected):
        assert fields == [piece.name, piece.a, piece.b, "vss", "rppd", f"w={piece.w}u", f"l={piece.l}u", "b=0"]
    assert sum(fields[1:3] == ["vss", "vss"] for fields in elements) == divider.DUMMIES

# ==============================================================================
# Placement
# ==============================================================================

@pytest.mark.parametrize("sizes", ["hand", "committed"])
def test_centroids(committed, sizes):
    chain = [piece for piece in pieces(hand_point() if sizes == "hand" else committed) if piece.segment >= 0]
    layout = columns(chain)
    assert Counter(layout) == Counter(piece.segment for piece in chain)
    centre = (len(layout) - 1) / 2
    singles = sum(count % 2 for count in Counter(layout).values())
    for segment in set(layout):
        places = [column for column, found in enumerate(layout) if found == segment]
        offset = sum(places) / len(places) - centre
        if len(places) % 2:
            assert abs(offset) <= singles / 2 / len(places)
        else:
            assert offset == 0

# ==============================================================================
# Layout
# ==============================================================================

DRAW = """
import sys
import pya
sys.path.insert(0, root)
from dayvar.design import load_sizes
from dayvar.layout.divider import draw_divider
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
draw_divider(layout, load_sizes(sizes))
layout.write(out)
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    technology = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert technology.is_dir(), f"{technology} is missing"
    folder = tmp_path_factory.mktemp("divider")
    script = folder / "draw.py"
    script.write_text(DRAW)
    target = folder / "divider.gds"
    result = subprocess.run(
        [klayout, "-zz", "-r", str(script), "-rd", f"root={ROOT}",
         "-rd", f"sizes={SIZES}", "-rd", f"out={target}"],
        env=dict(os.environ, KLAYOUT_PATH=str(technology)), capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "ERROR" not in output and target.is_file(), output
    layout = pya.Layout()
    layout.read(str(target))
    top = layout.top_cell()
    shapes = {name: pya.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
              for name, spec in LAYERS.items() if name != "Metal2.text"}
    texts = {}
    for shape in top.shapes(layout.layer(*LAYERS["Metal2.text"])).each():
        texts.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return layout, shapes, texts


def test_layout_cell(drawn):
    layout, _, _ = drawn
    assert [cell.name for cell in layout.top_cells()] == ["divider"]


def test_layout_bodies(drawn, committed):
    _, shapes, _ = drawn
    bodies = Counter((box.width(), box.height()) for box in (polygon.bbox() for polygon in shapes["PolyRes"].each()))
    assert bodies == Counter((nm(piece.w), nm(piece.l)) for piece in pieces(committed))


def test_layout_ports(drawn):
    layout, shapes, texts = drawn
    box = layout.top_cell().bbox()
    assert sorted(texts) == sorted(PORTS)
    for port in PORTS:
        assert len(texts[port]) == 1
        point = texts[port][0]
        assert shapes["Metal2.pin"].interacting(pya.Region(pya.Box(point, point).enlarged(1))).count() == 1
    for port in PORTS:
        x = texts[port][0].x
        if port.startswith("d"):
            assert box.right - x == nm(0.4)
        else:
            assert x - box.left == nm(0.4)


def test_layout_tap_heads(drawn):
    _, shapes, texts = drawn
    for port in PORTS:
        point = texts[port][0]
        track = shapes["Metal2"].interacting(pya.Region(pya.Box(point, point).enlarged(1)))
        assert track.count() == 1
        stubs = shapes["Metal1"].interacting(shapes["Via1"] & track)
        expected = {"vdd": 1, "vss": 3}.get(port, 2)
        assert stubs.count() == expected, port
