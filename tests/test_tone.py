import math

import numpy as np
import pytest

from measure.tone import code_to_signal, dbfs, thermometer_code, tone_amplitude
from measure.waveform import MeasurementError

RATE = 200e6


def test_amplitude_of_known_tone_with_offset():
    t = np.arange(120) / RATE
    signal = 0.5 * np.sin(2 * np.pi * 5e6 * t + 0.3) + 0.1
    assert tone_amplitude(signal, RATE, 5e6) == pytest.approx(0.5, rel=1e-6)


def test_amplitude_ignores_other_tone():
    t = np.arange(400) / RATE
    signal = 0.25 * np.cos(2 * np.pi * 5e6 * t) + 0.25 * np.cos(2 * np.pi * 15e6 * t)
    assert tone_amplitude(signal, RATE, 5e6) == pytest.approx(0.25, rel=1e-3)


def test_half_scale_reads_minus_six_dbfs():
    assert dbfs(0.5) == pytest.approx(-6.02, abs=0.01)
    assert dbfs(1.0) == pytest.approx(0.0)


def test_too_short_record_fails():
    with pytest.raises(MeasurementError):
        tone_amplitude(np.zeros(20), RATE, 5e6)


def test_silent_record_has_no_dbfs():
    amplitude = tone_amplitude(np.zeros(200), RATE, 5e6)
    with pytest.raises(MeasurementError):
        dbfs(amplitude)


def test_thermometer_counts_bits_above_threshold():
    bits = np.array([[1.8, 1.8, 0.0], [1.8, 0.0, 0.0], [0.1, 0.0, 0.0]])
    assert thermometer_code(bits, 0.9).tolist() == [2, 1, 0]


def test_code_maps_to_plus_minus_one():
    assert code_to_signal([0, 7, 3, 4], 8).tolist() == pytest.approx([-1, 1, -1 / 7, 1 / 7])


def test_code_out_of_range_fails():
    with pytest.raises(MeasurementError):
        code_to_signal([8], 8)
