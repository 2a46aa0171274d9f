"""Loop gain files, phase margin and closed-loop gain error."""
from pathlib import Path

import numpy as np

from .waveform import MeasurementError


def read_loop(path):
    """Frequency and complex loop gain T from a three-column file (Hz, Re T, Im T).

    A first line of vector names, as wrdata writes with wr_vecnames, is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if rows and not _numeric(rows[0]):
        rows = rows[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: too few rows")
    if any(len(row) != 3 or not _numeric(row) for row in rows):
        raise MeasurementError(f"{path}: every row must hold three numbers")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency is not positive and increasing")
    return frequency, data[:, 1] + 1j * data[:, 2]


def _numeric(row):
    try:
        [float(x) for x in row]
    except ValueError:
        return False
    return True


def phase_margin_deg(frequency, loop):
    """Phase margin of a negative-feedback loop gain T (closed loop = forward / (1 + T)).

    T must have a positive real part at the lowest frequency. The phase is unwrapped from there and the
    margin is 180 degrees plus the phase where |T| falls through 1; with several such
    crossings the smallest margin is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 2:
        raise MeasurementError("loop gain needs equal 1-D arrays of frequency and value")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the lowest frequency: no crossover")
    if loop[0].real <= 0:
        raise MeasurementError("loop gain is not positive at the lowest frequency (positive feedback or a swapped sign)")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    level = np.log(magnitude)
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if len(falls) == 0:
        raise MeasurementError("loop gain never falls through 1 within the sweep")
    margins = []
    for k in falls:
        # interpolate the phase on a log frequency axis at |T| = 1
        weight = level[k] / (level[k] - level[k + 1])
        margins.append(180.0 + phase[k] + weight * (phase[k + 1] - phase[k]))
    return float(min(margins))


def gain_error_db(frequency, gain, nominal_db, band):
    """Largest |20 log10(gain) - nominal_db| over the band (low, high), band edges included."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    low, high = band
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise MeasurementError("gain needs equal 1-D arrays of frequency and value")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not increasing")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError("the band is not inside the sweep")
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise MeasurementError("gain magnitude must be positive and finite")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    level = np.interp(np.log(points), np.log(frequency), 20 * np.log10(gain))
    return float(np.max(np.abs(level - nominal_db)))
