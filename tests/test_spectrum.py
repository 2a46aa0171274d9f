import math

import numpy as np
import pytest

from measure.spectrum import dynamic_range, in_band_snr, worst, zero_snr_level
from measure.transimpedance import fit, model
from measure.waveform import MeasurementError

RATE = 200e6
TONE = RATE * 409 / 16384
BAND = (3.125e6, 6.875e6)


def record(amplitude, noise_rms, n=16384, seed=3):
    t = np.arange(n) / RATE
    return amplitude * np.sin(2 * np.pi * TONE * t) + noise_rms * np.random.default_rng(seed).standard_normal(n)


def test_snr_of_a_tone_in_white_noise():
    # white noise spreads over 0 to 100 MHz, so the band holds 3.75/100 of it
    amplitude, noise = 0.5, 0.05
    expected = 10 * math.log10(amplitude ** 2 / 2 / (noise ** 2 * 3.75 / 100))
    assert in_band_snr(record(amplitude, noise), RATE, TONE, BAND) == pytest.approx(expected, abs=0.5)


def test_snr_falls_6_db_with_half_the_tone():
    full = in_band_snr(record(0.5, 0.05), RATE, TONE, BAND)
    half = in_band_snr(record(0.25, 0.05), RATE, TONE, BAND)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_snr_refuses_a_garbled_record():
    with pytest.raises(MeasurementError):
        in_band_snr(np.array([0.1, np.nan] * 100), RATE, TONE, BAND)
    with pytest.raises(MeasurementError):
        in_band_snr(record(0.5, 0.05)[:10], RATE, TONE, BAND)
    with pytest.raises(MeasurementError):
        in_band_snr(record(0.5, 0.05), RATE, 20e6, BAND)


def test_dynamic_range_signs():
    # 10 dB SNR at -30 dBFS puts the 0 dB SNR level at -40 dBFS; 18 dB more of full scale on the top step
    assert zero_snr_level(-30.0, 10.0) == -40.0
    assert dynamic_range(18.0, -30.0, 10.0) == pytest.approx(58.0)
    assert dynamic_range(18.0, -30.0, 12.0) > dynamic_range(18.0, -30.0, 10.0)
    with pytest.raises(MeasurementError):
        dynamic_range(-18.0, -30.0, 10.0)


def test_worst_in_both_orders():
    assert worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({"a": float("nan")})


def test_transimpedance_fit_recovers_its_poles():
    frequency = np.logspace(5, 9, 81)
    response = model(frequency, 100e3, 50e-15, [12e6, 180e6])
    resistance, poles, error = fit(frequency, response, 50e-15)
    assert resistance == pytest.approx(100e3, rel=1e-3)
    assert poles[0] == pytest.approx(12e6, rel=1e-2)
    assert poles[1] == pytest.approx(180e6, rel=1e-2)
    assert error < 1e-3


def test_transimpedance_fit_refuses_a_wrong_sign_or_short_sweep():
    frequency = np.logspace(5, 9, 81)
    response = model(frequency, 100e3, 50e-15, [12e6, 180e6])
    with pytest.raises(MeasurementError):
        fit(frequency, -response, 50e-15)
    with pytest.raises(MeasurementError):
        fit(frequency[:5], response[:5], 50e-15)
