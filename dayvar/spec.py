# ------------------------------------------------------------------------------
# spec.py : reader of the oscillator design spec
# ------------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dayvar import DayvarError

# ==============================================================================
# Keys and limits
# ==============================================================================

KIT = "ihp-sg13g2"

VDD_LOW_V  = 3.0
VDD_HIGH_V = 3.6

CELL_NAME = re.compile(r"[a-z][a-z0-9_]*")


@dataclass(frozen=True)
class Key:
    section: str | None
    name:    str
    kind:    type
    above:   float | None = None
    low:     float | None = None
    high:    float | None = None
    choices: tuple[str, ...] | None = None
    pattern: re.Pattern | None = None

    @property
    def where(self) -> str:
        return self.name if self.section is None else f"{self.section}.{self.name}"


KEYS = (
    Key(None,          "kit",          str,   choices=(KIT,)),
    Key(None,          "cell",         str,   pattern=CELL_NAME),
    Key("frequency",   "f_target_ghz", float, above=0),
    Key("frequency",   "f_min_ghz",    float, above=0),
    Key("frequency",   "f_max_ghz",    float, above=0),
    Key("supply",      "vdd_min_v",    float, low=VDD_LOW_V, high=VDD_HIGH_V),
    Key("supply",      "vdd_nom_v",    float, low=VDD_LOW_V, high=VDD_HIGH_V),
    Key("supply",      "vdd_max_v",    float, low=VDD_LOW_V, high=VDD_HIGH_V),
    Key("supply",      "idd_max_ma",   float, above=0),
    Key("temperature", "temp_min_c",   float),
    Key("temperature", "temp_max_c",   float),
    Key("load",        "c_load_ff",    float, above=0),
)

# lower key, upper key, strictly below
ORDER = (
    ("f_min_ghz",    "f_target_ghz", False),
    ("f_target_ghz", "f_max_ghz",    False),
    ("f_min_ghz",    "f_max_ghz",    True),
    ("vdd_min_v",    "vdd_nom_v",    False),
    ("vdd_nom_v",    "vdd_max_v",    False),
    ("temp_min_c",   "temp_max_c",   True),
)


@dataclass(frozen=True)
class Spec:
    kit:          str
    cell:         str
    f_target_ghz: float
    f_min_ghz:    float
    f_max_ghz:    float
    vdd_min_v:    float
    vdd_nom_v:    float
    vdd_max_v:    float
    idd_max_ma:   float
    temp_min_c:   float
    temp_max_c:   float
    c_load_ff:    float


# ==============================================================================
# Reader
# ==============================================================================

def load_spec(path) -> Spec:
    path = Path(path)
    document = _read(path)

    values, problems = _values(document)
    if not problems:
        problems = _order(values)
    if problems:
        raise DayvarError("\n".join(f"{path}: {problem}" for problem in problems))

    return Spec(**values)


def _read(path: Path) -> dict:
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DayvarError(f"{path}: spec file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DayvarError(f"{path}: not valid TOML ({error})") from None
    except UnicodeDecodeError:
        raise DayvarError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise DayvarError(f"{path}: cannot be read ({error.strerror})") from None


def _values(document: dict) -> tuple[dict, list[str]]:
    values = {}
    problems = []

    # unknown names
    sections = dict.fromkeys(key.section for key in KEYS if key.section)
    top = {key.name for key in KEYS if key.section is None} | set(sections)
    problems += [f"{name}: unknown key" for name in document if name not in top]
    for section in sections:
        table = document.get(section, {})
        if not isinstance(table, dict):
            problems.append(f"{section}: must be a table, found {_kind(table)}")
            continue
        names = {key.name for key in KEYS if key.section == section}
        problems += [f"{section}.{name}: unknown key" for name in table if name not in names]

    # known keys
    for key in KEYS:
        scope = document if key.section is None else document.get(key.section, {})
        if not isinstance(scope, dict):
            continue
        if key.name not in scope:
            problems.append(f"{key.where}: missing key")
            continue
        value, problem = _check(key, scope[key.name])
        if problem:
            problems.append(f"{key.where}: {problem}")
        else:
            values[key.name] = value

    return values, problems


def _check(key: Key, value) -> tuple[object, str | None]:
    if key.kind is str:
        if not isinstance(value, str):
            return None, f"must be a string, found {_kind(value)} {value!r}"
        if key.choices is not None and value not in key.choices:
            return None, f"{value!r} is not supported, only {', '.join(key.choices)}"
        if key.pattern is not None and not key.pattern.fullmatch(value):
            return None, f"{value!r} must match {key.pattern.pattern}"
        return value, None

    # TOML booleans are Python ints, so they are refused by name
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None, f"must be a number, found {_kind(value)} {value!r}"
    try:
        number = float(value)
    except OverflowError:
        return None, "integer too large for a float"
    if not math.isfinite(number):
        return None, f"must be finite, found {value}"

    if key.above is not None and not number > key.above:
        return None, f"must be above {key.above}, found {value}"
    if key.low is not None and not key.low <= number <= key.high:
        return None, f"must lie within {key.low} to {key.high}, found {value}"
    return number, None


def _order(values: dict) -> list[str]:
    where = {key.name: key.where for key in KEYS}
    problems = []
    for lower, upper, strict in ORDER:
        low, high = values[lower], values[upper]
        if strict and not low < high:
            problems.append(f"{where[lower]} = {low} must be below {where[upper]} = {high}")
        elif not low <= high:
            problems.append(f"{where[lower]} = {low} must not exceed {where[upper]} = {high}")
    return problems


def _kind(value) -> str:
    names = {bool: "boolean", int: "integer", float: "float", str: "string",
             list: "array", dict: "table"}
    return names.get(type(value), "date or time")
