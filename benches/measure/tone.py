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
