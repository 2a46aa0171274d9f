import numpy as np
import pytest

from measure import quantizer

PERIOD = 5e-9
VDD = 1.8


def clock_wave(cycles, step=10e-12, edge=100e-12, delay=2.5e-9):
    """Trapezoid clock, 50% duty, rising edges starting at delay + k * PERIOD."""
    time = np.arange(0, cycles * PERIOD + delay, step)
    phase = np.mod(time - delay, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    clock = VDD * (rising - falling)
    clock[time < delay] = 0.0
    return time, clock


def step_wave(time, change_times, levels, edge=100e-12):
    """Output with linear edges of the given length that end at each change time (start level levels[0])."""
    wave = np.full_like(time, levels[0])
    for change, level in zip(change_times, levels[1:]):
        start = wave[np.searchsorted(time, change - edge)]
        ramp = np.clip((time - (change - edge)) / edge, 0, 1)
        wave = np.where(time >= change - edge, start + (level - start) * ramp, wave)
    return wave


def test_crossings_of_sine_both_directions():
    time = np.linspace(0, 1e-6, 100001)
    signal = np.sin(2 * np.pi * 5e6 * time)
    up = quantizer.crossings(time, signal, 0.5, +1)
    down = quantizer.crossings(time, signal, 0.5, -1)
    assert up[:2] == pytest.approx([1 / 12 / 5e6, 13 / 12 / 5e6], abs=1e-12)
    assert down[0] == pytest.approx(5 / 12 / 5e6, abs=1e-12)


def test_clock_edges_at_half_supply():
    time, clock = clock_wave(10)
    edges = quantizer.clock_edges(time, clock, VDD / 2)
    expected = 2.5e-9 + 50e-12 + PERIOD * np.arange(edges.size)
    assert edges.size == 10
    assert edges == pytest.approx(expected, abs=1e-13)
    assert quantizer.clock_edges(time, clock, VDD / 2, start=20e-9).size == 6


def test_clock_edges_need_a_clock():
    time = np.linspace(0, 1e-8, 101)
    with pytest.raises(ValueError, match="clock edges"):
        quantizer.clock_edges(time, np.zeros_like(time), VDD / 2)


def ramp_case(trip, delay=400e-12):
    """Ramp of 1 mV per cycle from 0.9 V; the output turns high delay after the first edge above trip."""
    time, clock = clock_wave(100)
    edges = quantizer.clock_edges(time, clock, VDD / 2)
    ramp = 0.9 + 1e-3 * (time - edges[0]) / PERIOD
    first = int(np.argmax(np.interp(edges, time, ramp) > trip))
    output = step_wave(time, [edges[first] + delay], [0.0, VDD])
    return time, ramp, output, edges


def test_threshold_halfway_between_decisions():
    time, ramp, output, edges = ramp_case(0.9374)
    found = quantizer.threshold(time, ramp, output, edges, VDD / 2, 0.2e-9)
    assert found == pytest.approx(0.9375, abs=1e-6)


def test_threshold_refuses_a_falling_output():
    time, ramp, output, edges = ramp_case(0.9374)
    with pytest.raises(ValueError, match="monotonic"):
        quantizer.threshold(time, ramp, VDD - output, edges, VDD / 2, 0.2e-9)


def test_threshold_refuses_an_output_that_never_trips():
    time, ramp, _, edges = ramp_case(0.95)
    with pytest.raises(ValueError, match="never changes"):
        quantizer.threshold(time, ramp, np.zeros_like(time), edges, VDD / 2, 0.2e-9)


def test_threshold_refuses_toggling():
    time, ramp, output, edges = ramp_case(0.95)
    dip = step_wave(time, [edges[70] + 300e-12, edges[71] + 300e-12], [0.0, -VDD, 0.0])
    with pytest.raises(ValueError, match="monotonic"):
        quantizer.threshold(time, ramp, output + dip, edges, VDD / 2, 0.2e-9)



def test_band_threshold_matches_a_clean_trip():
    time, ramp, output, edges = ramp_case(0.9374)
    found, width = quantizer.threshold_band(time, ramp, output, edges, VDD / 2, 0.2e-9, 5e-3)
    assert found == pytest.approx(0.9375, abs=1e-6)
    assert width == pytest.approx(1e-3, rel=1e-3)


def test_band_threshold_centres_a_flicker():
    # high from 0.950 V, low again at 0.953 and 0.954, high from 0.955: the band is 0.949 to 0.955
    time, ramp, output, edges = ramp_case(0.9495)
    dip = step_wave(time, [edges[53] + 400e-12, edges[55] + 400e-12], [0.0, -VDD, 0.0])
    found, width = quantizer.threshold_band(time, ramp, output + dip, edges, VDD / 2, 0.2e-9, 8e-3)
    assert found == pytest.approx(0.952, abs=1e-6)
    assert width == pytest.approx(6e-3, rel=1e-3)


def test_band_threshold_refuses_hysteresis():
    time, ramp, output, edges = ramp_case(0.9495)
    dip = step_wave(time, [edges[53] + 400e-12, edges[55] + 400e-12], [0.0, -VDD, 0.0])
    with pytest.raises(ValueError, match="hysteresis"):
        quantizer.threshold_band(time, ramp, output + dip, edges, VDD / 2, 0.2e-9, 3e-3)


def test_band_threshold_takes_a_clean_trip_across_a_coarse_step():
    time, clock = clock_wave(40)
    edges = quantizer.clock_edges(time, clock, VDD / 2)
    # 10 mV a clock: the one change lies between 0.95 and 0.96
    ramp = 0.9 + 10e-3 * (time - edges[0]) / PERIOD
    output = step_wave(time, [edges[6] + 400e-12], [0.0, VDD])
    found, width = quantizer.threshold_band(time, ramp, output, edges, VDD / 2, 0.2e-9, 5e-3)
    assert found == pytest.approx(0.955, abs=1e-6)
    assert width == pytest.approx(10e-3, rel=1e-3)


def test_band_threshold_takes_a_flicker_across_coarse_steps():
    time, clock = clock_wave(40)
    edges = quantizer.clock_edges(time, clock, VDD / 2)
    # 10 mV a clock: high at 0.96, low again at 0.97, high from 0.98; the band is 0.95 to 0.98
    ramp = 0.9 + 10e-3 * (time - edges[0]) / PERIOD
    output = step_wave(time, [edges[6] + 400e-12, edges[7] + 400e-12, edges[8] + 400e-12], [0.0, VDD, 0.0, VDD])
    found, width = quantizer.threshold_band(time, ramp, output, edges, VDD / 2, 0.2e-9, 8e-3)
    assert found == pytest.approx(0.965, abs=1e-6)
    assert width == pytest.approx(30e-3, rel=1e-3)


def test_band_threshold_refuses_an_output_that_never_trips():
    time, ramp, _, edges = ramp_case(0.95)
    with pytest.raises(ValueError, match="never changes"):
        quantizer.threshold_band(time, ramp, np.zeros_like(time), edges, VDD / 2, 0.2e-9, 5e-3)

def test_settling_delays_rising_and_falling():
    time, clock = clock_wave(8)
    edges = quantizer.clock_edges(time, clock, VDD / 2)
    changes = [edges[1] + 300e-12, edges[3] + 700e-12, edges[5] + 500e-12]
    output = step_wave(time, changes, [0.0, VDD, 0.0, VDD])
    changed, delays = quantizer.settling_delays(time, output, edges, 0.1 * VDD, 0.9 * VDD, 0.2e-9)
    assert changed == pytest.approx(edges[[1, 3, 5]], abs=1e-15)
    # 90% of a 100 ps edge is reached 10 ps before its end, 10% likewise for a falling one
    assert delays == pytest.approx([290e-12, 690e-12, 490e-12], abs=1e-13)


def test_settling_delays_unsettled_output_is_infinite():
    time, clock = clock_wave(4)
    edges = quantizer.clock_edges(time, clock, VDD / 2)
    output = step_wave(time, [edges[1] + 300e-12], [0.0, 0.5 * VDD + 0.1])
    _, delays = quantizer.settling_delays(time, output, edges, 0.1 * VDD, 0.9 * VDD, 0.2e-9)
    assert delays.size == 1 and np.isinf(delays[0])


def test_peak_deviation_picks_the_larger_in_either_order():
    time = np.linspace(0, 10e-9, 1001)
    first = np.where((time > 2e-9) & (time < 3e-9), 3e-3, 0.0)
    second = np.where((time > 6e-9) & (time < 7e-9), -5e-3, 0.0)
    assert quantizer.peak_deviation(time, 1.0 + first + second, 1.0, 0, 10e-9) == pytest.approx(5e-3)
    later = np.where((time > 6e-9) & (time < 7e-9), 3e-3, 0.0)
    earlier = np.where((time > 2e-9) & (time < 3e-9), -5e-3, 0.0)
    assert quantizer.peak_deviation(time, 1.0 + later + earlier, 1.0, 0, 10e-9) == pytest.approx(5e-3)
    assert quantizer.peak_deviation(time, 1.0 + first + second, 1.0, 4e-9, 10e-9) == pytest.approx(5e-3)
    assert quantizer.peak_deviation(time, 1.0 + first + second, 1.0, 0, 4e-9) == pytest.approx(3e-3)


def test_average_of_a_ramp_and_a_window():
    time = np.linspace(0, 1.0, 11)
    assert quantizer.average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert quantizer.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    assert quantizer.average(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="window"):
        quantizer.average(time, time, 0.5, 1.5)


def test_garbled_inputs_fail():
    time = np.linspace(0, 1.0, 11)
    with pytest.raises(ValueError, match="NaN"):
        quantizer.average(time, np.full_like(time, np.nan), 0.0, 1.0)
    with pytest.raises(ValueError, match="shape"):
        quantizer.crossings(time, time[:-1], 0.5)
    with pytest.raises(ValueError, match="non-decreasing"):
        quantizer.crossings(time[::-1], time, 0.5)
