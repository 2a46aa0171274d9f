#!/usr/bin/env python3
"""Transimpedance bandwidth of the TIA, from tia_ac.dat."""
import os
import sys
from pathlib import Path

from measure.response import bandwidth, value_at
from measure.waveform import MeasurementError, read_wrdata, require_operating_point


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        require_operating_point(folder)
        table = read_wrdata(folder / "tia_ac.dat", ["frequency", "transimpedance"])
        frequency, magnitude = table["frequency"], table["transimpedance"]
        low = value_at(frequency, magnitude, 100e3)
        bw = bandwidth(frequency, magnitude, 100e3)
    except MeasurementError as error:
        sys.exit(f"tia_ac: {error}")
    print(f"transimpedance_kohm = {low / 1e3:.2f}")
    print(f"bw_mhz = {bw / 1e6:.3f}")


if __name__ == "__main__":
    main()
