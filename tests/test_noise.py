# ------------------------------------------------------------------------------
# test_noise.py : phase-noise conversion, Leeson and the noise reader
# ------------------------------------------------------------------------------

import math

import pytest

from dayvar import DayvarError
from dayvar.noise import (BIAS_STEP_V, INJECT_A, MARGIN_DB, TARGET_DBC, Study, _replace_once, fm_dbc,
                          instantaneous, largest_cb_f, leeson_dbc, power_sum_dbc, read_noise, recommend, rppd_length,
                          sideband_dbc, tank_signal_w, thevenin_ohm, tone_fit)

OFFSETS = (1e5, 1e6, 1e7)

# ==============================================================================
# Conversion
# ==============================================================================

# Kv = -0.11 GHz/V and 16 nV/rtHz at 1 MHz:
# (0.11e9 * 16e-9)^2 = 1.76^2 = 3.0976 Hz^2/Hz, over 2 * (1e6)^2 gives
# 1.5488e-12, and 10 log10 of that is -118.100 dBc/Hz.
def test_vbias_conversion_by_hand():
    assert fm_dbc(-0.11e9, 16e-9, 1e6) == pytest.approx(-118.100, abs=0.005)


# Ki = 5 kHz/uA = 5e9 Hz/A and 40 pA/rtHz at 1 MHz:
# (5e9 * 40e-12)^2 = 0.04, over 2e12 gives 2e-14, which is -136.990 dBc/Hz.
def test_tail_conversion_by_hand():
    assert fm_dbc(5e9, 40e-12, 1e6) == pytest.approx(-136.990, abs=0.005)


def test_conversion_falls_20_db_a_decade():
    assert fm_dbc(1e8, 1e-8, 1e5) - fm_dbc(1e8, 1e-8, 1e6) == pytest.approx(20.0, abs=1e-9)


def test_conversion_refuses_a_negative_density():
    with pytest.raises(DayvarError, match="density"):
        fm_dbc(1e8, -1e-9, 1e6)


def test_conversion_refuses_a_zero_offset():
    with pytest.raises(DayvarError, match="offset"):
        fm_dbc(1e8, 1e-9, 0)

# ==============================================================================
# Gains from the transients
# ==============================================================================

def _runs(bias_before=2.4e6):
    """Frequencies of the last two windows; only the vbias step differs between them."""
    base = 1.88e9
    return {"bias_low":  {"frequencies": [base + bias_before / 2, base + 1.2e6], "nsrc": [0.5, 0.5]},
            "bias_high": {"frequencies": [base - bias_before / 2, base - 1.2e6], "nsrc": [0.5, 0.5]},
            "top_low":   {"frequencies": [base - 1.4e5, base - 1.4e5], "nsrc": [0.4932, 0.4932]},
            "top_high":  {"frequencies": [base + 1.4e5, base + 1.4e5], "nsrc": [0.5068, 0.5068]},
            "nsrc_low":  {"frequencies": [base - 1.1e6, base - 1.1e6], "nsrc": [0.4932, 0.4932]},
            "nsrc_high": {"frequencies": [base + 1.1e6, base + 1.1e6], "nsrc": [0.5068, 0.5068]}}


# Kv = -2.4 MHz / 20 mV = -1.2e8 Hz/V; Ki = 280 kHz / 40 uA = 7e9 Hz/A;
# Kns = 2.2 MHz / 13.6 mV; RS = 13.6 mV / 40 uA = 340 ohm; Kp = (280 kHz -
# Kns * 13.6 mV) / 40 uA = (280 - 2200) kHz / 40 uA = -4.8e10 Hz/A.
def test_gains_by_hand():
    gains = Study.gains(_runs())

    assert BIAS_STEP_V == 0.01 and INJECT_A == 20e-6
    assert gains["kv"] == pytest.approx(-1.2e8)
    assert gains["ki"] == pytest.approx(7e9)
    assert gains["kn"] == pytest.approx(5.5e10)
    assert gains["kns"] == pytest.approx(2.2e6 / 0.0136)
    assert gains["rs_ohm"] == pytest.approx(340.0)
    assert gains["kp"] == pytest.approx(-4.8e10)


def test_gains_within_the_window_limit():
    assert Study.gains(_runs(2.4e6 / 1.0199))["kv"] == pytest.approx(-1.2e8)


def test_gains_refuse_a_step_that_moved_past_the_limit():
    with pytest.raises(DayvarError, match="not settled: kv"):
        Study.gains(_runs(2.4e6 / 1.0201))

