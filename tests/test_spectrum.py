import math

import numpy as np
import pytest

from measure.spectrum import dynamic_range, in_band_snr, worst, zero_snr_level
from measure.transimpedance import fit, fit_follower, follower, transimpedance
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


TIA = dict(rf=108e3, tia_gain=80.0, tia_bandwidth=0.9e9, tia_pole=0.5e9, tia_node_zero=1.6e-12)
CF = 48e-15
STEP = 48e-15


def sweep(code, figures=TIA):
    frequency = np.logspace(5, 9, 81)
    return frequency, transimpedance(frequency, figures["rf"], CF, figures["tia_node_zero"] + code * STEP,
                                     figures["tia_gain"], figures["tia_bandwidth"], figures["tia_pole"])


def test_transimpedance_is_a_pole_pair_near_its_natural_frequency():
    # C_N Rf / (2 pi GBW) sets the pair: the response peaks above Rf before it falls
    frequency, response = sweep(22)
    assert abs(response[0]) == pytest.approx(108e3 * 80 / 81, rel=1e-2)
    assert np.max(np.abs(response)) > abs(response[0])
    assert abs(response[-1]) < 0.01 * abs(response[0])


def test_transimpedance_fit_recovers_the_ota_and_node():
    figures, error = fit([(22, *sweep(22)), (32, *sweep(32))], CF, STEP)
    for name, value in TIA.items():
        assert figures[name] == pytest.approx(value, rel=2e-2), name
    assert error < 1e-3


def test_transimpedance_fit_refuses_a_wrong_sign_or_short_sweep():
    frequency, response = sweep(22)
    with pytest.raises(MeasurementError):
        fit([(22, frequency, -response)], CF, STEP)
    with pytest.raises(MeasurementError):
        fit([(22, frequency[:5], response[:5])], CF, STEP)
    with pytest.raises(MeasurementError):
        fit([], CF, STEP)


def test_follower_fit_recovers_the_residual_and_its_sign():
    frequency = np.logspace(5, 9, 81)
    sweeps = []
    for code, residual in ((22, 120e-15), (32, -360e-15)):
        node = TIA["tia_node_zero"] + code * STEP
        sweeps.append((code, frequency, follower(frequency, TIA["rf"], CF, node, TIA["tia_gain"], TIA["tia_bandwidth"],
                                                 TIA["tia_pole"], residual, 2e9)))
    pole, residuals, error = fit_follower(sweeps, TIA, CF, STEP)
    assert pole == pytest.approx(2e9, rel=2e-2)
    assert residuals[0] == pytest.approx(120e-15, abs=2e-15)
    assert residuals[1] == pytest.approx(-360e-15, abs=2e-15)
    assert error < 1e-3
    with pytest.raises(MeasurementError):
        fit_follower([(22, frequency[:4], sweeps[0][2][:4])], TIA, CF, STEP)
