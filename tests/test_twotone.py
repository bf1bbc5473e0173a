# ---------------------------------------------------------------------------
# test_twotone.py  Two-tone analysis on synthetic waveforms
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from labsweet.twotone import (
    analyze_two_tone,
    available_power_dbm,
    coherent_bins,
    delivered_tone_power,
    tone_amplitudes,
    tone_power_dbm,
)

F_LOW = 2.0e9
F_HIGH = 2.1e9
TONE = 0.1
T0 = 5e-9
WINDOW = 20e-9


def uneven_time(stop=30e-9, step=5e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, size=int(stop / (0.3 * step)) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[: int(np.searchsorted(time, stop)) + 1]


def two_tone(time, tone_low=TONE, tone_high=TONE, low_dbc=None, high_dbc=None, harmonics=True):
    reference = min(tone_low, tone_high)
    signal = (
        tone_low * np.cos(2 * np.pi * F_LOW * time + 0.3)
        + tone_high * np.cos(2 * np.pi * F_HIGH * time + 1.1)
    )
    if low_dbc is not None:
        signal += reference * 10 ** (low_dbc / 20) * np.cos(2 * np.pi * (2 * F_LOW - F_HIGH) * time - 0.7)
    if high_dbc is not None:
        signal += reference * 10 ** (high_dbc / 20) * np.cos(2 * np.pi * (2 * F_HIGH - F_LOW) * time + 2.0)
    if harmonics:
        signal += 0.02 + 0.01 * np.cos(2 * np.pi * 2 * F_LOW * time) + 0.005 * np.cos(2 * np.pi * 3 * F_HIGH * time)
    return signal


# ------------------------------------------------------------------ IM3
@pytest.mark.parametrize("order", [(F_LOW, F_HIGH), (F_HIGH, F_LOW)], ids=["f1<f2", "f1>f2"])
@pytest.mark.parametrize("low_dbc, high_dbc", [(-50.0, -47.0), (-46.0, -50.0)])
def test_products_and_worse_pick(order, low_dbc, high_dbc):
    time = uneven_time()
    tones = tone_amplitudes(time, two_tone(time, low_dbc=low_dbc, high_dbc=high_dbc), T0, WINDOW, *order)
    assert tones.im3_low_dbc == pytest.approx(low_dbc, abs=0.05)
    assert tones.im3_high_dbc == pytest.approx(high_dbc, abs=0.05)
    assert tones.im3_dbc == pytest.approx(max(low_dbc, high_dbc), abs=0.05)
    assert tones.tone_f1 == pytest.approx(TONE, rel=1e-3)
    assert tones.tone_f2 == pytest.approx(TONE, rel=1e-3)


def test_products_follow_argument_order():
    time = uneven_time()
    signal = two_tone(time, low_dbc=-50.0, high_dbc=-47.0)
    forward = tone_amplitudes(time, signal, T0, WINDOW, F_LOW, F_HIGH)
    reverse = tone_amplitudes(time, signal, T0, WINDOW, F_HIGH, F_LOW)
    low = TONE * 10 ** (-50.0 / 20)
    high = TONE * 10 ** (-47.0 / 20)
    assert forward.product_2f1_f2 == pytest.approx(low, rel=6e-3)
    assert forward.product_2f2_f1 == pytest.approx(high, rel=6e-3)
    assert reverse.product_2f1_f2 == pytest.approx(high, rel=6e-3)
    assert reverse.product_2f2_f1 == pytest.approx(low, rel=6e-3)


def test_weaker_tone_is_reference():
    time = uneven_time()
    signal = two_tone(time, tone_high=TONE / 2, low_dbc=-50.0)
    tones = tone_amplitudes(time, signal, T0, WINDOW)
    assert tones.tone_f2 == pytest.approx(TONE / 2, rel=1e-3)
    assert tones.im3_low_dbc == pytest.approx(-50.0, abs=0.05)


def test_floor_on_uneven_grid():
    time = uneven_time(step=10e-12)
    tones = tone_amplitudes(time, two_tone(time), T0, WINDOW)
    assert tones.im3_dbc <= -90.0


# ------------------------------------------------------------------ gain and power
def test_gain_and_power():
    time = uneven_time()
    v_in = two_tone(time, harmonics=False)
    v_out = two_tone(time, tone_low=0.3, tone_high=0.25, low_dbc=-40.0, high_dbc=-42.0)
    result = analyze_two_tone(time, v_in, v_out, T0, WINDOW, rload=50.0)
    assert result.tone_gain_db == pytest.approx(20 * math.log10(2.5), abs=0.01)
    assert result.pin_dbm == pytest.approx(-10.0, abs=0.01)
    assert result.pout_dbm == pytest.approx(10 * math.log10((0.09 + 0.0625) / 200 / 1e-3), abs=0.01)
    assert result.im3_dbc == pytest.approx(-40.0, abs=0.05)
    assert result.im3_high_dbc == pytest.approx(-42.0, abs=0.05)
    assert result.input.im3_dbc < -90.0


def test_tone_power():
    assert tone_power_dbm(math.sqrt(2 * 50 * 10 ** (-2.5) * 1e-3)) == pytest.approx(-25.0, abs=1e-9)
    assert tone_power_dbm(1.0, 100.0) == pytest.approx(10 * math.log10(5.0), abs=1e-9)


# ------------------------------------------------------------------ delivered power
# A 50 ohm source drives a different load at each tone.
#   2.0 GHz: EMF 0.2 V peak into 30 + j40 ohm.
#     I = 0.2 / (80 + j40) = (2 - j1) mA, V = I (30 + j40) = 0.10 + j0.05 V
#     P = Re(V I*) / 2 = (0.2 mW - 0.05 mW) / 2 = 75 uW (-11.249 dBm)
#     available 0.2^2 / (8 * 50) = 100 uW (-10 dBm)
#   2.1 GHz: EMF 0.1 V peak into 100 - j50 ohm.
#     I = 0.1 / (150 - j50) = (0.6 + j0.2) mA, V = I (100 - j50) = 0.07 - j0.01 V
#     P = (42 uW - 2 uW) / 2 = 20 uW (-16.990 dBm)
#     available 0.1^2 / 400 = 25 uW (-16.021 dBm)
PORT_LOW = (0.10 + 0.05j, 2e-3 - 1e-3j)
PORT_HIGH = (0.07 - 0.01j, 0.6e-3 + 0.2e-3j)


def port_waveforms(time):
    def tone(phasor, frequency):
        return np.real(phasor * np.exp(2j * np.pi * frequency * time))

    voltage = 0.45 + tone(PORT_LOW[0], F_LOW) + tone(PORT_HIGH[0], F_HIGH)
    current = -1e-4 + tone(PORT_LOW[1], F_LOW) + tone(PORT_HIGH[1], F_HIGH)
    voltage += 1e-4 * np.cos(2 * np.pi * (2 * F_LOW - F_HIGH) * time)
    current += 1e-6 * np.cos(2 * np.pi * (2 * F_HIGH - F_LOW) * time + 0.4)
    return voltage, current


@pytest.fixture
def port():
    time = uneven_time()
    return (time, *port_waveforms(time))


@pytest.mark.parametrize("order, watts, dbm", [
    ((F_LOW, F_HIGH), (75e-6, 20e-6), (-11.249, -16.990)),
    ((F_HIGH, F_LOW), (20e-6, 75e-6), (-16.990, -11.249)),
], ids=["f1<f2", "f1>f2"])
def test_delivered_power_into_mismatched_port(port, order, watts, dbm):
    power = delivered_tone_power(*port, T0, WINDOW, *order)
    assert (power.tone_f1, power.tone_f2) == pytest.approx(watts, rel=1e-3)
    assert (power.tone_f1_dbm, power.tone_f2_dbm) == pytest.approx(dbm, abs=0.005)


def test_available_power():
    assert available_power_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)
    assert available_power_dbm(0.1) == pytest.approx(-16.021, abs=0.001)
    # V^2 / (2 * 50 ohm) at the 2.0 GHz port reads above the available power
    assert tone_power_dbm(abs(PORT_LOW[0]), 50.0) == pytest.approx(-9.031, abs=0.005)


