"""Settling time of a waveform against a known final value."""
import math

import numpy as np


def settle_time(time, signal, target, tolerance=0.05, hold=0.0):
    """Time after which signal stays within tolerance * |target| of target.

    Returns None when the last sample is outside the band, or when the signal
    has been inside it for less than hold at the end of the record. The entry
    into the band is interpolated linearly between samples.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not math.isfinite(target) or target == 0:
        raise ValueError(f"target must be finite and non-zero, got {target}")
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance must lie between 0 and 1, got {tolerance}")

    band = tolerance * abs(target)
    error = signal - target
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        settled = time[0]
    elif outside[-1] == time.size - 1:
        return None
    else:
        # entry point on the band edge that the last excursion crossed
        last = outside[-1]
        edge = math.copysign(band, error[last])
        fraction = (error[last] - edge) / (error[last] - error[last + 1])
        settled = time[last] + fraction * (time[last + 1] - time[last])

    if time[-1] - settled < hold:
        return None
    return float(settled)


def latest(times):
    """Latest of several settling times, None if any of them never settles."""
    times = list(times)
    if not times:
        raise ValueError("no settling times given")
    if any(value is None for value in times):
        return None
    return max(times)
