"""Offset at the quantizer input after reset and after a held line."""
import numpy as np

from .waveform import MeasurementError


def falling_edge(time, level):
    """First instant where level falls through half of its starting value."""
    half = level[0] / 2
    if half <= 0:
        raise MeasurementError("the reset line does not start high")
    below = np.nonzero(level < half)[0]
    if below.size == 0:
        raise MeasurementError("the reset line never falls")
    k = below[0]
    return float(np.interp(half, [level[k], level[k - 1]], [time[k], time[k - 1]]))


def window_mean(time, signal, start, stop):
    """Time average of signal over [start, stop], which must lie inside the record."""
    if stop <= start:
        raise MeasurementError("empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("averaging window outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, signal)
    return float(np.trapezoid(v, t) / (stop - start))


def worst(first, second):
    """The value of larger magnitude, with its sign; the first on a tie."""
    return first if abs(first) >= abs(second) else second
