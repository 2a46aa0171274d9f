"""The trim search read back from its waveforms, clock by clock, as the sequencer sees it."""
from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError

BITS = 6


@dataclass
class Decision:
    """One bit of the search: the Cc code under test and the difference of each PAT period."""
    code: int
    differences: list

    @property
    def total(self):
        return sum(self.differences)

    @property
    def kept(self):
        # a zero difference keeps the bit
        return self.total >= 0

    @property
    def per_period(self):
        return self.total / len(self.differences)


def decisions(trim, trim_reset, pattern, code, level):
    """The search's decisions from levels taken just before each rising clock edge.

    Each argument holds one value per edge, sampled just before it: the logic outputs TRIM,
    TRIM_RESET and PAT (booleans) and the Cc code, as they stood through the clock cycle that
    the edge ends, and the quantizer level, which the comparators decided at the edge before.
    As in the sequencer, the level at the first edge of a PAT-low half (the end of the high half)
    is paired with the level at the first edge of the next high half (the end of the low half),
    while TRIM is high and TRIM_RESET low.
    """
    arrays = [np.asarray(a) for a in (trim, trim_reset, pattern, code, level)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise MeasurementError("the trim samples must be five 1-D arrays of one length")
    trim, trim_reset, pattern, code, level = arrays
    found = []
    high = None
    measuring = False
    for e in range(1, trim.size):
        active = bool(trim[e]) and not trim_reset[e]
        if not active:
            measuring, high = False, None
            continue
        if not measuring:
            measuring = True
            found.append(Decision(int(code[e]), []))
        if code[e] != found[-1].code:
            raise MeasurementError(f"the Cc code changed from {found[-1].code} to {code[e]} within a decision")
        if pattern[e - 1] and not pattern[e]:
            high = int(level[e])
        elif high is not None and not pattern[e - 1] and pattern[e]:
            found[-1].differences.append(high - int(level[e]))
            high = None
    found = [d for d in found if d.differences]
    if not found:
        raise MeasurementError("no decision of the trim search in the record")
    return found


def replay(found, bits=BITS):
    """Check the codes under test against a successive approximation from the MSB; return the code found.

    The bit under test is kept unless its difference is negative; the result is then one LSB lower,
    saturating at zero.
    """
    if len(found) != bits:
        raise MeasurementError(f"{len(found)} decisions in the record, not {bits}")
    kept = 0
    for bit, decision in zip(range(bits - 1, -1, -1), found):
        trial = kept | 1 << bit
        if decision.code != trial:
            raise MeasurementError(f"code {decision.code} under test where the search gives {trial}")
        if decision.kept:
            kept = trial
    return kept, max(kept - 1, 0)


def levels_per_code(found, kept):
    """Quantizer levels of difference per PAT period between the codes on either side of the flip.

    The search tests the code it keeps (at its lowest set bit) and the code one above it
    (at its lowest clear bit), so both lie in the record unless the search ended at 0 or 63.
    """
    by_code = {d.code: d.per_period for d in found}
    if kept not in by_code or kept + 1 not in by_code:
        raise MeasurementError(f"codes {kept} and {kept + 1} were not both tested")
    return by_code[kept] - by_code[kept + 1]
