"""The trim search read back from its waveforms, clock by clock, as the sequencer sees it."""
from dataclasses import dataclass, field

import numpy as np

from .waveform import MeasurementError

BITS = 6


@dataclass
class Decision:
    """One bit of the search: the Cc code under test and the levels read in each PAT period."""
    code: int
    highs: list = field(default_factory=list)
    lows: list = field(default_factory=list)

    @property
    def differences(self):
        return [h - l for h, l in zip(self.highs, self.lows)]

    @property
    def total(self):
        return sum(self.differences)

    @property
    def kept(self):
        # A zero difference keeps the bit, unless every read sat at code 0: far above the crossing
        # the TIA output leaves the quantizer's range downwards in both halves.
        return self.total >= 0 and any(self.highs + self.lows)

    @property
    def per_period(self):
        return self.total / len(self.differences)


def decisions(trim, trim_reset, pattern, code, level, settle=0):
    """The search's decisions from levels taken just before each rising clock edge.

    Each argument holds one value per edge, sampled just before it: the logic outputs TRIM,
    TRIM_RESET and PAT (booleans) and the Cc code, as they stood through the clock cycle that
    the edge ends, and the quantizer level, which the comparators decided at the edge before.
    The sequencer registers the level at its input, so it reads at an edge the level sampled one
    edge earlier: the read at the edge after the first edge of a PAT-low half gives the end of
    the high half, the read at the edge after the first edge of the next high half gives the end
    of the low half. Both edges must fall while TRIM is high and TRIM_RESET low. The first settle
    periods after each release are not read.
    """
    if settle < 0:
        raise MeasurementError("the settle periods cannot be negative")
    arrays = [np.asarray(a) for a in (trim, trim_reset, pattern, code, level)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 3:
        raise MeasurementError("the trim samples must be five 1-D arrays of one length")
    trim, trim_reset, pattern, code, level = arrays
    found = []
    high = None
    measuring = False
    skipped = 0
    for e in range(2, trim.size):
        active = bool(trim[e]) and not trim_reset[e]
        if not active:
            measuring, high = False, None
            continue
        if not measuring:
            measuring, skipped = True, 0
            found.append(Decision(int(code[e])))
        if code[e] != found[-1].code:
            raise MeasurementError(f"the Cc code changed from {found[-1].code} to {code[e]} within a decision")
        if not (trim[e - 1] and not trim_reset[e - 1]):
            continue
        if pattern[e - 2] and not pattern[e - 1]:
            high = int(level[e - 1])
        elif high is not None and not pattern[e - 2] and pattern[e - 1]:
            if skipped < settle:
                skipped += 1
            else:
                found[-1].highs.append(high)
                found[-1].lows.append(int(level[e - 1]))
            high = None
    found = [d for d in found if d.highs]
    if not found:
        raise MeasurementError("no decision of the trim search in the record")
    return found


def replay(found, bits=BITS):
    """Check the codes under test against a successive approximation from the MSB; return the code found.

    The bit under test is kept unless its difference is negative or every read sat at code 0; the
    result is then one LSB lower, saturating at zero.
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
