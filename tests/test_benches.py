import shutil

import numpy as np
import pytest

import comparator
import delay
from measure import quantizer
from measure.waveform import MeasurementError

from test_quantizer import PERIOD, VDD, clock_wave, step_wave

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, rows, fmt="%.9e")


def comparator_case(folder, trip, reference=1.0, delay_s=400e-12, swap=False):
    """The bench's ramp with a comparator that trips at trip; swap gives D and DB the wrong sense."""
    time, clock = clock_wave(round(comparator.stop() / PERIOD) + 1, step=50e-12)
    ramp = np.interp(time, [0, comparator.START, comparator.stop()],
                     [reference - comparator.SPAN, reference - comparator.SPAN, reference + comparator.SPAN])
    edges = quantizer.clock_edges(time, clock, VDD / 2)
    high = np.interp(edges, time, ramp) > trip
    output = step_wave(time, [edges[int(np.argmax(high))] + delay_s], [0.0, VDD]) if high.any() else 0 * time
    complement = VDD - output
    if swap:
        output, complement = complement, output
    write(folder / "comparator.dat", {"time": time, "vdd": np.full_like(time, VDD), "clk": clock, "in_s": ramp,
                                      "xslice.ref": np.full_like(time, reference), "d": output, "db": complement})


@pytest.mark.parametrize("offset", [+12.3e-3, -30.1e-3])
def test_comparator_offset_signed_within_half_a_step(tmp_path, offset):
    comparator_case(tmp_path, 0.98 + offset, reference=0.98)
    trip, reference = comparator.measure(tmp_path)
    assert reference == pytest.approx(0.98, abs=1e-9)
    assert trip - reference == pytest.approx(offset, abs=comparator.STEP / 2 + 1e-6)


def test_comparator_offset_range_and_resolution():
    assert comparator.SPAN >= 40e-3
    assert comparator.STEP <= 0.5e-3


def test_comparator_that_never_trips_fails(tmp_path):
    comparator_case(tmp_path, 1.0 + 50e-3)
    with pytest.raises(ValueError, match="never changes"):
        comparator.measure(tmp_path)
    comparator_case(tmp_path, 1.0 - 50e-3)
    with pytest.raises(ValueError, match="never changes"):
        comparator.measure(tmp_path)


def test_comparator_with_outputs_swapped_fails(tmp_path):
    comparator_case(tmp_path, 1.01, swap=True)
    with pytest.raises(ValueError, match="monotonic"):
        comparator.measure(tmp_path)


def test_comparator_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        comparator.measure(tmp_path)
    shutil.copy(CASES / "comparator_garbled.dat", tmp_path / "comparator.dat")
    with pytest.raises(MeasurementError, match="unparsed"):
        comparator.measure(tmp_path)


def e_step(time, edge, level, step, delay_s, transition):
    """A linear step of E that passes its half level delay_s after edge and takes transition from 10% to 90%."""
    full = transition / 0.8
    middle = edge + delay_s
    return level + step * np.clip((time - (middle - full / 2)) / full, 0, 1)


def delay_case(folder, rise=(0.6e-9, 0.3e-9), fall=(0.9e-9, 0.5e-9), step=30e-3, codes=(0, 7, 0)):
    time, clock = clock_wave(round(delay.STOP / PERIOD) + 1, step=10e-12, delay=2.5e-9)
    time, clock = time[time <= delay.STOP], clock[time <= delay.STOP]
    up, down = delay.edge(delay.UP_EDGE), delay.edge(delay.DOWN_EDGE)
    elec = e_step(time, up, 0.8, step, *rise) + e_step(time, down, 0.0, -step, *fall)
    table = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock, "v(elec)": elec}
    for k in range(delay.LEVELS):
        levels = [VDD * (k < code) for code in codes]
        table[f"v(d{k})"] = step_wave(time, [up + 0.5e-9, down + 0.5e-9], levels)
    write(folder / "delay.dat", table)


def test_delay_of_both_steps_and_the_larger(tmp_path):
    delay_case(tmp_path)
    figures = delay.measure(tmp_path)
    assert figures["delay_rise_ns"] == pytest.approx(0.6, abs=0.01)
    assert figures["delay_fall_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures["transition_rise_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["transition_fall_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["step_rise_mv"] == pytest.approx(30, abs=0.1)
    assert figures["step_fall_mv"] == pytest.approx(-30, abs=0.1)
    assert figures["delay_ns"] == pytest.approx(0.9, abs=0.01)


def test_delay_picks_the_larger_in_the_other_order(tmp_path):
    delay_case(tmp_path, rise=(1.1e-9, 0.3e-9), fall=(0.7e-9, 0.5e-9))
    assert delay.measure(tmp_path)["delay_ns"] == pytest.approx(1.1, abs=0.01)


def test_delay_refuses_e_stepping_against_the_code(tmp_path):
    delay_case(tmp_path, step=-30e-3)
    with pytest.raises(MeasurementError, match="where the code rose"):
        delay.measure(tmp_path)


def test_delay_refuses_a_code_that_did_not_flip(tmp_path):
    delay_case(tmp_path, codes=(0, 6, 0))
    with pytest.raises(MeasurementError, match="not 0, 7, 0"):
        delay.measure(tmp_path)


def test_delay_missing_or_short_data_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        delay.measure(tmp_path)
    shutil.copy(CASES / "delay_missing_bits.dat", tmp_path / "delay.dat")
    with pytest.raises(MeasurementError, match="missing vectors"):
        delay.measure(tmp_path)


def test_step_timing_known_step_and_sign():
    time = np.linspace(0, 10e-9, 10001)
    rising = e_step(time, 2e-9, 1.0, 0.05, 0.7e-9, 0.4e-9)
    found = quantizer.step_timing(time, rising, 2e-9, (1.5e-9, 2e-9), (6e-9, 9e-9))
    assert found == pytest.approx((0.7e-9, 0.4e-9, 0.05), abs=2e-12)
    falling = 2.0 - rising
    found = quantizer.step_timing(time, falling, 2e-9, (1.5e-9, 2e-9), (6e-9, 9e-9))
    assert found == pytest.approx((0.7e-9, 0.4e-9, -0.05), abs=2e-12)


def test_step_timing_refuses_flat_signal_and_bad_windows():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError, match="no step"):
        quantizer.step_timing(time, np.ones_like(time), 2e-9, (1.5e-9, 2e-9), (6e-9, 9e-9))
    with pytest.raises(ValueError, match="by the edge"):
        quantizer.step_timing(time, time, 2e-9, (1.5e-9, 2.5e-9), (6e-9, 9e-9))
