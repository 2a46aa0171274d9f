"""Average power drawn from supplies and references over a window."""
import numpy as np

from .waveform import MeasurementError


def average_power(time, voltages, currents, start, stop):
    """Mean of the sum of v * i delivered by every source between start and stop.

    currents follow ngspice's sign: a source delivering power shows a negative current,
    so the delivered power is -v * i.
    """
    time = np.asarray(time)
    if not voltages or len(voltages) != len(currents):
        raise MeasurementError("power needs a voltage and a current for every source")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("power window outside the record")
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasurementError("power window holds too few points")
    delivered = sum(-np.asarray(v) * np.asarray(i) for v, i in zip(voltages, currents))
    t = time[window]
    return np.trapezoid(delivered[window], t) / (t[-1] - t[0])
