# ------------------------------------------------------------------------------
# test_spec.py : design spec reader
# ------------------------------------------------------------------------------

import dataclasses

import pytest

from dayvar import ROOT, DayvarError
from dayvar.spec import KEYS, Spec, load_spec

CASES = ROOT / "tests" / "cases" / "spec"

# ==============================================================================
# Committed spec
# ==============================================================================

def test_committed_spec():
    spec = load_spec(ROOT / "specs" / "lcosc.toml")

    assert spec == Spec(
        kit          = "ihp-sg13g2",
        cell         = "lcosc",
        f_target_ghz = 2.1,
        f_min_ghz    = 1.8,
        f_max_ghz    = 2.4,
        vdd_min_v    = 3.0,
        vdd_nom_v    = 3.3,
        vdd_max_v    = 3.6,
        idd_max_ma   = 3.0,
        temp_min_c   = -20.0,
        temp_max_c   = 120.0,
        c_load_ff    = 20.0,
    )


def test_spec_is_frozen():
    spec = load_spec(ROOT / "specs" / "lcosc.toml")
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.f_target_ghz = 2.2


def test_key_table_matches_fields():
    assert [key.name for key in KEYS] == [field.name for field in dataclasses.fields(Spec)]


def test_integer_values_become_floats():
    spec = load_spec(ROOT / "specs" / "lcosc.toml")
    assert type(spec.temp_min_c) is float
    assert type(spec.c_load_ff) is float

# ==============================================================================
# Accepted edges
# ==============================================================================

ACCEPTED = [
    ("target_at_band_max.toml",  "f_target_ghz", 2.4),
    ("target_at_band_min.toml",  "f_target_ghz", 1.8),
    ("band_narrow.toml",         "f_min_ghz",    2.099),
    ("band_min_small.toml",      "f_min_ghz",    0.001),
    ("vdd_max_at_limit.toml",    "vdd_max_v",    3.6),
    ("vdd_min_at_limit.toml",    "vdd_min_v",    3.0),
    ("vdd_nom_at_max.toml",      "vdd_nom_v",    3.4),
    ("vdd_nom_at_min.toml",      "vdd_nom_v",    3.2),
    ("idd_small.toml",           "idd_max_ma",   0.001),
    ("temp_narrow.toml",         "temp_min_c",   119.999),
    ("load_small.toml",          "c_load_ff",    0.001),
]


@pytest.mark.parametrize("name, field, value", ACCEPTED)
def test_accepted(name, field, value):
    spec = load_spec(CASES / name)
    assert getattr(spec, field) == value

# ==============================================================================
# Refused inputs
# ==============================================================================

# file, key named in the message, reason in the message
REFUSED = [
    # file and syntax
    ("garbled.toml",             None,                     "not valid TOML"),
    ("not_utf8.toml",            None,                     "not UTF-8 text"),

    # keys present or not
    ("empty.toml",               "kit",                    "missing key"),
    ("missing_key.toml",         "supply.idd_max_ma",      "missing key"),
    ("missing_section.toml",     "temperature.temp_min_c", "missing key"),
    ("unknown_key.toml",         "frequency.f_center_ghz", "unknown key"),
    ("unknown_section.toml",     "bias",                   "unknown key"),
    ("unknown_top_key.toml",     "process",                "unknown key"),
    ("misplaced_key.toml",       "supply.idd_max_ma",      "missing key"),
    ("section_not_table.toml",   "load",                   "must be a table"),

    # types
    ("string_number.toml",       "frequency.f_target_ghz", "must be a number, found string"),
    ("bool_number.toml",         "supply.idd_max_ma",      "must be a number, found boolean"),
    ("number_kit.toml",          "kit",                    "must be a string, found integer"),
    ("nan_number.toml",          "temperature.temp_max_c", "must be finite"),
    ("inf_number.toml",          "frequency.f_max_ghz",    "must be finite"),
    ("huge_integer.toml",        "load.c_load_ff",         "too large"),

    # kit and cell
    ("wrong_kit.toml",           "kit",                    "'nokit' is not supported"),
    ("bad_cell.toml",            "cell",                   "'LC osc' must match"),

    # frequency
    ("target_above_band.toml",   "frequency.f_target_ghz", "= 2.401 must not exceed frequency.f_max_ghz = 2.4"),
    ("target_below_band.toml",   "frequency.f_target_ghz", "frequency.f_min_ghz = 1.8 must not exceed"),
    ("band_empty.toml",          "frequency.f_min_ghz",    "= 2.1 must be below frequency.f_max_ghz = 2.1"),
    ("band_reversed.toml",       "frequency.f_min_ghz",    "= 2.4 must be below frequency.f_max_ghz = 1.8"),
    ("band_min_zero.toml",       "frequency.f_min_ghz",    "must be above 0, found 0"),

    # supply
    ("vdd_max_above_limit.toml", "supply.vdd_max_v",       "must lie within 3.0 to 3.6, found 3.601"),
    ("vdd_min_below_limit.toml", "supply.vdd_min_v",       "must lie within 3.0 to 3.6, found 2.999"),
    ("vdd_min_zero.toml",        "supply.vdd_min_v",       "must lie within 3.0 to 3.6, found 0"),
    ("vdd_nom_above_max.toml",   "supply.vdd_nom_v",       "= 3.401 must not exceed supply.vdd_max_v = 3.4"),
    ("vdd_nom_below_min.toml",   "supply.vdd_nom_v",       "supply.vdd_min_v = 3.2 must not exceed"),
    ("idd_zero.toml",            "supply.idd_max_ma",      "must be above 0, found 0"),
    ("idd_negative.toml",        "supply.idd_max_ma",      "must be above 0, found -3.0"),

    # temperature and load
    ("temp_equal.toml",          "temperature.temp_min_c", "= 27.0 must be below temperature.temp_max_c = 27.0"),
    ("temp_reversed.toml",       "temperature.temp_min_c", "= 120.0 must be below temperature.temp_max_c = -20.0"),
    ("load_zero.toml",           "load.c_load_ff",         "must be above 0, found 0"),
]


@pytest.mark.parametrize("name, key, reason", REFUSED)
def test_refused(name, key, reason):
    path = CASES / name
    assert path.is_file()

    with pytest.raises(DayvarError) as caught:
        load_spec(path)

    message = str(caught.value)
    assert str(path) in message
    assert reason in message
    if key is not None:
        assert f"{key}:" in message or f"{key} =" in message


def test_garbled_names_the_line():
    with pytest.raises(DayvarError, match=r"line 9"):
        load_spec(CASES / "garbled.toml")


def test_misplaced_key_is_also_unknown():
    with pytest.raises(DayvarError, match=r"(?m): idd_max_ma: unknown key$"):
        load_spec(CASES / "misplaced_key.toml")


def test_missing_file():
    path = CASES / "absent.toml"
    assert not path.exists()
    with pytest.raises(DayvarError, match="spec file not found") as caught:
        load_spec(path)
    assert str(path) in str(caught.value)


def test_directory_is_refused():
    with pytest.raises(DayvarError, match="cannot be read") as caught:
        load_spec(CASES)
    assert str(CASES) in str(caught.value)


def test_every_problem_is_listed():
    with pytest.raises(DayvarError) as caught:
        load_spec(CASES / "empty.toml")
    lines = str(caught.value).splitlines()
    assert len(lines) == len(KEYS)
    for key, line in zip(KEYS, lines):
        assert line.endswith(f"{key.where}: missing key")
