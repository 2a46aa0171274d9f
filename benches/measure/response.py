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


# frequency that scales s in the rational fit, so that its coefficients are of order one
SCALE_HZ = 1e8


def rational(frequency, gain, numerator, denominator):
    """gain (1 + n1 s + n2 s^2 ...) / (1 + d1 s + d2 s^2 ...), coefficients in seconds to the power k."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    top = 1 + sum(c * s ** (k + 1) for k, c in enumerate(numerator))
    bottom = 1 + sum(c * s ** (k + 1) for k, c in enumerate(denominator))
    return gain * top / bottom


def fit_rational(frequency, response, highest, zeros=1, poles=3):
    """Gain and coefficients of a rational function fitted to a complex response up to highest.

    Returns the gain, the numerator's and the denominator's coefficients (seconds to the power k, as
    rational() takes them) and the largest relative distance of the fit from the response up to highest.
    """
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the fit needs a complex response on an increasing frequency axis")
    keep = frequency <= highest
    if keep.sum() < 2 * (1 + zeros + poles) or not np.all(np.isfinite(response[keep])) or np.any(response[keep] == 0):
        raise MeasurementError("too few finite points up to the fit's highest frequency")
    frequency, response = frequency[keep], response[keep]
    if response[0].real <= 0:
        raise MeasurementError("the response must be positive at low frequency")
    unit = 1 / (2 * np.pi * SCALE_HZ)

    def unpack(p):
        numerator = [p[1 + k] * unit ** (k + 1) for k in range(zeros)]
        denominator = [p[1 + zeros + k] * unit ** (k + 1) for k in range(poles)]
        return p[0], numerator, denominator

    def error(p):
        ratio = np.log(rational(frequency, *unpack(p)) / response)
        return np.concatenate([ratio.real, ratio.imag])

    best = None
    for first in (0.3, 1.0, 3.0):
        start = [abs(response[0])] + [0.1] * zeros + [first] + [0.1] * (poles - 1)
        result = least_squares(error, start)
        if best is None or result.cost < best.cost:
            best = result
    gain, numerator, denominator = unpack(best.x)
    if np.any(np.roots(np.r_[np.array(denominator)[::-1] / unit ** np.arange(poles, 0, -1), 1]).real >= 0):
        raise MeasurementError("the fitted response is not stable")
    worst = float(np.max(np.abs(rational(frequency, gain, numerator, denominator) / response - 1)))
    return float(gain), [float(c) for c in numerator], [float(c) for c in denominator], worst
