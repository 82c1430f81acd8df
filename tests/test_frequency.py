# ------------------------------------------------------------------------------
# test_frequency.py : oscillation frequency from a waveform
# ------------------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from dayvar import ROOT, DayvarError
from dayvar.frequency import (HOLD_NS, WINDOW_PERIODS, Trace, measure, pin_source, read_columns, read_trace,
                              read_waveform, rising_crossings, settle, settle_held, top_body, top_deck,
                              transient_deck, window_frequencies, window_mean)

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
    ("three_fields.txt", "found 3"),
    ("word.txt",         "no finite number"),
    ("nan.txt",          "no finite number"),
    ("inf.txt",          "no finite number"),
    ("time_equal.txt",   "does not increase"),
    ("time_back.txt",    "does not increase"),
    ("empty.txt",        "empty"),
]


@pytest.mark.parametrize("name, message", REFUSED)
def test_refused(name, message):
    with pytest.raises(DayvarError, match=message):
        read_waveform(CASES / name)


# ==============================================================================
# Settling and the measurement of a transient
# ==============================================================================

def write_transient(path, frequency, periods, bias=lambda time: 1.65, chirp=0.0):
    """vd, vcm, vb and idd as wrdata writes them; chirp moves the frequency
    by that fraction over the whole record."""
    samples = 400
    stop = periods / frequency
    lines = []
    phase = 0.0
    step = 1 / frequency / samples
    for index in range(periods * samples + 1):
        time = index * step
        local = frequency * (1 + chirp * time / stop)
        value = math.sin(phase + 0.1)
        phase += 2 * math.pi * local * step
        lines.append(f"{time:.12e} {value:.12e} {time:.12e} 0.9 {time:.12e} {bias(time):.12e} "
                     f"{time:.12e} 1.7e-3")
    path.write_text("\n".join(lines) + "\n")


def test_measure_settled(tmp_path):
    path = tmp_path / "wave.txt"
    write_transient(path, 2.1e9, 200)
    found = measure(path)

    assert found.frequency_hz == pytest.approx(2.1e9, rel=1e-6)
    assert found.vbias == pytest.approx(1.65)
    assert found.vcm == pytest.approx(0.9)
    assert found.idd_ma == pytest.approx(1.7)
    assert found.swing_vpp == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("ppm, settled", [(1.9, True), (2.1, False)])
def test_settle_frequency_edge(ppm, settled):
    frequencies = [2.1e9, 2.1e9 * (1 + ppm * 1e-6)]
    if settled:
        settle(frequencies, [1.65, 1.65])
    else:
        with pytest.raises(DayvarError, match="not settled: the last two windows differ by 2.10 ppm"):
            settle(frequencies, [1.65, 1.65])


@pytest.mark.parametrize("millivolts, settled", [(0.099, True), (0.101, False)])
def test_settle_bias_edge(millivolts, settled):
    biases = [1.65, 1.65 + millivolts * 1e-3]
    if settled:
        settle([2.1e9, 2.1e9], biases)
    else:
        with pytest.raises(DayvarError, match="v\\(vbias\\) moved by 0.101 mV"):
            settle([2.1e9, 2.1e9], biases)


def test_settle_needs_two_windows():
    with pytest.raises(DayvarError, match="1 whole windows"):
        settle([2.1e9], [1.65])


def test_measure_drifting_frequency(tmp_path):
    # 200 ppm over 200 periods is about 32 ppm between windows
    path = tmp_path / "wave.txt"
    write_transient(path, 2.1e9, 200, chirp=200e-6)
    with pytest.raises(DayvarError, match="not settled: the last two windows"):
        measure(path)


def test_measure_slow_bias(tmp_path):
    # a bias node still charging at 1 mV per 10 ns is never settled
    path = tmp_path / "wave.txt"
    write_transient(path, 2.1e9, 200, bias=lambda time: 1.65 - 1e5 * time)
    with pytest.raises(DayvarError, match="not settled: v\\(vbias\\) moved"):
        measure(path)


