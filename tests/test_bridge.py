import math

import pytest

from measure.bridge import residual
from measure.waveform import MeasurementError

FREQUENCY = 1e6
ZT = 2e5


def tia_output(v_element, cp_minus_cc):
    """The bridge equation with the motional arm absent: V(E) - Zt s (Cp - Cc) V(E)."""
    return v_element - ZT * 1j * 2 * math.pi * FREQUENCY * cp_minus_cc * v_element


@pytest.mark.parametrize("cp_minus_cc", [75e-15, -40e-15, 0.0])
def test_residual_recovers_known_imbalance_and_sign(cp_minus_cc):
    v_element = 0.3 - 0.1j
    found = residual(v_element, tia_output(v_element, cp_minus_cc), ZT, FREQUENCY)
    assert found == pytest.approx(cp_minus_cc, abs=1e-18)


def test_residual_scales_with_frequency_given():
    v_element = 0.3
    output = tia_output(v_element, 50e-15)
    assert residual(v_element, output, ZT, 2 * FREQUENCY) == pytest.approx(25e-15)


def test_residual_refuses_undriven_element():
    with pytest.raises(MeasurementError):
        residual(0.0, 0.1, ZT, FREQUENCY)