def test_current_out_of_the_port_fails(port):
    time, voltage, current = port
    power = delivered_tone_power(time, voltage, -current, T0, WINDOW)
    assert power.tone_f1 == pytest.approx(-75e-6, rel=1e-3)
    with pytest.raises(ValueError, match="not positive"):
        power.tone_f1_dbm


def with_nan(values):
    values = values.copy()
    values[len(values) // 3] = np.nan
    return values


@pytest.mark.parametrize("garble, message", [(with_nan, "NaN"), (lambda values: values[:-7], "differ in shape")],
                         ids=["nan", "short"])
def test_delivered_power_garbled_current(port, garble, message):
    time, voltage, current = port
    with pytest.raises(ValueError, match=message):
        delivered_tone_power(time, voltage, garble(current), T0, WINDOW)


def test_delivered_power_truncated():
    time = uneven_time(stop=18e-9)
    voltage, current = port_waveforms(time)
    with pytest.raises(ValueError, match="shorter than the window"):
        delivered_tone_power(time, voltage, current, T0, WINDOW)


# ------------------------------------------------------------------ window checks
def test_bins():
    assert coherent_bins(F_LOW, F_HIGH, 10e-9) == (20, 21)
    assert coherent_bins(F_HIGH, F_LOW, 30e-9) == (63, 60)


def test_window_not_whole_spacing_periods():
    with pytest.raises(ValueError, match="whole multiple of 1e-08 s"):
        coherent_bins(F_LOW, F_HIGH, 15e-9)


def test_tones_off_bin():
    with pytest.raises(ValueError, match="not on an FFT bin"):
        coherent_bins(2.05e9, 2.15e9, 10e-9)


def test_truncated_waveform():
    time = uneven_time(stop=18e-9)
    with pytest.raises(ValueError, match="shorter than the window"):
        tone_amplitudes(time, two_tone(time), T0, WINDOW)


def test_nan_waveform():
    time = uneven_time()
    signal = two_tone(time)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        tone_amplitudes(time, signal, T0, WINDOW)


def test_coarse_step():
    time = uneven_time(step=60e-12)
    with pytest.raises(ValueError, match="too coarse"):
        tone_amplitudes(time, two_tone(time), T0, WINDOW)


def test_equal_tones_rejected():
    with pytest.raises(ValueError, match="tones must differ"):
        coherent_bins(F_LOW, F_LOW, 10e-9)