def test_window_mean_hand_case():
    # a ramp from 0 to 4 over 0..4 averages 1.5 between 1 and 2
    assert window_mean([0.0, 4.0], [0.0, 4.0], 1.0, 2.0) == pytest.approx(1.5)


def test_time_columns_disagree(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1 1 1.5 2\n")
    with pytest.raises(DayvarError, match="time columns disagree"):
        read_columns(path, 2)

# ==============================================================================
# Top deck with the divider, selector and vbias hold
# ==============================================================================

TOP = """* header
.subckt lcosc vdd vss outp outn tap0 tap1 tap2
xcore vdd vss outp outn vbias lcosc_core
.ends lcosc
"""
TT = SimpleNamespace(name="tt", process="tt", res="typ", cap="typ", vdd=3.6)


def test_top_body_keeps_the_inner_nets():
    assert top_body(TOP) == ["vvss vss 0 0", "xcore vdd vss outp outn vbias lcosc_core"]


@pytest.mark.parametrize("text, message", [
    ("xcore a b lcosc_core\n", "no single .subckt lcosc"),
    (".subckt lcosc vdd vss outp outn tap0 tap1 tap2\nx1 a b c\n", "has no .ends"),
    (".subckt lcosc vdd vss outp outn vbias\n.ends\n", "has ports vdd vss outp outn vbias"),
])
def test_top_body_refusals(text, message):
    with pytest.raises(DayvarError, match=message):
        top_body(text)


def test_pin_levels_follow_the_code():
    # Code 6 is tap2 tap1 tap0 = 1 1 0
    assert [pin_source(bit, 6, 3.3) for bit in range(3)] == ["vtap0 tap0 0 0", "vtap1 tap1 0 3.3",
                                                            "vtap2 tap2 0 3.3"]
    assert pin_source(0, 5, 3.0, (200, 6)) == "vtap0 tap0 0 pwl(0 3 200n 3 200.1n 0)"


def test_top_deck_hold_and_pin_clamp():
    deck = top_deck(["a.spice"], TOP, TT, 27, 7, 2e9, hold_v=2.5, periods=10)
    # At vdd = 3.6 V the pins stop at 3.3 V
    assert "vtap2 tap2 0 3.3" in deck
    assert "vhold hold 0 2.5" in deck
    assert f"vrelease release 0 dc 0 pwl(0 1 {HOLD_NS:g}n 1" in deck
    assert "shold vbias hold release 0 hold_switch" in deck
    assert "ron=100 " in deck
    assert "vhold" not in top_deck(["a.spice"], TOP, TT, 27, 7, 2e9, periods=10)


@pytest.mark.parametrize("code, change", [(8, None), (-1, None), (3, (100, 9))])
def test_top_deck_refuses_a_bad_code(code, change):
    with pytest.raises(DayvarError, match="is not one of 0 to 7"):
        top_deck(["a.spice"], TOP, TT, 27, code, 2e9, change=change)

# ==============================================================================
# Settling after a hold
# ==============================================================================

WINDOW_S = WINDOW_PERIODS / F_HZ


def held_trace(changes_ppm, biases=None, release_windows=2):
    """Windows of 32 periods at 2.1 GHz; the first release_windows start
    before the release at 40 ns, and each window after the first one that
    starts at the release moves by its change."""
    frequencies = [F_HZ] * (release_windows + 1)
    for change in changes_ppm:
        frequencies.append(frequencies[-1] * (1 + change * 1e-6))
    count = len(frequencies)
    starts = [40e-9 + (index - release_windows) * WINDOW_S for index in range(count)]
    biases = biases or [1.65] * count
    return Trace(tuple(starts), tuple(start + WINDOW_S for start in starts), tuple(frequencies), tuple(biases),
                 (1.27,) * count, (1.7e-3,) * count, (2.4,) * count)


def test_held_settled_takes_the_last_window():
    trace = held_trace([10.0, 0.5, 0.2, 0.1])
    found = settle_held(trace, 40e-9, 65e-9)
    assert found.frequency_hz == trace.frequencies[-1]
    assert found.idd_ma == pytest.approx(1.7)
    assert found.swing_vpp == 2.4


@pytest.mark.parametrize("ppm, settled", [(1.99, True), (2.01, False)])
def test_held_pairs_edge(ppm, settled):
    # The oldest of the three pairs carries the change
    trace = held_trace([ppm, 0.1, 0.1])
    if settled:
        settle_held(trace, 40e-9, 1e-12)
    else:
        with pytest.raises(DayvarError, match="successive windows differ by up to 2.01 ppm"):
            settle_held(trace, 40e-9, 1e-12)


@pytest.mark.parametrize("tau_ns, settled", [(59.0, True), (62.0, False)])
def test_held_drift_left_edge(tau_ns, settled):
    # 0.5 ppm in the last 15.24 ns window: 59 ns leaves 1.94 ppm, 62 ns 2.03 ppm
    trace = held_trace([0.5, 0.5, 0.5])
    if settled:
        settle_held(trace, 40e-9, tau_ns * 1e-9)
    else:
        with pytest.raises(DayvarError, match="leaves 2.03 ppm of drift with a 62 ns time constant"):
            settle_held(trace, 40e-9, tau_ns * 1e-9)


@pytest.mark.parametrize("moved_mv, settled", [(0.099, True), (0.101, False)])
def test_held_bias_edge(moved_mv, settled):
    biases = [1.65] * 4 + [1.65 + moved_mv * 1e-3]
    trace = held_trace([0.1, 0.1, 0.1], biases=biases, release_windows=1)
    if settled:
        settle_held(trace, 40e-9, 65e-9)
    else:
        with pytest.raises(DayvarError, match="v\\(vbias\\) moved by 0.101 mV"):
            settle_held(trace, 40e-9, 65e-9)


def test_held_windows_before_the_release_do_not_count():
    # Three windows after the release are one short of three pairs; with the
    # release moved one window earlier there are four
    trace = held_trace([0.1, 0.1], release_windows=3)
    with pytest.raises(DayvarError, match="not settled: 3 whole windows after the release at 40 ns, 4 are needed"):
        settle_held(trace, 40e-9, 65e-9)
    settle_held(trace, 40e-9 - WINDOW_S, 65e-9)


def test_held_large_change_before_a_quiet_end_is_unsettled():
    # A window pair of 20 ppm among the last three fails even though the last
    # change is small
    with pytest.raises(DayvarError, match="up to 20.00 ppm"):
        settle_held(held_trace([20.0, 0.1, 0.1]), 40e-9, 65e-9)


def test_trace_of_a_sine_against_measure(tmp_path):
    path = tmp_path / "wave.txt"
    write_transient(path, 2.1e9, 200)
    trace = read_trace(path)
    assert trace.measurement() == measure(path)
    assert len(trace.frequencies) == 200 // WINDOW_PERIODS
    assert all(frequency == pytest.approx(2.1e9, rel=1e-6) for frequency in trace.frequencies)


def test_tail_hold_in_the_deck():
    corner = SimpleNamespace(name="tt", process="tt", res="typ", cap="typ", vdd=3.3)
    spiral = {"w": 15, "s": 2.1, "d": 230.465, "turns": 3}
    deck = transient_deck("core.spice", corner, 27, 2.5, spiral, 2.1e9, models="l.spice", hold_tail=True)
    lines = deck.splitlines()
    assert "shold xcore.pbiasf hold release 0 hold_switch" in lines
    assert f"vrelease release 0 dc 0 pwl(0 1 {HOLD_NS:g}n 1 {HOLD_NS + 0.01:g}n 0)" in lines
    # The held value is the operating point with the switch open, set before the transient
    assert lines.index("op") < lines.index("let held = v(xcore.pbiasf)") < lines.index("alter vhold dc = held")
    assert lines.index("alter vhold dc = held") < next(index for index, line in enumerate(lines)
                                                      if line.startswith("tran "))
    assert "shold" not in transient_deck("core.spice", corner, 27, 2.5, spiral, 2.1e9, models="l.spice")
