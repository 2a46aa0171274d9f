#!/usr/bin/env python3
"""Phase margin of every loop_*.dat in the run folder."""
import os
import sys
from pathlib import Path

from measure.loop import phase_margin_deg, read_loop
from measure.waveform import MeasurementError, require_operating_point


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        require_operating_point(folder)
    except MeasurementError as error:
        sys.exit(f"loop_post: {error}")
    files = sorted(folder.glob("loop_*.dat"))
    if not files:
        sys.exit(f"loop_post: no loop_*.dat in {folder}")
    failed = False
    for path in files:
        try:
            margin = phase_margin_deg(*read_loop(path))
        except MeasurementError as error:
            print(f"loop_post: {path.name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"phase_margin_deg = {margin:.2f}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
