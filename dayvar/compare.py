# ------------------------------------------------------------------------------
# compare.py : rebuilt tables against the committed ones
# ------------------------------------------------------------------------------

from pathlib import Path

from dayvar import DayvarError
from dayvar.tables import SCHEMAS, read_table

# ==============================================================================
# Tolerance
# ==============================================================================

# Six-digit rounding alone is 5e-6 relative. 1e-4 leaves room for last-digit
# differences of ngspice between machines and still catches a changed model or deck.
RELATIVE = 1e-4

# Times the largest committed magnitude of the column, for values near zero
FLOOR = 1e-6

TABLES = ("varactor_cv", "gmid_nmos", "gmid_pmos", "window")

TEXT_REPORTS = 5

# ==============================================================================
# Comparison
# ==============================================================================

def row_name(row, keys) -> str:
    return " ".join(f"{key}={row[key]}" for key in keys)


def compare_table(committed_path, rebuilt_path, name) -> list[str]:
    if name not in SCHEMAS:
        raise DayvarError(f"no table is called {name!r}")
    committed = read_table(committed_path, name)
    rebuilt   = read_table(rebuilt_path, name)
    schema    = SCHEMAS[name]
    keys      = schema["keys"]
    texts     = keys + schema.get("words", ())
    problems  = []

    # row count
    if len(rebuilt) != len(committed):
        problems.append(f"{name}: {len(rebuilt)} rows rebuilt, {len(committed)} committed")

    # key and word fields, row by row
    changed = []
    for number, (old, new) in enumerate(zip(committed, rebuilt), start=3):
        fields = [f"{column} {old[column]!r} committed, {new[column]!r} rebuilt"
                  for column in texts if old[column] != new[column]]
        if fields:
            changed.append(f"{name}: line {number}: " + "; ".join(fields))
    problems += changed[:TEXT_REPORTS]
    if len(changed) > TEXT_REPORTS:
        problems.append(f"{name}: {len(changed) - TEXT_REPORTS} more lines with changed text")

    # numbers, on rows whose keys match
    pairs = [(number, old, new) for number, (old, new) in enumerate(zip(committed, rebuilt), start=3)
             if all(old[key] == new[key] for key in keys)]
    for column in schema["numbers"]:
        column_max = max(abs(row[column]) for row in committed)
        worst = None
        count = 0
        for number, old, new in pairs:
            a, b    = old[column], new[column]
            allowed = RELATIVE * max(abs(a), abs(b)) + FLOOR * column_max
            if abs(a - b) <= allowed:
                continue
            count += 1
            ratio = abs(a - b) / allowed
            if worst is None or ratio > worst[0]:
                worst = (ratio, number, old, a, b)
        if worst is not None:
            ratio, number, old, a, b = worst
            problems.append(f"{name}: {column} differs on {count} rows, worst at line {number} "
                            f"({row_name(old, keys)}): {a:.6g} committed, {b:.6g} rebuilt, "
                            f"{ratio:.3g} times the tolerance")
    return problems


def compare_dirs(committed_dir, rebuilt_dir, names=TABLES) -> list[str]:
    problems = []
    for name in names:
        problems += compare_table(Path(committed_dir) / f"{name}.csv",
                                  Path(rebuilt_dir) / f"{name}.csv", name)
    return problems
