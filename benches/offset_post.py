#!/usr/bin/env python3
"""Quantizer input minus VCM just after RST falls and at the end of a 200 us line."""
import os
import sys
from pathlib import Path

from measure.offset import falling_edge, window_mean, worst
from measure.waveform import MeasurementError, read_wrdata, require_operating_point

# The element rings for about 1 us after release, so the first window starts 2 us later.
SETTLED_S = (2e-6, 3e-6)
HELD_S = (199e-6, 200e-6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        require_operating_point(folder)
        table = read_wrdata(folder / "offset.dat", ["time", "offset", "v(rst)"])
        time, offset = table["time"], table["offset"]
        release = falling_edge(time, table["v(rst)"])
        after_reset = window_mean(time, offset, release + SETTLED_S[0], release + SETTLED_S[1])
        held = window_mean(time, offset, release + HELD_S[0], release + HELD_S[1])
    except MeasurementError as error:
        sys.exit(f"offset: {error}")
    print(f"offset_rst_mv = {after_reset * 1e3:.3f}")
    print(f"offset_hold_mv = {held * 1e3:.3f}")
    print(f"offset_mv = {worst(after_reset, held) * 1e3:.3f}")


if __name__ == "__main__":
    main()
