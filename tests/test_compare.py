# ------------------------------------------------------------------------------
# test_compare.py : rebuilt against committed tables
# ------------------------------------------------------------------------------

import shutil

import pytest

from dayvar import ROOT, DayvarError
from dayvar.compare import FLOOR, RELATIVE, TABLES, TEXT_REPORTS, compare_dirs, compare_table
from dayvar.tables import write_table

CASES     = ROOT / "tests" / "cases" / "compare"
COMMITTED = ROOT / "tables"
CV        = CASES / "cv.csv"
WINDOW    = CASES / "window.csv"


def only_problem(problems) -> str:
    assert len(problems) == 1, problems
    return problems[0]

# ==============================================================================
# Agreement
# ==============================================================================

def test_tolerance_constants():
    assert RELATIVE == 1e-4
    assert FLOOR == 1e-6
    assert TABLES == ("varactor_cv", "gmid_nmos", "gmid_pmos", "window")


def test_identical_tables_agree():
    assert compare_table(CV, CV, "varactor_cv") == []
    assert compare_table(WINDOW, WINDOW, "window") == []


def test_committed_tables_agree_with_themselves():
    assert compare_dirs(COMMITTED, COMMITTED) == []

# ==============================================================================
# Tolerance edges
# ==============================================================================

def test_relative_inside_agrees():
    assert compare_table(CV, CASES / "cv_inside.csv", "varactor_cv") == []


def test_relative_past_is_reported():
    problem = only_problem(compare_table(CV, CASES / "cv_past.csv", "varactor_cv"))
    assert "c_ff differs on 1 rows" in problem
    assert "line 4 (process=tt temp_c=-20 vgb_v=-2.95)" in problem
    assert "46.7534 committed, 46.7586 rebuilt" in problem
    assert "1.1 times the tolerance" in problem


def test_floor_inside_agrees():
    assert compare_table(WINDOW, CASES / "window_floor_inside.csv", "window") == []


def test_floor_past_is_reported():
    problem = only_problem(compare_table(WINDOW, CASES / "window_floor_past.csv", "window"))
    assert "tc_min_ppm_k differs on 1 rows" in problem
    assert "line 5 (corner=slow_hot process=ss amplitude_v=0.7)" in problem
    assert "-0.0125 committed, -0.012625 rebuilt" in problem
    assert "1.11 times the tolerance" in problem


def test_zero_column_is_exact(tmp_path):
    row = ["tt", "27", "-3", 0.0, 0.0, 0.0, 0.0]
    write_table(tmp_path / "zero.csv", "varactor_cv", "zero column", [row])
    write_table(tmp_path / "tiny.csv", "varactor_cv", "tiny value", [row[:3] + [1e-30, 0.0, 0.0, 0.0]])

    assert compare_table(tmp_path / "zero.csv", tmp_path / "zero.csv", "varactor_cv") == []
    problem = only_problem(compare_table(tmp_path / "zero.csv", tmp_path / "tiny.csv", "varactor_cv"))
    assert "c_ff differs on 1 rows" in problem
    assert "0 committed, 1e-30 rebuilt, 1e+04 times the tolerance" in problem

# ==============================================================================
# Worst deviation, both orders
# ==============================================================================

WORST = [
    ("cv_worst_first.csv", "line 3 (process=tt temp_c=-20 vgb_v=-3)",
     "46.7476 committed, 46.7616 rebuilt, 2.96 times"),
    ("cv_worst_last.csv",  "line 5 (process=tt temp_c=27 vgb_v=-3)",
     "46.6298 committed, 46.6438 rebuilt, 2.97 times"),
]


@pytest.mark.parametrize("case, row, values", WORST)
def test_worst_is_reported(case, row, values):
    problem = only_problem(compare_table(CV, CASES / case, "varactor_cv"))
    assert "c_a500_ff differs on 2 rows" in problem
    assert f"worst at {row}" in problem
    assert values in problem

# ==============================================================================
# Keys, words and rows
# ==============================================================================

TEXT = [
    ("cv_key_process.csv", "varactor_cv", CV,     "varactor_cv: line 4: process 'tt' committed, 'ff' rebuilt"),
    ("cv_key_vgb.csv",     "varactor_cv", CV,     "varactor_cv: line 5: vgb_v '-3' committed, '-3.05' rebuilt"),
    ("window_regions.csv", "window",      WINDOW, "window: line 4: regions 'negative positive' committed, "
                                                  "'negative flat positive' rebuilt"),
]


@pytest.mark.parametrize("case, name, committed, expected", TEXT)
def test_changed_text_is_reported(case, name, committed, expected):
    assert only_problem(compare_table(committed, CASES / case, name)) == expected