# ==============================================================================
# Leeson and the tank
# ==============================================================================

# f0 = 2 GHz, Q = 10, Ps = 1 mW, F = 2, fm = 1 MHz, 27 C = 300.15 K:
# 2 F k T / Ps = 4 * 1.380649e-23 * 300.15 / 1e-3 = 1.657609e-17 /Hz,
# (f0 / (2 Q fm))^2 = 100^2 = 1e4, so L = 10 log10(1.657609e-13) = -127.805 dBc/Hz.
def test_leeson_by_hand():
    assert leeson_dbc(2e9, 10, 1e-3, 2, 1e6) == pytest.approx(-127.805, abs=0.005)


def test_leeson_refuses_a_noise_factor_below_one():
    with pytest.raises(DayvarError, match="below 1"):
        leeson_dbc(2e9, 10, 1e-3, 0.9, 1e6)


# 2 Vpp differential is 1 V of amplitude; 1^2 / (2 * 500) = 1 mW
def test_signal_power_by_hand():
    assert tank_signal_w(2.0, 500.0) == pytest.approx(1e-3, rel=1e-12)


# 0.11e9 * 2e-3 / (2 * 20e6) = 5.5e-3, and 20 log10 of that is -45.193 dBc
def test_sideband_by_hand():
    assert sideband_dbc(-0.11e9, 2e-3, 20e6) == pytest.approx(-45.193, abs=0.005)


# -120 and -120 dBc/Hz add to -116.990 dBc/Hz
def test_power_sum():
    assert power_sum_dbc([-120.0, -120.0]) == pytest.approx(-116.990, abs=0.005)
    assert power_sum_dbc([-120.0, -math.inf]) == pytest.approx(-120.0)

# ==============================================================================
# Bias path and parts
# ==============================================================================

# 80 kohm at 0.7585 of vdd: 80e3 * 0.7585 * 0.2415 = 14654.22 ohm
def test_thevenin_by_hand():
    assert thevenin_ohm(80e3, 0.7585) == pytest.approx(14654.22, abs=0.01)


# (100000 - 2 * 35 / 0.5) * 0.506 / 260 = 194.34 um, the committed RF
def test_rppd_length_of_the_committed_filter():
    assert rppd_length(100e3, 0.5) == pytest.approx(194.34)


# 1 us over 4 * 17654 ohm is 14.161 pF, less 3.33 pF of wells
def test_largest_cb_by_hand():
    assert largest_cb_f(17654.0, 3.33e-12) == pytest.approx(10.831e-12, abs=1e-15)


def _row(total, settles=True, area=1000.0, rf=100e3, cb=2.0):
    return {"total_dbc": total, "settles": settles, "mim_um2": area, "rf_ohm": rf, "cb_pf": cb}


def test_recommend_takes_a_total_exactly_at_the_margin():
    row = _row(TARGET_DBC - MARGIN_DB)
    assert recommend([row]) is row


def test_recommend_refuses_a_total_just_past_the_margin():
    with pytest.raises(DayvarError, match="reach"):
        recommend([_row(TARGET_DBC - MARGIN_DB + 0.01)])


def test_recommend_refuses_a_cb_that_settles_too_slowly():
    with pytest.raises(DayvarError, match="settle"):
        recommend([_row(-130.0, settles=False)])


@pytest.mark.parametrize("order", [1, -1])
def test_recommend_takes_the_least_area_in_either_order(order):
    small, large = _row(-117.5, area=900.0), _row(-125.0, area=5000.0)
    assert recommend([small, large][::order]) is small


@pytest.mark.parametrize("order", [1, -1])
def test_recommend_breaks_an_area_tie_by_rf(order):
    low, high = _row(-118.0, rf=50e3), _row(-118.0, rf=200e3)
    assert recommend([low, high][::order]) is low


def test_replace_once_refuses_a_missing_line():
    with pytest.raises(DayvarError, match="found 0 times"):
        _replace_once("xmt top pbias vdd vdd\n", "\nxmt top pbiasf ", "")

# ==============================================================================
# Noise output
# ==============================================================================

HEADER = (" frequency frequency inoise_spectrum onoise_spectrum onoise_n.xrdiv.nr1 "
          "onoise_n.xrdiv.nr1_body 1/f noise onoise_n.xrdiv.nr1_body thermal noise onoise_r.xl1.rspiral")


