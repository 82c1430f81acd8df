# ------------------------------------------------------------------------------
# design.py : reader of design/sizes.toml
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from dayvar import DayvarError
from dayvar.spiral import Geometry

# Keys of each section, with their kind and lower bound
SCHEMA = {
    "pair_nmos": {"finger_w": (float, 0.3), "l": (float, 0.6), "fingers": (int, 2)},
    "pair_pmos": {"finger_w": (float, 0.3), "l": (float, 0.5), "fingers": (int, 2)},
    "tail":      {"finger_w": (float, 0.3), "l": (float, 0.5), "fingers": (int, 2)},
    "reference": {"finger_w": (float, 0.3), "l": (float, 0.6),
                  "mirror_fingers": (int, 2), "diode_fingers": (int, 2),
                  "wide_fingers": (int, 2),
                  "resistor_w": (float, 0.5), "resistor_l": (float, 0.5)},
    "startup":   {"pullup_w": (float, 0.3), "pullup_l": (float, 0.5),
                  "sense_fingers": (int, 1), "kick_fingers": (int, 1),
                  "finger_w": (float, 0.3), "l": (float, 0.6)},
    "source_resistor": {"w": (float, 0.5), "l": (float, 0.5)},
    "varactor":  {"finger_w": (float, 0.3), "l": (float, 0.5), "fingers": (int, 2)},
    "tank_cap":  {"w": (float, 1.14), "l": (float, 1.14)},
    "bias_cap":  {"w": (float, 1.14), "l": (float, 1.14)},
    "spiral":    {"w": (float, 2.0), "s": (float, 2.1), "d": (float, 15.48), "turns": (int, 1)},
}

# Tap ratios of the bias divider, written once the taps are placed, and the
# tail-gate filter; sizes files of the earlier designs have neither
OPTIONAL = {
    "tail_filter": {"rf_w": (float, 0.5), "rf_l": (float, 0.5), "rf_b": (int, 0),
                    "cf_w": (float, 1.14), "cf_l": (float, 1.14)},
    "selector":  {"pass_w": (float, 0.3), "pass_l": (float, 0.5), "pass_fingers": (int, 1),
                  "inverter_nmos_w": (float, 0.3), "inverter_nmos_l": (float, 0.6),
                  "inverter_pmos_w": (float, 0.3), "inverter_pmos_l": (float, 0.5)},
    "divider": {**{f"tap{code}": (float, 0.0) for code in range(8)}, "default": (int, 0),
                "w": (float, 0.5), "r_total": (float, 1000.0)},
}

# Finger counts that the common-centroid rows need in pairs
EVEN = [("pair_nmos", "fingers"), ("pair_pmos", "fingers"), ("tail", "fingers"),
        ("reference", "mirror_fingers"), ("reference", "diode_fingers"),
        ("reference", "wide_fingers"), ("startup", "sense_fingers"),
        ("varactor", "fingers")]


def load_sizes(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DayvarError(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise DayvarError(f"{path}: not UTF-8 text")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DayvarError(f"{path}: not valid TOML ({error})")

    unknown = sorted(set(data) - set(SCHEMA) - set(OPTIONAL))
    if unknown:
        raise DayvarError(f"{path}: unknown section [{unknown[0]}]")

    sizes = {}
    sections = dict(SCHEMA, **{name: keys for name, keys in OPTIONAL.items() if name in data})
    for section, keys in sections.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise DayvarError(f"{path}: missing section [{section}]")
        extra = sorted(set(table) - set(keys))
        if extra:
            raise DayvarError(f"{path}: unknown key {section}.{extra[0]}")
        sizes[section] = {}
        for key, (kind, least) in keys.items():
            if key not in table:
                raise DayvarError(f"{path}: missing key {section}.{key}")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DayvarError(f"{path}: {section}.{key} must be a number")
            if kind is int and not isinstance(value, int):
                raise DayvarError(f"{path}: {section}.{key} must be a whole number")
            if abs(value) > 1e6 or not math.isfinite(value):
                raise DayvarError(f"{path}: {section}.{key} = {value} is not a finite size")
            if value < least:
                raise DayvarError(f"{path}: {section}.{key} = {value} is below {least}")
            sizes[section][key] = kind(value)

    for section, key in EVEN:
        if sizes[section][key] % 2:
            raise DayvarError(f"{path}: {section}.{key} must be even")

    if "divider" in sizes:
        divider = sizes["divider"]
        ratios = [divider[f"tap{code}"] for code in range(8)]
        if not all(0 < ratio < 1 for ratio in ratios):
            raise DayvarError(f"{path}: divider taps must lie between 0 and 1 of vdd")
        if any(above <= below for below, above in zip(ratios, ratios[1:])):
            raise DayvarError(f"{path}: divider taps must rise with the code")
        if divider["default"] > 7:
            raise DayvarError(f"{path}: divider.default = {divider['default']} is not a code of 0 to 7")

    try:
        spiral_geometry(sizes).validate()
    except DayvarError as error:
        raise DayvarError(f"{path}: spiral: {error}") from None
    return sizes


def spiral_geometry(sizes) -> Geometry:
    part = sizes["spiral"]
    return Geometry(part["w"], part["s"], part["d"], part["turns"])
