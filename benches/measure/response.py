"""Bandwidth and spot values of frequency responses."""
import numpy as np

from .waveform import MeasurementError


def _check(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < 2:
        raise MeasurementError("response needs equal 1-D arrays of frequency and value")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not increasing")
    return frequency, values


def value_at(frequency, values, at):
    """Value at one frequency, interpolated on a log frequency axis."""
    frequency, values = _check(frequency, values)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), values))


def bandwidth(frequency, magnitude, reference_hz):
    """First frequency above reference_hz where the magnitude falls 3 dB below its value there."""
    frequency, magnitude = _check(frequency, magnitude)
    reference = value_at(frequency, magnitude, reference_hz)
    if reference <= 0:
        raise MeasurementError("no response at the reference frequency")
    level = reference / np.sqrt(2)
    above = frequency > reference_hz
    below = np.nonzero(above & (magnitude < level))[0]
    if len(below) == 0:
        raise MeasurementError("the response never falls 3 dB within the sweep")
    k = below[0]
    # log-log interpolation between the two points that straddle the level
    f0, f1 = np.log(frequency[k - 1]), np.log(frequency[k])
    m0, m1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(f0 + (np.log(level) - m0) * (f1 - f0) / (m1 - m0)))
