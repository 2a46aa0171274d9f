import numpy as np
import pytest

from measure.power import average_power
from measure.waveform import MeasurementError, read_wrdata, sample

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_two_sources_add():
    t = np.linspace(0, 1e-6, 101)
    vdd = np.full_like(t, 1.8)
    ref = np.full_like(t, 0.9)
    # ngspice shows a delivering source with a negative current
    power = average_power(t, [vdd, ref], [np.full_like(t, -1e-3), np.full_like(t, -2e-4)], 0, 1e-6)
    assert power == pytest.approx(1.8e-3 + 0.18e-3)


def test_window_excludes_start_up_spike():
    t = np.linspace(0, 2e-6, 201)
    current = np.where(t < 1e-6, -10e-3, -1e-3)
    power = average_power(t, [np.full_like(t, 1.0)], [current], 1.05e-6, 2e-6)
    assert power == pytest.approx(1e-3)


def test_absorbing_reference_counts_negative():
    t = np.linspace(0, 1e-6, 11)
    power = average_power(t, [np.full_like(t, 1.8), np.full_like(t, 0.7)],
                          [np.full_like(t, -1e-3), np.full_like(t, 1e-4)], 0, 1e-6)
    assert power == pytest.approx(1.8e-3 - 0.07e-3)


def test_window_outside_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        average_power(t, [t], [t], 0, 2e-6)


def test_missing_current_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        average_power(t, [t, t], [t], 0, 1e-6)


def test_read_wrdata_case():
    table = read_wrdata(CASES / "wrdata_two_vectors.dat", ["time", "v(d0)"])
    assert table["v(d0)"].tolist() == [0.0, 1.8, 1.8]


def test_read_wrdata_repeated_time_keeps_the_later_row():
    # two timepoints closer than the printed digits: the second row of the pair is the later point
    table = read_wrdata(CASES / "wrdata_repeated_time.dat", ["time", "v(d0)"])
    assert table["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert table["v(d0)"].tolist() == [0.0, 1.2, 1.8]
    assert sample(table["time"], table["v(d0)"], [1.5e-9]).tolist() == pytest.approx([1.5])


def test_read_wrdata_time_going_back_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_time_back.dat", ["time", "v(d0)"])


def test_read_wrdata_missing_vector_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_two_vectors.dat", ["time", "v(d1)"])


def test_read_wrdata_garbled_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_garbled.dat", ["time", "v(d0)"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.dat", ["time"])


def test_sample_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    assert sample(t, np.array([0.0, 2.0, 4.0]), [0.5, 1.5]).tolist() == [1.0, 3.0]
    with pytest.raises(MeasurementError):
        sample(t, t, [3.0])


def test_failed_operating_point_is_refused(tmp_path):
    from measure.waveform import require_operating_point
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasurementError):
        require_operating_point(tmp_path)


def test_good_operating_point_passes(tmp_path):
    from measure.waveform import require_operating_point
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    require_operating_point(tmp_path)


def test_missing_log_is_refused(tmp_path):
    from measure.waveform import require_operating_point
    with pytest.raises(MeasurementError):
        require_operating_point(tmp_path)


def test_read_wrdata_single_operating_point_row(tmp_path):
    path = tmp_path / "forced.dat"
    path.write_text(" vbridge#branch i(vbridge)\n 1.0e-05 1.0e-05\n")
    assert read_wrdata(path, ["i(vbridge)"])["i(vbridge)"].tolist() == [1e-05]


def test_read_wrdata_names_only_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text(" time v(d0)\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["time"])
