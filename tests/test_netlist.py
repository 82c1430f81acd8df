# ------------------------------------------------------------------------------
# test_netlist.py : core netlist rendered from the sizes
# ------------------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import pytest

from dayvar.design import load_sizes
from dayvar.netlist import render_core

ROOT    = Path(__file__).resolve().parents[1]
SIZES   = ROOT / "design" / "sizes.toml"
NETLIST = ROOT / "cells" / "lcosc_core.spice"

KIT_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}

# device, section, finger key
FINGERED = [
    ("mp1", "pair_pmos", "fingers"),
    ("mp2", "pair_pmos", "fingers"),
    ("mn1", "pair_nmos", "fingers"),
    ("mn2", "pair_nmos", "fingers"),
    ("mt",  "tail",      "fingers"),
    ("mv1", "varactor",  "fingers"),
    ("mv2", "varactor",  "fingers"),
]

# device, least length in um
PAIR_LENGTHS = [
    ("mn1", 0.6),
    ("mn2", 0.6),
    ("mp1", 0.5),
    ("mp2", 0.5),
]


@pytest.fixture(scope="module")
def lines():
    return NETLIST.read_text().splitlines()


@pytest.fixture(scope="module")
def body(lines):
    starts = [index for index, line in enumerate(lines) if line.startswith(".subckt lcosc_core ")]
    ends   = [index for index, line in enumerate(lines) if line == ".ends lcosc_core"]
    assert len(starts) == 1 and len(ends) == 1
    assert starts[0] < ends[0]
    return lines[starts[0] + 1:ends[0]]


@pytest.fixture(scope="module")
def elements(body):
    return [line for line in body if line.strip() and not line.startswith(("*", "."))]


@pytest.fixture(scope="module")
def instances(elements):
    return [line for line in elements if line.startswith("x")]


def model_of(line):
    return [token for token in line.split() if "=" not in token][-1]


def length_um(line):
    values = dict(token.split("=", 1) for token in line.split() if "=" in token)
    assert values["l"].endswith("u"), line
    return float(values["l"][:-1])


def fingers_of(instances, device):
    pattern = re.compile(rf"x{device}_\d+ ")
    return [line for line in instances if pattern.match(line)]

# ==============================================================================
# Rendering
# ==============================================================================

def test_committed_netlist_is_rendered():
    assert render_core(load_sizes(SIZES)) == NETLIST.read_text()


def test_ports(lines):
    subckts = [line for line in lines if line.startswith(".subckt")]
    assert subckts == [".subckt lcosc_core vdd vss outp outn vbias"]

# ==============================================================================
# Device counts
# ==============================================================================

def test_instance_count(instances):
    # pairs, tail, mirror, diode, wide, resistor, start-up, RS, tail filter, varactors, MIM
    expected = 2 * 72 + 2 * 24 + 120 + 8 + 8 + 2 + 8 + 1 + 1 + 2 + 1 + 1 + 2 + 2 * 38 + 3
    assert expected == 425
    assert len(instances) == expected


@pytest.mark.parametrize("device, section, key", FINGERED)
def test_fingers_match_sizes(instances, device, section, key):
    sizes = load_sizes(SIZES)
    found = fingers_of(instances, device)

    assert len(found) == sizes[section][key]
    names = [line.split()[0] for line in found]
    assert names == [f"x{device}_{index}" for index in range(sizes[section][key])]


def test_instance_names_are_unique(instances):
    names = Counter(line.split()[0] for line in instances)
    assert [name for name, count in names.items() if count > 1] == []

# ==============================================================================
# Kit devices only
# ==============================================================================

def test_no_multiplier(lines):
    assert [line for line in lines if re.search(r"(?i)(^|\s)m\s*=", line)] == []


def test_no_ideal_elements(elements):
    assert [line for line in elements if line[0].lower() in "rclviefghb"] == []
    assert [line for line in elements if not line.startswith("x")] == []


def test_kit_models(instances):
    assert [line for line in instances if model_of(line) not in KIT_MODELS] == []


@pytest.mark.parametrize("device, least", PAIR_LENGTHS)
def test_pair_lengths(instances, device, least):
    found = fingers_of(instances, device)
    assert found
    assert [line for line in found if length_um(line) < least] == []

# ==============================================================================
# Source resistor
# ==============================================================================

def test_nmos_sources_on_nsrc(instances):
    for device in ("mn1", "mn2"):
        for line in fingers_of(instances, device):
            drain, gate, source, bulk = line.split()[1:5]
            assert (source, bulk) == ("nsrc", "vss"), line


def test_source_resistor_from_nsrc_to_vss(instances):
    source = load_sizes(SIZES)["source_resistor"]
    found = [line for line in instances if line.split()[0] == "xrsrc"]

    assert len(found) == 1
    tokens = found[0].split()
    assert tokens[1:5] == ["nsrc", "vss", "vss", "rppd"]
    assert f"w={source['w']}u" in tokens and f"l={source['l']}u" in tokens


def test_nsrc_has_only_the_pair_and_rs(instances):
    on_nsrc = {line.split()[0].split("_")[0] for line in instances if "nsrc" in line.split()[1:5]}
    assert on_nsrc == {"xmn1", "xmn2", "xrsrc"}
