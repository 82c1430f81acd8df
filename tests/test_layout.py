# ------------------------------------------------------------------------------
# test_layout.py : tail current path of the drawn core
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pya
import pytest

from dayvar.cli import main
from dayvar.design import load_sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "tests" / "cases" / "layout" / "tail_96.toml"

# largest tail current and the kit's limits, mA
TAIL_MA  = 2.4
VIA_MA   = 0.4
METAL_MA = 2.0

# one cut to spare, and leads a quarter wider than the limit asks
CUTS  = math.ceil(TAIL_MA / VIA_MA) + 1
WIDTH = 1.25 * TAIL_MA / METAL_MA

LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}


def nm(value):
    return int(round(value * 1000))


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert main(["layout", str(ROOT / "specs" / "lcosc.toml"), "--sizes", str(SIZES), "--out", str(out)]) == 0
    layout = pya.Layout()
    layout.read(str(out / "lcosc_core.gds"))
    top = layout.top_cell()
    shapes = {name: pya.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
              for name, spec in LAYERS.items()}
    return layout, shapes


def source_heads(layout):
    """Metal1 heads of RS, told from the reference resistor by their length."""
    width = load_sizes(SIZES)["source_resistor"]["w"]
    for instance in layout.top_cell().each_inst():
        if not instance.cell.name.startswith("rppd"):
            continue
        metal1 = pya.Region(instance.cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"])))
        heads = [pya.Region(polygon) for polygon in metal1.merged().transformed(instance.trans).each()]
        if all(abs(max(head.bbox().width(), head.bbox().height()) - nm(width)) < nm(0.1) for head in heads):
            return heads
    raise AssertionError("no rppd of the source resistor's width")


def lead_of(shapes, head):
    cuts = shapes["Via1"] & shapes["Metal1"].interacting(head)
    return cuts, shapes["Metal2"].interacting(cuts)

# ==============================================================================
# Source resistor
# ==============================================================================

def test_source_resistor_heads(core):
    layout, shapes = core
    heads = source_heads(layout)
    assert len(heads) == 2
    for head in heads:
        cuts, lead = lead_of(shapes, head)
        assert cuts.count() >= CUTS
        assert lead.count() == 1
        assert lead.width_check(nm(WIDTH)).is_empty()


def test_source_resistor_trunks(core):
    layout, shapes = core
    for head in source_heads(layout):
        _, lead = lead_of(shapes, head)
        joint = shapes["Via2"] & lead
        assert joint.count() >= CUTS
        trunk = shapes["Metal3"].interacting(joint)
        assert trunk.count() == 1
        assert trunk.width_check(nm(WIDTH)).is_empty()

# ==============================================================================
# Pair sources
# ==============================================================================

def test_pair_sources_reach_the_trunk(core):
    layout, shapes = core
    near = min(source_heads(layout), key=lambda head: head.bbox().left)
    _, lead = lead_of(shapes, near)
    trunk = shapes["Metal3"].interacting(shapes["Via2"] & lead)
    tracks = shapes["Metal2"].interacting(shapes["Via2"] & trunk) - lead
    assert tracks.count() >= 1
    for track in tracks.each():
        track = pya.Region(track)
        assert track.width_check(nm(WIDTH)).is_empty()
        assert (shapes["Via2"] & track & trunk).count() >= CUTS
