"""In-band SNR of a code record, the input dynamic range, and the worst of several cases."""
import math

import numpy as np

from .waveform import MeasurementError

TONE_BINS = 4


def in_band_snr(signal, sample_rate, tone_hz, band_hz):
    """SNR in dB within band_hz of a record holding one tone, from a Blackman-window spectrum.

    The tone takes its bin and four bins on each side (the window's main lobe); the rest of
    the band is noise. The mean is removed first.
    """
    signal = np.asarray(signal, dtype=float)
    n = len(signal)
    if signal.ndim != 1 or n < 64 or not np.all(np.isfinite(signal)):
        raise MeasurementError("the SNR needs a finite 1-D record of 64 samples or more")
    low, high = band_hz
    if not 0 < low < tone_hz < high <= sample_rate / 2:
        raise MeasurementError("the tone must lie inside a band below the Nyquist frequency")
    window = np.blackman(n)
    spectrum = np.abs(np.fft.rfft((signal - signal.mean()) * window)) ** 2
    frequency = np.fft.rfftfreq(n, 1 / sample_rate)
    band = (frequency >= low) & (frequency <= high)
    tone_bin = int(round(tone_hz * n / sample_rate))
    tone = np.zeros(len(spectrum), dtype=bool)
    tone[max(tone_bin - TONE_BINS, 0):tone_bin + TONE_BINS + 1] = True
    noise = spectrum[band & ~tone].sum()
    if noise <= 0 or spectrum[tone].sum() <= 0:
        raise MeasurementError("no noise or no tone in the band")
    return 10 * math.log10(spectrum[tone].sum() / noise)


def zero_snr_level(level_dbfs, snr_db):
    """Input level at which the SNR falls to 0 dB, from one run where noise, not the input, sets the floor."""
    return level_dbfs - snr_db


def dynamic_range(full_scale_ratio_db, level_dbfs, snr_db):
    """From full scale on the largest-span step to the 0 dB SNR level on the smallest, whose full scale
    lies full_scale_ratio_db lower; level_dbfs and snr_db are a run on the smallest-span step."""
    if full_scale_ratio_db < 0:
        raise MeasurementError("the full-scale ratio of the steps must not be negative")
    return full_scale_ratio_db - zero_snr_level(level_dbfs, snr_db)


def worst(cases):
    """Key and value of the largest value of a dict of cases."""
    if not cases:
        raise MeasurementError("no cases")
    values = {key: float(value) for key, value in cases.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasurementError("a case has no finite value")
    key = max(values, key=values.get)
    return key, values[key]
