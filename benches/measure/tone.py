"""Thermometer code to signal, and the amplitude of a known tone."""
import math

import numpy as np

from .waveform import MeasurementError


def thermometer_code(bits, threshold):
    """Count of the bits above threshold at each sample; bits is (n_bits, n_samples)."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[0] < 1:
        raise MeasurementError("thermometer code needs a 2-D array of bits")
    return (bits > threshold).sum(axis=0)


def code_to_signal(codes, levels):
    """Map c ones of levels - 1 comparators to (2c - (levels - 1)) / (levels - 1), full scale +-1."""
    steps = levels - 1
    codes = np.asarray(codes)
    if codes.min() < 0 or codes.max() > steps:
        raise MeasurementError("code outside its range")
    return (2 * codes - steps) / steps


def tone_amplitude(signal, sample_rate, frequency):
    """Amplitude of a sine at a known frequency, fitted with an offset by least squares."""
    signal = np.asarray(signal, dtype=float)
    n = len(signal)
    if n < 4:
        raise MeasurementError("too few samples for a fit")
    cycles = n * frequency / sample_rate
    if cycles < 1:
        raise MeasurementError(f"record holds only {cycles:.2f} cycles of the tone")
    t = np.arange(n) / sample_rate
    basis = np.column_stack([np.cos(2 * np.pi * frequency * t), np.sin(2 * np.pi * frequency * t), np.ones(n)])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return math.hypot(coefficients[0], coefficients[1])


def dbfs(amplitude):
    if amplitude <= 0:
        raise MeasurementError("no tone in the record")
    return 20 * math.log10(amplitude)


def rail_share(codes, levels):
    """Share of samples at the lowest or highest code, from 0 to 1."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasurementError("no codes")
    if codes.min() < 0 or codes.max() > levels - 1:
        raise MeasurementError("code outside its range")
    return float(np.mean((codes == 0) | (codes == levels - 1)))


def largest_line(signal, sample_rate, tone, highest, points_per_bin=8):
    """Frequency and amplitude of the largest sine other than the tone, up to highest.

    The tone and the offset are fitted and removed first; then a sine is fitted to what
    remains at each frequency of a grid from one cycle over the record up to highest.
    A line slower than one cycle over the record cannot be told from drift, so it is not sought.
    """
    signal = np.asarray(signal, dtype=float)
    n = len(signal)
    if n < 16 or not np.all(np.isfinite(signal)):
        raise MeasurementError("too few or non-finite samples for a line search")
    lowest = sample_rate / n
    if highest <= lowest or highest > sample_rate / 2:
        raise MeasurementError("the search range is empty or above the Nyquist frequency")
    t = np.arange(n) / sample_rate

    def fit(frequency, data):
        basis = np.column_stack([np.cos(2 * np.pi * frequency * t), np.sin(2 * np.pi * frequency * t), np.ones(n)])
        coefficients, *_ = np.linalg.lstsq(basis, data, rcond=None)
        return coefficients, basis

    coefficients, basis = fit(tone, signal)
    remainder = signal - basis @ coefficients
    grid = np.linspace(lowest, highest, int(points_per_bin * (highest - lowest) * n / sample_rate) + 1)
    amplitudes = [math.hypot(*fit(f, remainder)[0][:2]) for f in grid]
    best = int(np.argmax(amplitudes))
    return grid[best], amplitudes[best]
