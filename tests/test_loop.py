import numpy as np
import pytest
from scipy.optimize import brentq

from measure.loop import gain_error_db, phase_margin_deg, read_loop
from measure.waveform import MeasurementError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def two_pole(frequency, dc, first, second):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_one_pole_margin():
    f = np.logspace(3, 10, 561)
    loop = 100 / (1 + 1j * f / 1e5)
    # |T| = 1 at f = 1e5 sqrt(100^2 - 1), phase -atan(sqrt(9999))
    expected = 180 - np.degrees(np.arctan(np.sqrt(9999)))
    assert phase_margin_deg(f, loop) == pytest.approx(expected, abs=0.2)


def test_two_pole_margin():
    f = np.logspace(2, 9, 561)
    loop = two_pole(f, 1000, 1e3, 1e6)
    crossing = brentq(lambda x: abs(two_pole(x, 1000, 1e3, 1e6)) - 1, 1e4, 1e8)
    expected = 180 + np.degrees(np.angle(two_pole(crossing, 1000, 1e3, 1e6)))
    assert 50 < expected < 54
    assert phase_margin_deg(f, loop) == pytest.approx(expected, abs=0.3)


def test_margin_follows_second_pole():
    f = np.logspace(2, 9, 561)
    slow = phase_margin_deg(f, two_pole(f, 1000, 1e3, 0.3e6))
    fast = phase_margin_deg(f, two_pole(f, 1000, 1e3, 3e6))
    assert slow < 35 < 70 < fast


def test_swapped_sign_fails():
    f = np.logspace(3, 10, 561)
    with pytest.raises(MeasurementError, match="positive"):
        phase_margin_deg(f, -100 / (1 + 1j * f / 1e5))


def test_loop_below_unity_fails():
    f = np.logspace(3, 10, 561)
    with pytest.raises(MeasurementError, match="no crossover"):
        phase_margin_deg(f, 0.5 / (1 + 1j * f / 1e5))


def test_loop_that_never_falls_fails():
    f = np.logspace(3, 6, 61)
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin_deg(f, 1e4 / (1 + 1j * f / 1e5))


def crossings(first_margin, second_margin):
    # |T| falls through 1 at 1 MHz, peaks at 2 above 3 MHz, falls again at 10 MHz
    f = np.logspace(5, 8, 301)
    level = np.interp(np.log10(f), [5, 6, 6.5, 7, 8], np.log([10, 1, 2, 1, 0.1]))
    phase = np.interp(np.log10(f), [5, 6, 7, 8], [-60, first_margin - 180, second_margin - 180, -200])
    return f, np.exp(level) * np.exp(1j * np.radians(phase))


def test_worst_of_two_crossings_in_either_order():
    assert phase_margin_deg(*crossings(80, 30)) == pytest.approx(30, abs=0.5)
    assert phase_margin_deg(*crossings(30, 80)) == pytest.approx(30, abs=0.5)


def test_read_loop_with_header():
    f, loop = read_loop(CASES / "loop_one_pole.dat")
    assert len(f) == 6
    assert loop[0] == pytest.approx(100 / (1 + 0.1j), rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_loop(tmp_path / "loop_none.dat")


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read_loop(CASES / "loop_garbled.dat")


def test_two_column_file_fails():
    with pytest.raises(MeasurementError, match="three numbers"):
        read_loop(CASES / "loop_two_columns.dat")


def test_gain_error_of_a_factor_of_two():
    f = np.logspace(5, 9, 161)
    assert gain_error_db(f, np.full_like(f, 2.0), 0.0, (3.125e6, 6.875e6)) == pytest.approx(6.0206, abs=1e-3)
    assert gain_error_db(f, np.full_like(f, 8.0), 18.0, (3.125e6, 6.875e6)) == pytest.approx(0.0618, abs=1e-3)


def sloped(start_db, end_db, nominal_db):
    # the error runs linearly in log frequency from start_db at 3.125 MHz to end_db at 6.875 MHz
    f = np.sort(np.concatenate((np.logspace(5, 9, 161), [3.125e6, 6.875e6])))
    error = np.interp(np.log(f), np.log([3.125e6, 6.875e6]), [start_db, end_db])
    return f, 10 ** ((nominal_db + error) / 20)


def test_worst_band_edge_in_either_order():
    band = (3.125e6, 6.875e6)
    assert gain_error_db(*sloped(0.8, -0.3, 12.0), 12.0, band) == pytest.approx(0.8, abs=1e-6)
    assert gain_error_db(*sloped(-0.3, 0.8, 12.0), 12.0, band) == pytest.approx(0.8, abs=1e-6)
    assert gain_error_db(*sloped(-0.8, 0.3, 12.0), 12.0, band) == pytest.approx(0.8, abs=1e-6)


def test_peak_outside_the_band_is_ignored():
    f = np.logspace(5, 9, 161)
    gain = np.where(f > 20e6, 20.0, 4.0)
    assert gain_error_db(f, gain, 12.0, (3.125e6, 6.875e6)) == pytest.approx(0.0412, abs=1e-3)


def test_band_outside_the_sweep_fails():
    f = np.logspace(7, 9, 41)
    with pytest.raises(MeasurementError, match="band"):
        gain_error_db(f, np.ones_like(f), 0.0, (3.125e6, 6.875e6))


def test_zero_gain_fails():
    f = np.logspace(5, 9, 41)
    with pytest.raises(MeasurementError):
        gain_error_db(f, np.zeros_like(f), 0.0, (3.125e6, 6.875e6))
