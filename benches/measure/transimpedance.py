"""The TIA as the loop model sees it: an OTA of finite gain, two poles and an input node capacitance, in
feedback through Rf || Cf. Its transimpedance from N, its output for a driven E, and their fit."""
import math

import numpy as np
from scipy.optimize import least_squares

from .waveform import MeasurementError

NAMES = ("rf", "tia_gain", "tia_bandwidth", "tia_pole", "tia_node_zero")


def gain(frequency, dc_gain, bandwidth, pole):
    """OTA gain: dc_gain, its dominant pole at bandwidth / dc_gain and a second pole (Hz)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return dc_gain / ((1 + s * dc_gain / (2 * math.pi * bandwidth)) * (1 + s / (2 * math.pi * pole)))


def feedback(frequency, rf, cf):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return rf / (1 + s * rf * cf)


def closing(frequency, rf, cf, node, dc_gain, bandwidth, pole):
    """The OTA's closed-loop factor 1 / (1 + (1 + s C_N Zf) / A): V(E) to the output at no current."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 + (1 + s * node * feedback(frequency, rf, cf)) / gain(frequency, dc_gain, bandwidth, pole))


def transimpedance(frequency, rf, cf, node, dc_gain, bandwidth, pole):
    """Output per unit current into N, taken positive (the TIA gives minus this)."""
    return feedback(frequency, rf, cf) * closing(frequency, rf, cf, node, dc_gain, bandwidth, pole)


def follower(frequency, rf, cf, node, dc_gain, bandwidth, pole, residual, input_pole):
    """Output per unit V(E) with the element's motional arm absent.

    The OTA sees V(E) through its input pole (the E side's own path through the stage) and N directly:
    the output is the closing factor times (1 - s Zf (Cp - Cc) + (alpha - 1)(1 + s C_N Zf)).
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    zf = feedback(frequency, rf, cf)
    alpha = 1 / (1 + s / (2 * math.pi * input_pole))
    return closing(frequency, rf, cf, node, dc_gain, bandwidth, pole) * (1 - s * residual * zf + (alpha - 1) * (1 + s * node * zf))


def _check(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 8:
        raise MeasurementError("the fit needs equal 1-D arrays of eight points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the response must be finite on an increasing frequency axis")
    return frequency, response


def fit(sweeps, cf, cc_step, highest=200e6):
    """Fit Rf, the OTA and the node capacitance at N to transimpedance sweeps at several Cc codes.

    sweeps is a list of (code, frequency, response); the node capacitance is taken as
    tia_node_zero + code * cc_step. Returns the figures by name and the largest relative error
    of the fit up to highest.
    """
    if not sweeps:
        raise MeasurementError("the fit needs at least one sweep")
    checked = []
    for code, frequency, response in sweeps:
        frequency, response = _check(frequency, response)
        keep = frequency <= highest
        if keep.sum() < 8 or response[0].real <= 0:
            raise MeasurementError("the transimpedance must be positive at low frequency, with eight points in range")
        checked.append((code, frequency[keep], response[keep]))

    def unpack(p):
        rf, dc_gain, bandwidth, pole = np.exp(p[:4])
        return rf, dc_gain, bandwidth, pole, p[4] * 1e-12

    def error(p):
        rf, dc_gain, bandwidth, pole, node = unpack(p)
        parts = []
        for code, frequency, response in checked:
            ratio = np.log(transimpedance(frequency, rf, cf, node + code * cc_step, dc_gain, bandwidth, pole) / response)
            parts += [ratio.real, ratio.imag]
        return np.concatenate(parts)

    low = abs(checked[0][2][0])
    best = None
    for bandwidth in (2e8, 1e9, 4e9):
        for pole in (1e8, 5e8, 2e9):
            result = least_squares(error, [math.log(low), math.log(100.0), math.log(bandwidth), math.log(pole), 1.0])
            if best is None or result.cost < best.cost:
                best = result
    figures = dict(zip(NAMES, unpack(best.x)))
    worst = max(np.max(np.abs(transimpedance(frequency, figures["rf"], cf, figures["tia_node_zero"] + code * cc_step,
                                             figures["tia_gain"], figures["tia_bandwidth"], figures["tia_pole"])
                              / response - 1))
                for code, frequency, response in checked)
    return figures, float(worst)


def fit_follower(sweeps, figures, cf, cc_step, highest=200e6):
    """Fit the E side's input pole and Cp - Cc at each code to the output per V(E) at several codes.

    sweeps is a list of (code, frequency, response); figures are those of fit(). Returns the input
    pole (Hz), the residual at each code in the order given, and the largest distance of the fit from
    the measured output per V(E) up to highest.
    """
    if not sweeps:
        raise MeasurementError("the fit needs at least one sweep")
    checked = []
    for code, frequency, response in sweeps:
        frequency, response = _check(frequency, response)
        keep = frequency <= highest
        if keep.sum() < 8:
            raise MeasurementError("the output per V(E) needs eight points in range")
        checked.append((code, frequency[keep], response[keep]))

    def predicted(p, k):
        code, frequency, _ = checked[k]
        return follower(frequency, figures["rf"], cf, figures["tia_node_zero"] + code * cc_step, figures["tia_gain"],
                        figures["tia_bandwidth"], figures["tia_pole"], p[1 + k] * 1e-12, math.exp(p[0]))

    def error(p):
        parts = []
        for k, (_, _, response) in enumerate(checked):
            d = predicted(p, k) - response
            parts += [d.real, d.imag]
        return np.concatenate(parts)

    result = least_squares(error, [math.log(1e9)] + [0.0] * len(checked))
    worst = max(float(np.max(np.abs(predicted(result.x, k) - response))) for k, (_, _, response) in enumerate(checked))
    return math.exp(result.x[0]), [float(r) * 1e-12 for r in result.x[1:]], worst