def test_missing_row_is_reported():
    problems = compare_table(CV, CASES / "cv_missing_row.csv", "varactor_cv")
    assert problems[0] == "varactor_cv: 3 rows rebuilt, 4 committed"
    assert problems[1].startswith("varactor_cv: line 4: temp_c '-20' committed, '27' rebuilt")
    assert problems[2].startswith("varactor_cv: line 5: vgb_v '-3' committed, '-2.95' rebuilt")
    assert len(problems) == 3


def test_extra_row_is_reported():
    problem = only_problem(compare_table(CV, CASES / "cv_extra_row.csv", "varactor_cv"))
    assert problem == "varactor_cv: 5 rows rebuilt, 4 committed"


@pytest.mark.parametrize("changed", [TEXT_REPORTS, TEXT_REPORTS + 1])
def test_changed_text_report_is_capped(tmp_path, changed):
    rows = [["tt", "27", f"{-3 + 0.05 * index:.6g}", 46.6, 46.6, 46.6, 46.6] for index in range(changed + 1)]
    renamed = [["ff"] + row[1:] for row in rows[:changed]] + rows[changed:]
    write_table(tmp_path / "committed.csv", "varactor_cv", "cap case", rows)
    write_table(tmp_path / "rebuilt.csv", "varactor_cv", "cap case", renamed)

    problems = compare_table(tmp_path / "committed.csv", tmp_path / "rebuilt.csv", "varactor_cv")
    lines = [problem for problem in problems if ": line " in problem]
    assert [line.split(":")[1] for line in lines] == [f" line {3 + index}" for index in range(TEXT_REPORTS)]
    if changed > TEXT_REPORTS:
        assert problems[-1] == "varactor_cv: 1 more lines with changed text"
        assert len(problems) == TEXT_REPORTS + 1
    else:
        assert len(problems) == TEXT_REPORTS

# ==============================================================================
# Folders
# ==============================================================================

def test_dirs_report_a_changed_table(tmp_path):
    committed = tmp_path / "committed"
    rebuilt   = tmp_path / "rebuilt"
    committed.mkdir()
    rebuilt.mkdir()
    shutil.copy(CV, committed / "varactor_cv.csv")
    shutil.copy(WINDOW, committed / "window.csv")
    shutil.copy(CASES / "cv_past.csv", rebuilt / "varactor_cv.csv")
    shutil.copy(CASES / "window_regions.csv", rebuilt / "window.csv")

    problems = compare_dirs(committed, rebuilt, names=("varactor_cv", "window"))
    assert len(problems) == 2
    assert problems[0].startswith("varactor_cv: c_ff differs")
    assert problems[1].startswith("window: line 4: regions")


@pytest.mark.parametrize("side", ["committed", "rebuilt"])
def test_dirs_missing_table(tmp_path, side):
    partial = tmp_path / "partial"
    partial.mkdir()
    for name in TABLES[:-1]:
        shutil.copy(COMMITTED / f"{name}.csv", partial / f"{name}.csv")
    folders = (partial, COMMITTED) if side == "committed" else (COMMITTED, partial)

    with pytest.raises(DayvarError, match="window.csv: table not found"):
        compare_dirs(*folders)


def test_dirs_missing_folder(tmp_path):
    with pytest.raises(DayvarError, match="table not found"):
        compare_dirs(COMMITTED, tmp_path / "absent")

# ==============================================================================
# Refused inputs
# ==============================================================================

# file, reason in the message
GARBLED = [
    ("absent.csv",          "table not found"),
    ("cv_no_generated.csv", "the first line does not name 'dayvar characterise'"),
    ("cv_columns.csv",      "the column line is not process,temp_c,vgb_v,c_ff"),
    ("cv_not_number.csv",   ":4: c_a700_ff = '46.73.49' is not a finite number"),
    ("cv_short_row.csv",    ":4: 6 fields, expected 7"),
]


@pytest.mark.parametrize("side", ["committed", "rebuilt"])
@pytest.mark.parametrize("case, reason", GARBLED)
def test_garbled_is_refused(case, reason, side):
    path = CASES / case
    assert path.is_file() == (case != "absent.csv")
    paths = (path, CV) if side == "committed" else (CV, path)

    with pytest.raises(DayvarError) as caught:
        compare_table(*paths, "varactor_cv")
    assert str(path) in str(caught.value)
    assert reason in str(caught.value)


def test_unknown_table_is_refused():
    with pytest.raises(DayvarError, match="no table is called 'inductor_q'"):
        compare_table(CV, CV, "inductor_q")
