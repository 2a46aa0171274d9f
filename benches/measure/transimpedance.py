"""Fit of the TIA's transimpedance: Rf with Cf, then two closed-loop poles."""
import math

import numpy as np
from scipy.optimize import least_squares

from .waveform import MeasurementError


def model(frequency, resistance, capacitance, poles):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    response = resistance / (1 + s * resistance * capacitance)
    for pole in poles:
        response = response / (1 + s / (2 * math.pi * pole))
    return response


def fit(frequency, response, capacitance, highest=200e6):
    """Rf and two poles (Hz, ascending) of a measured transimpedance with a known Cf, and the largest
    relative error of the fit up to highest. The response is taken positive at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 8:
        raise MeasurementError("the fit needs equal 1-D arrays of eight points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the response must be finite on an increasing frequency axis")
    keep = frequency <= highest
    if keep.sum() < 8 or response[0].real <= 0:
        raise MeasurementError("the transimpedance must be positive at low frequency, with eight points in range")
    start = [math.log(abs(response[0])), math.log(15e6), math.log(150e6)]

    def error(p):
        ratio = np.log(model(frequency[keep], math.exp(p[0]), capacitance, np.exp(p[1:])) / response[keep])
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(error, start)
    resistance, poles = math.exp(result.x[0]), [float(p) for p in sorted(np.exp(result.x[1:]))]
    worst = np.max(np.abs(model(frequency[keep], resistance, capacitance, poles) / response[keep] - 1))
    return resistance, poles, float(worst)
