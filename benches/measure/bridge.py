"""Bridge residual Cp - Cc from small-signal runs."""
import math

from .waveform import MeasurementError


def residual(v_element, v_output, transimpedance, frequency):
    """Cp - Cc from the TIA output with E driven, and the TIA's own transimpedance.

    With the element's motional arm absent, the TIA output is V(E) - Zt s (Cp - Cc) V(E),
    where Zt is the output per unit current into N (taken positive here, so the TIA gives -Zt).
    """
    if v_element == 0 or transimpedance == 0 or frequency <= 0:
        raise MeasurementError("residual needs a driven E, a transimpedance and a frequency")
    omega = 2 * math.pi * frequency
    return ((v_element - v_output) / (transimpedance * 1j * omega * v_element)).real

