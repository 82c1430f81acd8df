# ------------------------------------------------------------------------------
# test_recorded.py : record files and deck digests of the replayed sizings
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from dayvar import DayvarError, ngspice
from dayvar.frequency import Trace
from recorded import Missing, Replay, digest, op_line, read_records, tran_line

HEAD = "# Recorded by 'python3 tests/cases/size/record.py case' with ngspice-45: a test file\n"


def job(folder, deck):
    return ngspice.Run(Path(folder), deck, 27.0)


def trace():
    return Trace((1e-9, 2e-9), (2e-9, 3e-9), (2.1e9, 2.1000001e9), (2.5, 2.5), (1.27, 1.27), (1.7e-3, 1.7e-3),
                 (2.4, 2.41))

# ==============================================================================
# Digest
# ==============================================================================

def test_digest_follows_the_included_contents_not_the_path(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "core.spice").write_text(".subckt core a b\n.ends\n")
    first = digest(f"* deck\n.include {tmp_path / 'a' / 'core.spice'}\n.end\n")
    assert first == digest(f"* deck\n.include {tmp_path / 'b' / 'core.spice'}\n.end\n")

    (tmp_path / "b" / "core.spice").write_text(".subckt core a c\n.ends\n")
    assert first != digest(f"* deck\n.include {tmp_path / 'b' / 'core.spice'}\n.end\n")


def test_digest_follows_a_changed_line():
    assert digest("* deck\nvdd vdd 0 3.3\n") != digest("* deck\nvdd vdd 0 3.0\n")


def test_digest_of_a_missing_include_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        digest(f".include {tmp_path / 'absent.spice'}\n")

# ==============================================================================
# Record file
# ==============================================================================

def test_round_trip(tmp_path):
    log = "noise\nvcm = 1.2345678901e+00\nidd_ma = 2.5e+00\n"
    path = tmp_path / "case.runs"
    path.write_text(HEAD + "\n".join([op_line("k1", log), tran_line("k2", 32, trace()),
                                      tran_line("k3", 32, DayvarError("not settled: a test"))]) + "\n")
    ops, transients = read_records(path)

    assert ops == {"k1": "vcm = 1.2345678901e+00\nidd_ma = 2.5e+00\n"}
    assert ngspice.printed(ops["k1"], "vcm", 1, "k1") == [1.2345678901]
    assert transients["k2"] == (32, trace())
    assert transients["k3"] == (32, "not settled: a test")


@pytest.mark.parametrize("body, message", [
    ("op k1 vcm=abc\n",                              "garbled record"),
    ("op k1\n",                                      "garbled record"),
    ("tran k2 32 trace starts=1,2\n",                "columns of a trace are not"),
    ("tran k2 x trace\n",                            "garbled record"),
    ("wave k2 32\n",                                 "unknown kind 'wave'"),
])
def test_garbled_records_fail(tmp_path, body, message):
    path = tmp_path / "case.runs"
    path.write_text(HEAD + body)
    with pytest.raises(Missing, match=message):
        read_records(path)


def test_trace_columns_of_unequal_length_fail(tmp_path):
    line = tran_line("k2", 32, trace()).replace("swings=2.4,2.41", "swings=2.4")
    path = tmp_path / "case.runs"
    path.write_text(HEAD + line + "\n")
    with pytest.raises(Missing, match="differ in length"):
        read_records(path)


def test_record_without_its_run_line_fails(tmp_path):
    path = tmp_path / "case.runs"
    path.write_text(op_line("k1", "vcm = 1\n") + "\n")
    with pytest.raises(Missing, match="first line does not name the recording run"):
        read_records(path)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(Missing, match="cannot read the recorded runs"):
        read_records(tmp_path / "absent.runs")

# ==============================================================================
# Replay
# ==============================================================================

def test_replay_answers_by_digest_and_names_the_script(tmp_path):
    deck = "* op deck\nvdd vdd 0 3.3\n.end\n"
    path = tmp_path / "budget_300u.runs"
    path.write_text(HEAD + op_line(digest(deck), "vcm = 1.25\n") + "\n" +
                    tran_line(digest(deck + "tran 1p 1n\n"), 32, trace()) + "\n")
    replay = Replay(path)

    assert replay.run_all([job(tmp_path / "a", deck)], 1) == ["vcm = 1.25\n"]
    assert replay.run_windows([job(tmp_path / "b", deck + "tran 1p 1n\n")], 1) == [trace()]
    assert replay.answered == 2
    with pytest.raises(Missing, match=r"no recorded run .* record the runs again with "
                                      r"'python3 tests/cases/size/record\.py budget_300u'"):
        replay.run_all([job(tmp_path / "c", deck.replace("3.3", "3.0"))], 1)
    with pytest.raises(Missing, match="recorded with windows of 32 periods, read with 16"):
        replay.run_windows([job(tmp_path / "b", deck + "tran 1p 1n\n")], 1, 16)


def test_replayed_error_is_a_dayvar_error(tmp_path):
    deck = "* tran deck\ntran 1p 1n\n"
    path = tmp_path / "case.runs"
    path.write_text(HEAD + tran_line(digest(deck), 32, DayvarError("not settled: a test")) + "\n")
    found, = Replay(path).run_windows([job(tmp_path / "a", deck)], 1)
    assert isinstance(found, DayvarError) and str(found) == "not settled: a test"


def test_replay_refuses_a_direct_run(tmp_path, monkeypatch):
    path = tmp_path / "case.runs"
    path.write_text(HEAD)
    Replay(path).install(monkeypatch)
    with pytest.raises(Missing, match="a single ngspice run during a replay"):
        ngspice.run(job(tmp_path / "a", "* deck\n"))
