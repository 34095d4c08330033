# ============================================================================
# test_linearity.py    Tone amplitudes, intercepts and compression
# ============================================================================

import numpy as np
import pytest

from hokdec import MeasurementError, linearity

STEP = 5e-12
WINDOW = 25e-9


def window(*tones):
    time = np.arange(int(round(WINDOW / STEP))) * STEP + 5e-9
    signal = sum(amplitude * np.cos(2 * np.pi * frequency * time + phase) for amplitude, frequency, phase in tones)
    return time, signal


# ---------------------------------------------------------------- power

def test_available_power_of_a_known_source():
    # 0.2 V peak behind 50 ohm gives 0.1 mW into a matched load
    assert linearity.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)
    assert linearity.peak_volts(-10.0) == pytest.approx(0.2, rel=1e-9)


def test_available_power_refuses_a_zero_source():
    with pytest.raises(MeasurementError):
        linearity.available_dbm(0.0)


# ---------------------------------------------------------------- spectrum

def test_tone_amplitudes_pick_each_tone_and_product():
    time, signal = window((0.5, 960e6, 0.3), (0.5, 1040e6, -1.0), (0.002, 880e6, 2.0), (0.01, 2000e6, 0.7))
    found = linearity.tone_amplitudes(time, signal, [960e6, 1040e6, 880e6, 2000e6, 1120e6])
    assert found[:4] == pytest.approx([0.5, 0.5, 0.002, 0.01], rel=1e-6)
    assert found[4] < 1e-9


def test_tone_amplitudes_refuse_a_window_of_broken_periods():
    time, signal = window((1.0, 990e6, 0.0))
    with pytest.raises(MeasurementError, match="periods"):
        linearity.tone_amplitudes(time, signal, [990e6])


def test_tone_amplitudes_refuse_uneven_samples():
    time, signal = window((1.0, 1e9, 0.0))
    time = time.copy()
    time[10] += 0.3 * STEP
    with pytest.raises(MeasurementError, match="uniform"):
        linearity.tone_amplitudes(time, signal, [1e9])


@pytest.mark.parametrize("broken", ["short", "nan", "shape"])
def test_tone_amplitudes_refuse_a_garbled_waveform(broken):
    time, signal = window((1.0, 1e9, 0.0))
    if broken == "short":
        time, signal = time[:4], signal[:4]
    elif broken == "nan":
        signal = signal.copy()
        signal[3] = np.nan
    else:
        signal = signal[:-1]
    with pytest.raises(MeasurementError):
        linearity.tone_amplitudes(time, signal, [1e9])


# ---------------------------------------------------------------- figures

def test_third_order_intercept_of_known_levels():
    # fundamental 40 dB above the product at -30 dBm puts IIP3 at -10 dBm
    assert linearity.intercept_dbm(-30.0, 1.0, 0.01, 3) == pytest.approx(-10.0)


def test_second_order_intercept_of_known_levels():
    # a product 40 dB down at -30 dBm puts IIP2 at +10 dBm, twice as far as IIP3
    assert linearity.intercept_dbm(-30.0, 1.0, 0.01, 2) == pytest.approx(10.0)


def test_intercept_refuses_an_order_below_two():
    with pytest.raises(MeasurementError):
        linearity.intercept_dbm(-30.0, 1.0, 0.01, 1)


def test_slope_of_a_third_order_product():
    levels = np.array([-35.0, -30.0, -25.0])
    assert linearity.slope(levels, 3 * levels - 20) == pytest.approx(3.0)


def test_compression_point_between_two_levels():
    levels = [-20.0, -15.0, -10.0, -5.0]
    gain = [16.0, 15.9, 15.4, 14.4]
    # 15.0 dB lies 0.4 of the way from -10 to -5 dBm
    assert linearity.compression_dbm(levels, gain) == pytest.approx(-8.0)


def test_compression_takes_the_first_crossing_in_either_order_of_later_gains():
    levels = [-20.0, -15.0, -10.0, -5.0]
    assert linearity.compression_dbm(levels, [16.0, 14.0, 15.5, 13.0]) == pytest.approx(-17.5)
    assert linearity.compression_dbm(levels, [16.0, 15.5, 14.0, 15.5]) == pytest.approx(-15.0 + 5.0 / 3.0)


def test_compression_refuses_a_gain_that_never_drops():
    with pytest.raises(MeasurementError, match="never falls"):
        linearity.compression_dbm([-20.0, -10.0], [16.0, 15.8])


def test_compression_refuses_falling_input_levels():
    with pytest.raises(MeasurementError, match="rise"):
        linearity.compression_dbm([-10.0, -20.0], [16.0, 14.0])