def _noise_row(frequency, divider, spiral, flicker=0.0):
    thermal = math.sqrt(divider ** 2 - flicker ** 2)
    total = math.hypot(divider, spiral)
    values = (frequency, frequency, 1.0, total, divider, flicker, thermal, spiral)
    return " ".join(f"{value:.10e}" for value in values)


def _write(path, rows, header=HEADER):
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def _good_rows():
    return [_noise_row(f, d, s, 1e-9) for f, d, s in ((1e5, 3e-8, 4e-8), (1e6, 2e-8, 1e-8), (1e7, 1e-8, 1e-9))]


def test_noise_reader_groups_by_instance(tmp_path):
    noise = read_noise(_write(tmp_path / "noise.txt", _good_rows()), OFFSETS)

    assert set(noise.sources) == {"xrdiv", "xl1"}
    assert noise.term(("xrdiv",)) == pytest.approx([3e-8, 2e-8, 1e-8])
    assert noise.rest(("xrdiv",)) == pytest.approx([4e-8, 1e-8, 1e-9])
    assert noise.at(noise.total, 1e6) == pytest.approx(math.hypot(2e-8, 1e-8))


def test_noise_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(DayvarError, match="cannot read"):
        read_noise(tmp_path / "noise.txt", OFFSETS)


def test_noise_reader_refuses_an_empty_output(tmp_path):
    with pytest.raises(DayvarError, match="no noise points"):
        read_noise(_write(tmp_path / "noise.txt", []), OFFSETS)


def test_noise_reader_refuses_a_garbled_number(tmp_path):
    rows = _good_rows()
    rows[1] = rows[1].replace("e-08", "e-0x", 1)
    with pytest.raises(DayvarError, match="no finite number"):
        read_noise(_write(tmp_path / "noise.txt", rows), OFFSETS)


def test_noise_reader_refuses_a_short_row(tmp_path):
    rows = _good_rows()
    rows[2] = rows[2].rsplit(" ", 1)[0]
    with pytest.raises(DayvarError, match="fields under"):
        read_noise(_write(tmp_path / "noise.txt", rows), OFFSETS)


def test_noise_reader_refuses_a_missing_offset(tmp_path):
    with pytest.raises(DayvarError, match="expected"):
        read_noise(_write(tmp_path / "noise.txt", _good_rows()[:2]), OFFSETS)


def test_noise_reader_refuses_a_header_without_the_total(tmp_path):
    header = HEADER.replace("onoise_spectrum", "onoise_total")
    with pytest.raises(DayvarError, match="onoise_spectrum"):
        read_noise(_write(tmp_path / "noise.txt", _good_rows(), header), OFFSETS)


def test_noise_reader_refuses_contributions_that_miss_the_total(tmp_path):
    rows = _good_rows()
    fields = rows[0].split()
    fields[3] = f"{float(fields[3]) * 1.01:.10e}"
    rows[0] = " ".join(fields)
    with pytest.raises(DayvarError, match="add up"):
        read_noise(_write(tmp_path / "noise.txt", rows), OFFSETS)


def test_noise_term_refuses_an_absent_instance(tmp_path):
    noise = read_noise(_write(tmp_path / "noise.txt", _good_rows()), OFFSETS)
    with pytest.raises(DayvarError, match="xrsel"):
        noise.term(("xrsel",))

# ==============================================================================
# Tone
# ==============================================================================

# A carrier of 1 GHz frequency-modulated by 100 kHz at 20 MHz, sampled 200
# times a period: the crossings and the fit must return the deviation.
def test_tone_deviation_of_a_known_fm_signal():
    carrier, tone, deviation = 1e9, 20e6, 100e3
    step = 1 / carrier / 200
    times = [index * step for index in range(int(0.3e-6 / step))]
    values = [math.sin(2 * math.pi * carrier * t - deviation / tone * math.cos(2 * math.pi * tone * t))
              for t in times]
    middles, frequencies = instantaneous(times, values, 0.05e-6)
    cosine, sine = tone_fit(middles, frequencies, tone)

    assert math.hypot(cosine, sine) == pytest.approx(deviation, rel=0.01)
    assert sine == pytest.approx(deviation, rel=0.01)


def test_tone_fit_refuses_too_few_samples():
    with pytest.raises(DayvarError, match="samples"):
        tone_fit([0.0, 1e-9, 2e-9], [1.0, 2.0, 3.0], 20e6)
