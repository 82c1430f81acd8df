# ------------------------------------------------------------------------------
# test_ngspice_log.py : ngspice log checks and printed values
# ------------------------------------------------------------------------------

import pytest

from dayvar import ROOT, DayvarError
from dayvar.ngspice import check_log, printed

CASES = ROOT / "tests" / "cases" / "varactor"


def log_of(name):
    return (CASES / name).read_text()

# ==============================================================================
# Temperature and failures
# ==============================================================================

def test_log_at_its_temperature():
    check_log(log_of("log_27.txt"), 27, "deck.sp")
    check_log(log_of("log_27.txt"), 27.0, "deck.sp")


@pytest.mark.parametrize("temperature", [60, -20, 27.5])
def test_log_at_wrong_temperature(temperature):
    # A later .temp card in the deck wins, so every run of a sweep can end up at 27 C
    with pytest.raises(DayvarError, match=f"deck.sp: ran at 27 C, not at {temperature:g} C"):
        check_log(log_of("log_27.txt"), temperature, "deck.sp")


REFUSED = [
    ("log_no_temperature.txt",   27, "deck.sp: the log names no analysis temperature"),
    ("log_error.txt",            27, "deck.sp: ngspice reported 'Error: no such vector cvar'"),
    ("log_two_temperatures.txt", 27, "deck.sp: ran at 27, 60 C, not at 27 C"),
    ("log_two_temperatures.txt", 60, "deck.sp: ran at 27, 60 C, not at 60 C"),
]


@pytest.mark.parametrize("name, temperature, reason", REFUSED)
def test_log_refused(name, temperature, reason):
    with pytest.raises(DayvarError) as caught:
        check_log(log_of(name), temperature, "deck.sp")

    assert reason in str(caught.value)


def test_log_garbled_temperature():
    with pytest.raises(DayvarError, match="analysis temperature 'abc' is not a number"):
        check_log(log_of("log_garbled_temperature.txt"), 27, "deck.sp")

# ==============================================================================
# Printed values
# ==============================================================================

def test_printed_count():
    values = printed(log_of("log_27.txt"), "cvar", 3, "deck.sp")

    assert values == [4.6645194714e-14, 4.6645791081e-14, 4.6646388003e-14]


@pytest.mark.parametrize("count", [2, 4])
def test_printed_wrong_count(count):
    with pytest.raises(DayvarError, match=f"deck.sp: 3 values of cvar, expected {count}"):
        printed(log_of("log_27.txt"), "cvar", count, "deck.sp")


def test_printed_other_name():
    with pytest.raises(DayvarError, match="0 values of c, expected 3"):
        printed(log_of("log_27.txt"), "c", 3, "deck.sp")


def test_printed_garbled():
    with pytest.raises(DayvarError, match="deck.sp: cvar = abc is not a finite number"):
        printed(log_of("log_garbled_value.txt"), "cvar", 3, "deck.sp")


def test_printed_nan():
    with pytest.raises(DayvarError, match="cvar = nan is not a finite number"):
        printed(log_of("log_nan_value.txt"), "cvar", 3, "deck.sp")
