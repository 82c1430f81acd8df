# ------------------------------------------------------------------------------
# invariants.py : predicted figures held to the signoff run
# ------------------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from dayvar import DayvarError
from dayvar.characterise import load_corners
from dayvar.ngspice import NUMBER

FREQUENCY_LIMIT = 0.03          # bench f27 over predicted, less one
AGREEMENT       = 1e-9          # values.csv against the log it was read from
TAPS_HEADING    = "## 7 Taps"
F27_COLUMN      = "f27 (GHz)"
BENCH           = "tc"
ROW             = "frequency"

CODE_COLUMN     = "code"


def figure_line(name):
    """A line as signoff reads a figure: an optional ngspice prefix, then the
    first word after the sign."""
    return re.compile(rf"\s*(?:(?:const|[a-z]+\d+)\.)?{name}\s*=\s*(\S*).*", re.IGNORECASE)


F27_LINE  = figure_line("f27_ghz")
CODE_LINE = figure_line("tap_code")
SEPARATOR = re.compile(r":?-+:?")


@dataclass(frozen=True)
class Frequency:
    corner:    str
    predicted: float        # GHz, design/predicted.md
    bench:     float        # GHz, the tc bench's log

    @property
    def error(self) -> float:
        return self.bench / self.predicted - 1


def read_text(path, what) -> str:
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise DayvarError(f"{path}: cannot read {what} ({reason})") from None


def frequency(text, where) -> float:
    if not NUMBER.fullmatch(text):
        raise DayvarError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise DayvarError(f"{where}: {text!r} is not a finite frequency above zero")
    return value


def tap_code(text, where) -> int:
    if not re.fullmatch(r"[0-7]", text.strip()):
        raise DayvarError(f"{where}: {text!r} is not a tap code from 0 to 7")
    return int(text)


def cells(line) -> list[str]:
    return [cell.strip() for cell in line.strip().strip("|").split("|")]

# ==============================================================================
# Inputs
# ==============================================================================

def predicted_f27(path) -> dict:
    """{corner: f27 in GHz} from the tap table of design/predicted.md."""
    return tap_column(path, F27_COLUMN, frequency)


def predicted_codes(path) -> dict:
    """{corner: picked tap code} from the same table."""
    return tap_column(path, CODE_COLUMN, tap_code)


def tap_column(path, title, parse) -> dict:
    """{corner: value} of one column of the tap table of design/predicted.md."""
    lines = read_text(path, "the predicted figures").splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == TAPS_HEADING]
    if len(starts) != 1:
        raise DayvarError(f"{path}: {len(starts)} sections '{TAPS_HEADING}', expected one")

    # The first table of the section
    index = starts[0] + 1
    while index < len(lines) and not lines[index].startswith(("|", "## ")):
        index += 1
    if index == len(lines) or not lines[index].startswith("| Corner |"):
        raise DayvarError(f"{path}: '{TAPS_HEADING}' has no table of corners")
    names = cells(lines[index])
    if names.count(title) != 1:
        raise DayvarError(f"{path}:{index + 1}: the tap table has {names.count(title)} columns "
                          f"'{title}', expected one")
    column = names.index(title)
    if index + 1 == len(lines) or not all(SEPARATOR.fullmatch(cell) for cell in cells(lines[index + 1])):
        raise DayvarError(f"{path}:{index + 2}: the tap table has no separator line below its header")

    found = {}
    for number in range(index + 3, len(lines) + 1):
        line = lines[number - 1]
        if not line.startswith("|"):
            break
        row = cells(line)
        if len(row) != len(names):
            raise DayvarError(f"{path}:{number}: {len(row)} cells for {len(names)} columns")
        if row[0] in found:
            raise DayvarError(f"{path}:{number}: a second row for {row[0]}")
        found[row[0]] = parse(row[column], f"{path}:{number}: {row[0]}'s {title}")
    if not found:
        raise DayvarError(f"{path}: the tap table has no rows")
    return found


def bench_f27(path) -> float:
    """The one f27_ghz a tc bench log prints, in GHz."""
    return bench_value(path, "f27_ghz", F27_LINE, frequency)


def bench_code(path) -> int:
    """The one tap_code a tc bench log prints."""
    return bench_value(path, "tap_code", CODE_LINE, tap_code)


def bench_value(path, name, pattern, parse):
    lines = read_text(path, "the tc bench's log").splitlines()
    found = [(number, match[1]) for number, line in enumerate(lines, start=1)
             if (match := pattern.fullmatch(line))]
    if len(found) != 1:
        raise DayvarError(f"{path}: {len(found)} lines '{name} = ...', expected one")
    number, text = found[0]
    return parse(text, f"{path}:{number}: {name}")


def recorded_frequency(path, where) -> float:
    """The frequency row of signoff's spec/values.csv at one corner, in GHz."""
    rows = list(csv.reader(read_text(path, "the specification values").splitlines()))
    if not rows:
        raise DayvarError(f"{path}: empty")
    header = rows[0]
    missing = [name for name in ("row", "where", "value") if header.count(name) != 1]
    if missing:
        raise DayvarError(f"{path}: the header does not hold the column {', '.join(missing)} once")
    key, place, value = (header.index(name) for name in ("row", "where", "value"))
    found = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise DayvarError(f"{path}:{number}: {len(row)} fields for {len(header)} columns")
        if row[key] == ROW and row[place] == where:
            found.append((number, row[value]))
    if len(found) != 1:
        raise DayvarError(f"{path}: {len(found)} rows '{ROW}' at {where}, expected one")
    number, text = found[0]
    return frequency(text, f"{path}:{number}: {ROW} at {where}")

# ==============================================================================
# Check
# ==============================================================================

def check_frequency(predicted, run, limits) -> list[Frequency]:
    """Predicted and bench f27 of every signoff corner, in the corners' order."""
    corners = load_corners(limits)
    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DayvarError(f"{limits}: more than one corner named {', '.join(repeated)}")
    typical = [corner.name for corner in corners if corner.process == "tt"]
    if len(typical) != 1:
        raise DayvarError(f"{limits}: {len(typical)} corners of process tt, expected one")

    table = predicted_f27(predicted)
    missing = [name for name in names if name not in table]
    unknown = [name for name in table if name not in names]
    if missing or unknown:
        raise DayvarError(f"{predicted}: the tap table lacks {', '.join(missing) or 'no corner'} and has "
                          f"{', '.join(unknown) or 'no corner'} beyond those of {limits}")

    # Each corner's bench must have run the tap its prediction is for
    folder = Path(run) / "spec"
    codes = predicted_codes(predicted)
    for name in names:
        ran = bench_code(folder / BENCH / name / "command.log")
        if ran != codes[name]:
            raise DayvarError(f"{folder / BENCH / name / 'command.log'}: the tc bench ran tap {ran} at {name}, "
                              f"but {predicted} predicts f27 at tap {codes[name]}")
    found = [Frequency(name, table[name], bench_f27(folder / BENCH / name / "command.log")) for name in names]

    # signoff's table must hold the figure that the tt log printed
    name, = typical
    recorded = recorded_frequency(folder / "values.csv", name)
    printed = next(row.bench for row in found if row.corner == name)
    if abs(recorded / printed - 1) > AGREEMENT:
        raise DayvarError(f"{folder / 'values.csv'}: {ROW} at {name} is {recorded:g} GHz, but "
                          f"{folder / BENCH / name / 'command.log'} prints f27_ghz = {printed:g}")
    return found


def worst(found) -> Frequency:
    """The corner of the largest error in size; the first on a tie."""
    return max(found, key=lambda row: abs(row.error))
