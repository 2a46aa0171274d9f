import math

import numpy as np
import pytest

from measure.tone import code_to_signal, dbfs, largest_line, rail_share, thermometer_code, tone_amplitude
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


def test_rail_share_counts_both_ends():
    assert rail_share([0, 7, 3, 4, 7, 2, 5, 1], 8) == pytest.approx(3 / 8)
    assert rail_share([3, 4, 3, 4], 8) == 0.0


def test_rail_share_rejects_bad_codes():
    with pytest.raises(MeasurementError):
        rail_share([], 8)
    with pytest.raises(MeasurementError):
        rail_share([0, 8], 8)


def test_line_beside_tone_is_found_at_its_level():
    t = np.arange(120) / RATE
    signal = 0.5 * np.sin(2 * np.pi * 5e6 * t) + 0.1 * np.sin(2 * np.pi * 10.3e6 * t + 1.0) + 0.05
    frequency, amplitude = largest_line(signal, RATE, 5e6, 25e6)
    assert frequency == pytest.approx(10.3e6, abs=0.15e6)
    assert amplitude == pytest.approx(0.1, rel=0.05)


def test_tone_alone_is_no_line():
    t = np.arange(120) / RATE
    _, amplitude = largest_line(0.7 * np.cos(2 * np.pi * 5e6 * t), RATE, 5e6, 25e6)
    assert amplitude < 1e-6


def test_larger_of_two_lines_wins_in_either_order():
    t = np.arange(240) / RATE
    for low, high in ((0.2, 0.05), (0.05, 0.2)):
        signal = low * np.sin(2 * np.pi * 8e6 * t) + high * np.sin(2 * np.pi * 20e6 * t)
        frequency, amplitude = largest_line(signal, RATE, 5e6, 25e6)
        assert amplitude == pytest.approx(max(low, high), rel=0.05)
        assert frequency == pytest.approx(8e6 if low > high else 20e6, abs=0.2e6)


def test_line_search_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        largest_line(np.full(120, np.nan), RATE, 5e6, 25e6)
    with pytest.raises(MeasurementError):
        largest_line(np.zeros(8), RATE, 5e6, 25e6)
