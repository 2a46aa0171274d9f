from pathlib import Path

import numpy as np
import pytest

from measure import settle
from measure.waveform import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
TARGET = 10e-6


def exponential(tau=1e-6, stop=12e-6, points=24001):
    time = np.linspace(0, stop, points)
    return time, TARGET * (1 - np.exp(-time / tau))


def test_exponential_step():
    time, signal = exponential()
    # 5 % band: tau * ln(20)
    assert settle.settle_time(time, signal, TARGET, 0.05) == pytest.approx(1e-6 * np.log(20), rel=1e-3)


def test_linear_ramp_interpolates_band_entry():
    time = np.array([0, 1e-6, 2e-6, 3e-6])
    signal = np.array([0, 0, TARGET, TARGET])
    assert settle.settle_time(time, signal, TARGET, 0.05) == pytest.approx(1.95e-6, rel=1e-9)


def test_negative_target():
    time, signal = exponential()
    assert settle.settle_time(time, -signal, -TARGET, 0.05) == pytest.approx(1e-6 * np.log(20), rel=1e-3)


def test_never_starts():
    time = np.linspace(0, 12e-6, 1201)
    assert settle.settle_time(time, np.full_like(time, 1e-12), TARGET, 0.05) is None


def test_ends_outside_band():
    time = np.linspace(0, 12e-6, 1201)
    signal = np.where(time < 11e-6, 1e-12, 0.9 * TARGET)
    assert settle.settle_time(time, signal, TARGET, 0.05) is None


def test_enters_band_too_late_for_hold():
    time = np.linspace(0, 12e-6, 1201)
    signal = np.where(time < 11e-6, 1e-12, TARGET)
    assert settle.settle_time(time, signal, TARGET, 0.05, hold=2e-6) is None
    assert settle.settle_time(time, signal, TARGET, 0.05, hold=0.5e-6) == pytest.approx(11e-6, abs=1e-8)


@pytest.mark.parametrize("sign", [+1, -1])
def test_late_overshoot(sign):
    time = np.linspace(0, 12e-6, 12001)
    signal = np.where(time < 1e-6, 0.0, TARGET)
    # excursion of 10 % at 6 us decaying to 0 at 7 us, back inside the band at 6.5 us
    bump = (time >= 6e-6) & (time <= 7e-6)
    signal = signal + sign * np.where(bump, 0.1 * TARGET * (7e-6 - time) / 1e-6, 0.0)
    assert settle.settle_time(time, signal, TARGET, 0.05) == pytest.approx(6.5e-6, abs=2e-9)


def test_inside_band_from_start():
    time = np.linspace(0, 1e-6, 11)
    assert settle.settle_time(time, np.full_like(time, TARGET), TARGET, 0.05) == 0.0


@pytest.mark.parametrize("target", [0.0, float("nan")])
def test_bad_target_raises(target):
    time, signal = exponential()
    with pytest.raises(ValueError):
        settle.settle_time(time, signal, target)


def test_time_not_increasing_raises():
    with pytest.raises(ValueError):
        settle.settle_time([0, 2e-6, 1e-6], [0, TARGET, TARGET], TARGET)


def test_latest_picks_later_in_both_orders():
    assert settle.latest([1e-6, 3e-6]) == 3e-6
    assert settle.latest([3e-6, 1e-6]) == 3e-6


def test_latest_none_if_any_never_settles():
    assert settle.latest([1e-6, None]) is None
    assert settle.latest([None, 1e-6]) is None
    with pytest.raises(ValueError):
        settle.latest([])


def test_read_table_and_settle():
    table = read_wrdata(CASES / "settle_step.dat", ["time", "i(vbridge)", "i(vvga)"])
    assert len(table["time"]) == 41
    times = [settle.settle_time(table["time"], table[name], TARGET, 0.05) for name in ("i(vbridge)", "i(vvga)")]
    assert times[0] == pytest.approx(1.95e-6, rel=1e-6)
    assert times[1] == 0.0
    assert settle.latest(times) == pytest.approx(1.95e-6, rel=1e-6)


def test_missing_file_raises():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "no_such_file.dat", ["time"])


def test_missing_column_raises():
    with pytest.raises(MeasurementError, match="missing"):
        read_wrdata(CASES / "settle_step.dat", ["time", "i(vother)"])


@pytest.mark.parametrize("name", ["settle_garbled.dat", "settle_short_row.dat", "settle_empty.dat"])
def test_garbled_file_raises(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, ["time", "i(vbridge)"])
