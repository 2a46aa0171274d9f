import math

import numpy as np
import pytest

from measure.front_end import distance, read_parameters, transfers
from measure.waveform import MeasurementError

CASES = __import__("pathlib").Path(__file__).parent / "cases"

TABLE = {
    "element_branches": 1, "element_rm0": 8.2e3, "element_lm0": 1.305e-3, "element_cm0": 0.776e-12,
    "element_cp": 1.53e-12, "cref": 0.7e-12, "node_capacitance": 2.4e-12, "residual_zero": 1.2e-12,
    "cc_step": 50e-15, "cf": 50e-15, "rf": 100e3, "tia_gain": 1e6, "tia_bandwidth": 1e12, "tia_pole": 1e12,
    "tia_input_pole": 1e12, "tia_node_zero": 1.6e-12, "tia_node_step": 50e-15,
    "vga_gain1": 2.0, "vga_zero1": 0.0, "vga_first1": 1e-13, "vga_second1": 1e-27, "vga_third1": 1e-40,
}


def test_parameter_file(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("# a comment\ncref 7.1e-13\n\nrf 1.0e5\n")
    assert read_parameters(path) == {"cref": 7.1e-13, "rf": 1.0e5}


def test_garbled_parameter_file_fails():
    with pytest.raises(MeasurementError):
        read_parameters(CASES / "model_parameters_garbled.txt")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_parameters(tmp_path / "none.txt")


def test_element_divider_at_both_ends():
    low, high = transfers(TABLE, [1e3, 1e9], code=0, step=1)[:, 3]
    # far below resonance Cm adds to E's capacitance; far above, the arm is open
    assert low.real == pytest.approx(0.7 / (2.4 + 0.776), rel=1e-3)
    assert high.real == pytest.approx(0.7 / 2.4, rel=1e-3)


def test_current_gain_is_minus_vga_times_rf():
    current = transfers(TABLE, [1e3], code=0, step=1)[0, 2]
    assert current.real == pytest.approx(-2.0 * 100e3, rel=1e-3)
    assert abs(current.imag) < 1e-2 * abs(current.real)


def test_extra_capacitance_lowers_the_residual():
    # at 1 GHz with an ideal OTA the output per V(E) is 1 - s Zf C_res, with Zf -> 1 / (s Cf)
    base = transfers(TABLE, [1e9], code=0, step=1, extra=0.0)[0, 0]
    trimmed = transfers(TABLE, [1e9], code=0, step=1, extra=0.5e-12)[0, 0]
    e = 0.7 / 2.4
    assert base.real / 2 / e == pytest.approx(1 - 1.2e-12 / 50e-15, rel=1e-2)
    assert trimmed.real / 2 / e == pytest.approx(1 - 0.7e-12 / 50e-15, rel=1e-2)


def test_missing_parameter_fails():
    table = dict(TABLE)
    del table["cref"]
    with pytest.raises(MeasurementError):
        transfers(table, [1e6], code=0, step=1)


def test_distance_of_a_factor_of_two_in_either_order():
    f = np.array([1e6, 2e6, 3e6])
    measured = np.array([[1.0, 2.0], [1.0, 2.0], [1.0, 2.0]], dtype=complex)
    model = measured.copy()
    model[1, 0] = 2.0
    model[2, 1] = 1.0
    worst, where = distance(f, model, measured, 1e6, 3e6)
    assert worst[0] == pytest.approx(1.0) and where[0] == 2e6
    assert worst[1] == pytest.approx(0.5) and where[1] == 3e6
    worst, _ = distance(f, measured, model, 1e6, 3e6)
    assert worst[0] == pytest.approx(0.5) and worst[1] == pytest.approx(1.0)


def test_distance_outside_the_band_fails():
    f = np.array([1e6, 2e6, 3e6])
    values = np.ones((3, 1), dtype=complex)
    with pytest.raises(MeasurementError):
        distance(f, values, values, 10e6, 20e6)


def test_distance_of_unequal_shapes_fails():
    with pytest.raises(MeasurementError):
        distance([1e6, 2e6], np.ones((2, 2)), np.ones((2, 1)), 1e6, 2e6)
