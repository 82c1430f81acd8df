# ------------------------------------------------------------------------------
# openloop.py : core netlist with both gate groups opened
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

from dayvar import DayvarError

# Cross-coupled groups: drain node, closed-loop gate node, new gate node
GROUPS = {
    "mp1": ("outp", "outn", "gate_a"),
    "mn1": ("outp", "outn", "gate_a"),
    "mp2": ("outn", "outp", "gate_b"),
    "mn2": ("outn", "outp", "gate_b"),
}
COPY = {"outp": "copy_outp", "outn": "copy_outn", "top": "copy_top", "nsrc": "copy_nsrc", "vss": "vss"}
INSTANCE = re.compile(r"^x(mp1|mn1|mp2|mn2)_(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$")


def open_core(text, expected_widths) -> str:
    """The core subcircuit with the pair's gates moved onto gate_a and gate_b,
    and a dummy on each tank node in their place. Each dummy's drain and source
    follow copies of the nodes they sit on, so it loads the node as the gate
    did and draws no current from the core."""
    match = re.search(r"^\.subckt lcosc_core (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if match is None:
        raise DayvarError("the core netlist holds no subckt lcosc_core")
    body = []
    dummies = []
    widths = {group: 0.0 for group in GROUPS}
    for line in match[2].splitlines():
        found = INSTANCE.match(line)
        if not found:
            body.append(line)
            continue
        group, index, drain, gate, source, bulk, model, rest = found.groups()
        expected_drain, expected_gate, new_gate = GROUPS[group]
        if gate != expected_gate or expected_drain not in (drain, source):
            raise DayvarError(f"x{group}_{index}: gate {gate} and diffusions {drain}, {source} are not "
                              f"those of the cross-coupled pair")
        width = re.search(r"\bw=([0-9.]+)u\b", rest)
        if width is None:
            raise DayvarError(f"x{group}_{index}: no width in um")
        widths[group] += float(width[1])
        body.append(f"x{group}_{index} {drain} {new_gate} {source} {bulk} {model} {rest}")
        dummies.append(f"xdummy_{group}_{index} {COPY.get(drain, drain)} {gate} {COPY.get(source, source)} "
                       f"{COPY.get(bulk, bulk)} {model} {rest}")
    for group, width in widths.items():
        if not math.isclose(width, expected_widths[group], rel_tol=1e-9):
            raise DayvarError(f"{group}: the opened fingers add up to {width:g} um, the design has "
                              f"{expected_widths[group]:g} um")
    copies = [f"e_{name} {name} 0 {node} 0 1" for node, name in COPY.items() if node != "vss"]
    return "\n".join([".subckt lcosc_core_open " + match[1] + " gate_a gate_b", *body,
                      "* dummies on the tank nodes", *dummies, *copies, ".ends lcosc_core_open"]) + "\n"


def expected_widths(sizes) -> dict:
    return {"mp1": sizes["pair_pmos"]["fingers"] * sizes["pair_pmos"]["finger_w"],
            "mp2": sizes["pair_pmos"]["fingers"] * sizes["pair_pmos"]["finger_w"],
            "mn1": sizes["pair_nmos"]["fingers"] * sizes["pair_nmos"]["finger_w"],
            "mn2": sizes["pair_nmos"]["fingers"] * sizes["pair_nmos"]["finger_w"]}


def zero_phase_gain(path, low_hz, high_hz) -> tuple[float, float]:
    """Frequency and gain in dB where the return ratio's phase falls through 0,
    from wrdata columns frequency, real, frequency, imaginary."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DayvarError(f"{path}: cannot read the return ratio ({error.strerror})") from None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            frequency, real, _, imaginary = (float(field) for field in fields)
        except ValueError:
            raise DayvarError(f"{path}:{number}: expected four numbers") from None
        rows.append((frequency, real, imaginary))
    found = []
    for (f1, r1, i1), (f2, r2, i2) in zip(rows, rows[1:]):
        if low_hz <= f1 and f2 <= high_hz and i1 > 0 >= i2 and r1 > 0 and r2 > 0:
            part = i1 / (i1 - i2)
            frequency = f1 + part * (f2 - f1)
            found.append((frequency, 20 * math.log10(r1 + part * (r2 - r1))))
    if len(found) != 1:
        raise DayvarError(f"{path}: {len(found)} crossings of 0 degrees between {low_hz / 1e9:g} and "
                          f"{high_hz / 1e9:g} GHz, expected one")
    return found[0]
