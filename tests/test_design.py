# ------------------------------------------------------------------------------
# test_design.py : sizes reader
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from dayvar import DayvarError
from dayvar.design import SCHEMA, load_sizes

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizes"

# ==============================================================================
# Committed sizes
# ==============================================================================

def test_committed_sizes():
    sizes = load_sizes(ROOT / "design" / "sizes.toml")

    assert list(sizes) == list(SCHEMA) + ["tail_filter", "selector", "divider"]
    assert sizes["pair_nmos"]["l"]            == 0.6
    assert sizes["pair_nmos"]["fingers"]      == 24
    assert sizes["pair_pmos"]["fingers"]      == 72
    assert sizes["tail"]["fingers"]           == 120
    assert sizes["reference"]["resistor_l"]   == 7.0
    assert sizes["startup"]["kick_fingers"]   == 1
    assert sizes["source_resistor"]["w"]      == 3.0
    assert sizes["source_resistor"]["l"]      == 3.68
    assert sizes["varactor"]["finger_w"]      == 10.0
    assert sizes["tank_cap"]["w"]             == 3.17
    assert sizes["spiral"]["turns"]           == 3
    assert 0 <= sizes["divider"]["default"]  <= 7


@pytest.mark.parametrize("key, value, message", [
    ("tap1", "0.69", "must rise with the code"),
    ("tap1", "0.698", "must rise with the code"),
    ("tap7", "1.0", "between 0 and 1"),
    ("tap0", "0.0", "between 0 and 1"),
    ("default", "8", "not a code of 0 to 7"),
    ("default", "4.0", "whole number"),
])
def test_divider_refusals(tmp_path, key, value, message):
    text = (ROOT / "design" / "sizes.toml").read_text().splitlines()
    text = [f"{key} = {value}" if line.split("=")[0].strip() == key and "=" in line else line for line in text]
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(DayvarError, match=message):
        load_sizes(path)


def test_sizes_without_divider():
    assert "divider" not in load_sizes(ROOT / "doc" / "runs" / "sized_sizes.toml")


def test_committed_kinds():
    sizes = load_sizes(ROOT / "design" / "sizes.toml")

    for section, keys in SCHEMA.items():
        for key, (kind, _) in keys.items():
            assert type(sizes[section][key]) is kind, f"{section}.{key}"

# ==============================================================================
# Accepted edges
# ==============================================================================

ACCEPTED = [
    ("pair_nmos_l_at_limit.toml",       "pair_nmos",       "l",       0.6),
    ("source_resistor_w_at_limit.toml", "source_resistor", "w",       0.5),
    ("varactor_fingers_at_limit.toml",  "varactor",        "fingers", 2),
    ("integer_length.toml",             "tail",            "l",       1.0),
]


@pytest.mark.parametrize("name, section, key, value", ACCEPTED)
def test_accepted(name, section, key, value):
    sizes = load_sizes(CASES / name)

    assert sizes[section][key] == value
    assert type(sizes[section][key]) is SCHEMA[section][key][0]

# ==============================================================================
# Refused inputs
# ==============================================================================

# file, text the message must hold
REFUSED = [
    # syntax
    ("garbled.toml",                 "not valid TOML"),

    # sections and keys
    ("missing_section.toml",         "missing section [tail]"),
    ("missing_source_resistor.toml", "missing section [source_resistor]"),
    ("missing_key.toml",             "missing key reference.resistor_l"),
    ("unknown_section.toml",         "unknown section [inductor]"),
    ("unknown_key.toml",             "unknown key pair_pmos.length"),

    # kinds
    ("string_number.toml",           "tail.finger_w must be a number"),
    ("bool_number.toml",             "startup.kick_fingers must be a number"),
    ("float_fingers.toml",           "pair_nmos.fingers must be a whole number"),

    # bounds and pairing
    ("pair_nmos_l_below.toml",       "pair_nmos.l = 0.599 is below 0.6"),
    ("source_resistor_w_below.toml", "source_resistor.w = 0.49 is below 0.5"),
    ("varactor_fingers_below.toml",  "varactor.fingers = 1 is below 2"),
    ("odd_fingers.toml",             "pair_nmos.fingers must be even"),
    ("spiral_w_below.toml",          "spiral.w = 1.99 is below 2.0"),
    ("spiral_d_below.toml",          "spiral: spiral d: 215.46 um is below the PCell minimum of 215.465 um"),

    # values that are no size
    ("nan_number.toml",   "tank_cap.w = nan is not a finite size"),
    ("inf_number.toml",   "tank_cap.w = inf is not a finite size"),
    ("huge_integer.toml", "bias_cap.l"),
    ("not_utf8.toml",     "not UTF-8 text"),
]


@pytest.mark.parametrize("name, text", REFUSED)
def test_refused(name, text):
    path = CASES / name
    assert path.is_file()

    with pytest.raises(DayvarError) as caught:
        load_sizes(path)

    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    assert text in message


def test_garbled_names_the_line():
    with pytest.raises(DayvarError, match=r"at line 6, column"):
        load_sizes(CASES / "garbled.toml")


def test_missing_file():
    path = CASES / "absent.toml"
    assert not path.exists()

    with pytest.raises(DayvarError, match="cannot read") as caught:
        load_sizes(path)
    assert str(path) in str(caught.value)


def test_directory_is_refused():
    with pytest.raises(DayvarError, match="cannot read") as caught:
        load_sizes(CASES)
    assert str(CASES) in str(caught.value)
