"""Quantizer measurements from transient waveforms: clock edges, thresholds, delays, kickback, power."""
import numpy as np


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a 1-D array of at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("time must be finite and non-decreasing")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise ValueError(f"signal of shape {signal.shape} does not match time of shape {time.shape}")
        if not np.all(np.isfinite(signal)):
            raise ValueError("signal holds NaN or infinite values")
        arrays.append(signal)
    return time, arrays


def crossings(time, signal, level, direction=+1):
    """Times where signal crosses level upwards (direction +1) or downwards (-1), linearly interpolated."""
    time, (signal,) = _check(time, signal)
    above = signal > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = signal[index], signal[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, clock, level, start=-np.inf, stop=np.inf):
    """Rising clock edges between start and stop."""
    edges = crossings(time, clock, level, +1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise ValueError("fewer than two rising clock edges in the window")
    return edges


def decisions(time, output, edges, level, margin):
    """Output state after each edge but the last, read margin seconds before the following edge."""
    time, (output,) = _check(time, output)
    if margin <= 0 or margin >= np.min(np.diff(edges)):
        raise ValueError("margin must be positive and shorter than a clock period")
    return np.interp(edges[1:] - margin, time, output) > level


def threshold(time, ramp, output, edges, level, margin):
    """Ramp value at which the output turns high, halfway between the last low and the first high decision.

    The ramp must rise slowly and the decisions must go from all low to all high exactly once.
    """
    time, (ramp, output) = _check(time, ramp, output)
    states = decisions(time, output, edges, level, margin)
    if states.all() or not states.any():
        raise ValueError("the output never changes state over the ramp")
    first_high = int(np.argmax(states))
    if not states[first_high:].all():
        raise ValueError("decisions are not monotonic over the ramp (hysteresis, metastability or a falling ramp)")
    sampled = np.interp(edges[:-1], time, ramp)
    if np.any(np.diff(sampled) <= 0):
        raise ValueError("the ramp does not rise at every clock edge")
    return 0.5 * (sampled[first_high - 1] + sampled[first_high])



def threshold_band(time, ramp, output, edges, level, margin, widest):
    """Threshold of an output that may flicker near it: the middle of the band from the last ramp value
    with a low decision below the first high one to the first with a high decision above the last low
    one, and the band's width.

    A ramp that rises slowly in fine steps can meet a comparator whose decision near its threshold
    depends on the previous decisions' kickback; a band wider than widest is refused as hysteresis,
    unless the decisions change once (a clean trip across one step of any size) or the band holds a
    step of more than half of widest, where the ramp's own resolution, not the comparator, sets it.
    """
    time, (ramp, output) = _check(time, ramp, output)
    states = decisions(time, output, edges, level, margin)
    if states.all() or not states.any():
        raise ValueError("the output never changes state over the ramp")
    sampled = np.interp(edges[:-1], time, ramp)
    if np.any(np.diff(sampled) <= 0):
        raise ValueError("the ramp does not rise at every clock edge")
    first_high = int(np.argmax(states))
    last_low = len(states) - 1 - int(np.argmax(~states[::-1]))
    if first_high == 0 or last_low == len(states) - 1:
        raise ValueError("the ramp does not start below and end above the threshold")
    low = sampled[min(first_high - 1, last_low)]
    high = sampled[max(first_high, last_low + 1)]
    lowest, highest = min(first_high - 1, last_low), max(first_high, last_low + 1)
    coarse = np.max(np.diff(sampled[lowest:highest + 1])) > 0.5 * widest
    if last_low > first_high and high - low > widest and not coarse:
        raise ValueError(f"decisions change over {1e3 * (high - low):.1f} mV of the ramp, more than "
                         f"{1e3 * widest:.1f} mV (hysteresis)")
    return 0.5 * (low + high), float(high - low)

def settling_delays(time, output, edges, low, high, margin):
    """Delay from each edge to the output's last crossing of its settling level, for edges where it changes.

    The settling level is high for a rising output and low for a falling one. An output that has not crossed
    it by margin seconds before the next edge gets an infinite delay. Returns (edge times, delays).
    """
    time, (output,) = _check(time, output)
    if not low < high:
        raise ValueError("low must lie below high")
    middle = 0.5 * (low + high)
    before = np.interp(edges[:-1] - margin, time, output) > middle
    after = np.interp(edges[1:] - margin, time, output) > middle
    changed = np.flatnonzero(before != after)
    delays = []
    for k in changed:
        window = (time > edges[k]) & (time < edges[k + 1] - margin)
        level, direction = (high, +1) if after[k] else (low, -1)
        inside = np.flatnonzero(window)
        if inside.size < 2:
            raise ValueError("too few time points inside a clock period")
        span = slice(max(inside[0] - 1, 0), inside[-1] + 2)
        found = crossings(time[span], output[span], level, direction)
        found = found[(found > edges[k]) & (found < edges[k + 1] - margin)]
        delays.append(found[-1] - edges[k] if found.size else np.inf)
    return edges[changed], np.array(delays)


def peak_deviation(time, signal, reference, start, stop):
    """Largest absolute difference between signal and reference (an array or a constant) in a window."""
    time, (signal,) = _check(time, signal)
    reference = np.broadcast_to(np.asarray(reference, dtype=float), time.shape)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError("no time points inside the window")
    return float(np.max(np.abs(signal[inside] - reference[inside])))


def average(time, signal, start, stop):
    """Time average of a signal over a window, by the trapezoid rule."""
    time, (signal,) = _check(time, signal)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError("the window must lie inside the record and have positive length")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def ramp_offset(time, clock, ramp, tap, output, complement, vdd, start, stop, margin):
    """Threshold of one comparator on a slow ramp, minus its tap's average over the ramp.

    output turns high and complement low when the ramp passes the threshold; both must agree.
    The decisions read are those of the rising clock edges between start and stop. Returns
    (threshold, tap level) in volts.
    """
    time, (clock, ramp, tap, output, complement) = _check(time, clock, ramp, tap, output, complement)
    edges = clock_edges(time, clock, vdd / 2, start, stop)
    trip = threshold(time, ramp, output, edges, vdd / 2, margin)
    if threshold(time, ramp, vdd - complement, edges, vdd / 2, margin) != trip:
        raise ValueError("the output and its complement disagree on the threshold")
    return trip, average(time, tap, start, stop)


def step_timing(time, signal, edge, before, after):
    """Delay to half of a step that follows a clock edge, and its 10-90% transition time.

    The level before the step is the signal's average over the window before (start, stop), which
    must end by the edge; the level after is its average over the window after. Returns (delay from
    the edge to the first crossing of the half level, 10-90% time, step size signed).
    """
    time, (signal,) = _check(time, signal)
    if before[1] > edge or after[0] <= edge:
        raise ValueError("the level before must be read by the edge and the level after past it")
    start, stop = average(time, signal, *before), average(time, signal, *after)
    step = stop - start
    if abs(step) < 1e-9:
        raise ValueError("the signal makes no step")
    direction = 1 if step > 0 else -1
    span = slice(max(int(np.searchsorted(time, edge)) - 1, 0), int(np.searchsorted(time, after[0])) + 1)

    def first(fraction):
        found = crossings(time[span], signal[span], start + fraction * step, direction)
        found = found[found >= edge]
        if not found.size:
            raise ValueError(f"the signal does not pass {100 * fraction:.0f}% of its step before the window after")
        return float(found[0])

    return first(0.5) - edge, first(0.9) - first(0.1), step
