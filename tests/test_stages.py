# ------------------------------------------------------------------------------
# test_stages.py : stage lines and the stage table of make test
# ------------------------------------------------------------------------------

import sys

import pytest

from dayvar.stages import StageError, main, read_log, run, table

GOOD = "stage sizing: wall 612.3 s, cpu 1190.8 s, status 0\nstage pytest: wall 95.0 s, cpu 90.2 s, status 0\n"


def write(tmp_path, text):
    path = tmp_path / "stages.txt"
    path.write_text(text)
    return path


def test_run_logs_wall_and_cpu(tmp_path):
    log = tmp_path / "stages.txt"
    busy = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"
    assert run("busy", log, [sys.executable, "-c", busy]) == 0
    stage, = read_log(log, ["busy"])
    assert stage["cpu"] >= 0.3
    assert stage["wall"] >= stage["cpu"] - 0.1


def test_failed_command_is_logged_and_returned(tmp_path):
    log = tmp_path / "stages.txt"
    assert run("broken", log, [sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert log.read_text().strip().endswith("status 3")
    with pytest.raises(StageError, match="stage broken failed with status 3"):
        read_log(log, [])


def test_missing_command_is_a_failed_stage(tmp_path):
    log = tmp_path / "stages.txt"
    assert run("absent", log, [str(tmp_path / "no-such-tool")]) == 127
    with pytest.raises(StageError, match="failed with status 127"):
        read_log(log, [])


def test_table_sums_the_stages(tmp_path):
    text = table(read_log(write(tmp_path, GOOD), ["sizing", "pytest"]))
    assert text.splitlines()[-1].split() == ["total", "707.3", "1281.0"]


@pytest.mark.parametrize("text, message", [
    ("stage sizing: wall 612.3 s, status 0\n",              "no stage line with wall and CPU seconds"),
    ("stage sizing: wall 612.3 s, cpu s, status 0\n",       "no stage line with wall and CPU seconds"),
    ("stage sizing: wall 612.3 s, cpu 1.0 s, status 1\n",   "stage sizing failed with status 1"),
    ("stage sizing: wall 612.3 s, cpu 1.0 s, status -9\n",  "stage sizing failed with status -9"),
    (GOOD + GOOD,                                           "more than one line for the stage pytest, sizing"),
    ("sizing took ten minutes\n",                           "no stage line"),
])
def test_bad_logs_fail(tmp_path, text, message):
    with pytest.raises(StageError, match=message):
        read_log(write(tmp_path, text), [])


def test_missing_stage_fails(tmp_path):
    with pytest.raises(StageError, match="no line for the stage signoff"):
        read_log(write(tmp_path, GOOD), ["sizing", "signoff", "pytest"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(StageError, match="cannot read the stage log"):
        read_log(tmp_path / "absent.txt", [])


def test_command_line_exit_status(tmp_path, capsys):
    path = write(tmp_path, GOOD)
    assert main(["table", str(path), "--expect", "sizing,pytest"]) == 0
    assert main(["table", str(path), "--expect", "sizing,oxide"]) == 2
    assert "no line for the stage oxide" in capsys.readouterr().err
    assert main(["run", str(tmp_path / "log.txt"), "BadName", "--", "true"]) == 2
