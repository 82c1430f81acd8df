# ------------------------------------------------------------------------------
# test_frequency.py : oscillation frequency from a waveform
# ------------------------------------------------------------------------------

import math

import pytest

from dayvar import ROOT, DayvarError
from dayvar.frequency import WINDOW_PERIODS, read_waveform, rising_crossings, window_frequencies

CASES = ROOT / "tests" / "cases" / "frequency"

F_HZ       = 2.1e9
PER_PERIOD = 400


def write_sine(path, periods, phase=0.0, f_hz=F_HZ, amplitude=1.6):
    """A sine in wrdata's form, one sample per line with time and value."""
    step = 1 / f_hz / PER_PERIOD
    with open(path, "w") as out:
        for index in range(periods * PER_PERIOD + 1):
            time = index * step
            value = amplitude * math.sin(2 * math.pi * f_hz * time + phase)
            out.write(f" {time:.10e}  {value:.10e} \n")
    return path

# ==============================================================================
# Known sine
# ==============================================================================

# The frequency comes from the sine's own definition here, so these cases are
# a second method for the measurement.
@pytest.mark.parametrize("phase", [0.0, 1.234])
def test_sine_windows(tmp_path, phase):
    times, values = read_waveform(write_sine(tmp_path / "wave.txt", 200, phase))
    windows = window_frequencies(times, values)

    assert len(windows) == 6
    for frequency in windows:
        assert frequency == pytest.approx(F_HZ, rel=1e-6)


def test_hand_crossing():
    assert rising_crossings([0.0, 4.0], [-1.0, 3.0]) == [1.0]


def test_falling_edge_not_counted():
    assert rising_crossings([0.0, 4.0], [3.0, -1.0]) == []

# ==============================================================================
# Window edge
# ==============================================================================

# With a start phase of 0.3 rad, n whole periods hold exactly n rising crossings
def test_one_crossing_short_of_a_window(tmp_path):
    times, values = read_waveform(write_sine(tmp_path / "wave.txt", WINDOW_PERIODS, 0.3))

    assert len(rising_crossings(times, values)) == WINDOW_PERIODS
    with pytest.raises(DayvarError, match="fewer than"):
        window_frequencies(times, values)


def test_one_whole_window(tmp_path):
    times, values = read_waveform(write_sine(tmp_path / "wave.txt", WINDOW_PERIODS + 1, 0.3))

    assert len(rising_crossings(times, values)) == WINDOW_PERIODS + 1
    windows = window_frequencies(times, values)
    assert len(windows) == 1
    assert windows[0] == pytest.approx(F_HZ, rel=1e-6)

# ==============================================================================
# Refused waveforms
# ==============================================================================

# file, text in the message
REFUSED = [
    ("missing.txt",      "cannot read"),
    ("three_fields.txt", "3 fields"),
    ("word.txt",         "not two numbers"),
    ("nan.txt",          "not finite"),
    ("inf.txt",          "not finite"),
    ("time_equal.txt",   "does not increase"),
    ("time_back.txt",    "does not increase"),
    ("empty.txt",        "empty"),
]


@pytest.mark.parametrize("name, message", REFUSED)
def test_refused(name, message):
    with pytest.raises(DayvarError, match=message):
        read_waveform(CASES / name)
