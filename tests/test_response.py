import numpy as np
import pytest

from measure.response import bandwidth, fit_rational, rational, value_at
from measure.waveform import MeasurementError


def one_pole(frequency, pole, gain=1.0):
    return gain / np.sqrt(1 + (frequency / pole) ** 2)


def test_one_pole_bandwidth():
    f = np.logspace(3, 9, 241)
    assert bandwidth(f, one_pole(f, 10e6, 2e5), 1e5) == pytest.approx(10e6, rel=0.01)


def test_bandwidth_after_peaking():
    f = np.logspace(4, 9, 201)
    s = 1j * f / 20e6
    peaked = np.abs(1 / (1 + s / 2 + s ** 2))
    # Q of 2 peaks first, then falls: the -3 dB point lies above the natural frequency
    assert bandwidth(f, peaked, 1e5) > 20e6


def test_bandwidth_uses_reference_level():
    f = np.logspace(3, 9, 241)
    assert bandwidth(f, one_pole(f, 5e6), 1e4) == pytest.approx(5e6, rel=0.01)
    assert bandwidth(f, one_pole(f, 50e6), 1e4) == pytest.approx(50e6, rel=0.01)


def test_never_falling_response_fails():
    f = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError):
        bandwidth(f, one_pole(f, 1e9), 1e4)


def test_value_at_interpolates_on_log_axis():
    f = np.array([1e6, 1e7])
    assert value_at(f, np.array([1.0, 2.0]), np.sqrt(1e6 * 1e7)) == pytest.approx(1.5)


def test_value_outside_sweep_fails():
    with pytest.raises(MeasurementError):
        value_at(np.array([1e6, 1e7]), np.array([1.0, 2.0]), 2e7)


def test_unsorted_frequency_fails():
    with pytest.raises(MeasurementError):
        value_at(np.array([1e7, 1e6]), np.array([1.0, 2.0]), 5e6)


def lead_lag(frequency, gain=2.0, zero_hz=40e6, poles_hz=(30e6, 150e6, 900e6)):
    s = 2j * np.pi * np.asarray(frequency)
    out = gain * (1 + s / (2 * np.pi * zero_hz))
    for pole in poles_hz:
        out = out / (1 + s / (2 * np.pi * pole))
    return out


def test_rational_fit_recovers_a_lead_lag():
    f = np.logspace(5, np.log10(4e8), 121)
    gain, numerator, denominator, error = fit_rational(f, lead_lag(f), 4e8)
    assert error < 1e-3
    assert gain == pytest.approx(2.0, rel=1e-3)
    assert numerator[0] == pytest.approx(1 / (2 * np.pi * 40e6), rel=1e-2)
    assert denominator[0] == pytest.approx(sum(1 / (2 * np.pi * p) for p in (30e6, 150e6, 900e6)), rel=1e-2)
    assert np.allclose(rational(f, gain, numerator, denominator), lead_lag(f), rtol=2e-3)


def test_rational_fit_sees_a_doubled_gain_and_a_swapped_sign():
    f = np.logspace(5, np.log10(4e8), 121)
    assert fit_rational(f, lead_lag(f, gain=4.0), 4e8)[0] == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(MeasurementError):
        fit_rational(f, -lead_lag(f), 4e8)


def test_rational_fit_with_too_few_points_fails():
    f = np.array([1e6, 2e6, 3e6, 4e6, 5e6])
    with pytest.raises(MeasurementError):
        fit_rational(f, lead_lag(f), 4e8)
