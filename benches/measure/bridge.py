"""Bridge residual Cp - Cc from small-signal runs, and the Cc code that reaches a target."""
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


def code_for(target, code_a, residual_a, code_b, residual_b, largest=63):
    """Cc code whose residual, on the line through two measured codes, lies nearest the target."""
    if code_a == code_b:
        raise MeasurementError("two different codes are needed")
    slope = (residual_b - residual_a) / (code_b - code_a)
    if slope >= 0:
        raise MeasurementError("the residual must fall as the Cc code rises")
    code = round(code_a + (target - residual_a) / slope)
    if not 0 <= code <= largest:
        raise MeasurementError(f"code {code} for the target is outside 0..{largest}")
    return code, residual_a + slope * (code - code_a)
