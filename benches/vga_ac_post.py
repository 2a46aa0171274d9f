#!/usr/bin/env python3
"""VGA gain error at each setting and the bandwidth at 18 dB, from vga_ac_g*.dat."""
import os
import sys
from pathlib import Path

from measure.loop import gain_error_db
from measure.response import bandwidth
from measure.waveform import MeasurementError, read_wrdata, require_operating_point

SETTINGS = {"g0": 0.0, "g1": 6.0, "g2": 12.0, "g3": 18.0}
BAND_HZ = (3.125e6, 6.875e6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        require_operating_point(folder)
        for label, nominal in SETTINGS.items():
            table = read_wrdata(folder / f"vga_ac_{label}.dat", ["frequency", "gain"])
            error = gain_error_db(table["frequency"], table["gain"], nominal, BAND_HZ)
            print(f"gain_error_db = {error:.3f}")
        bw = bandwidth(table["frequency"], table["gain"], 100e3)
    except MeasurementError as error:
        sys.exit(f"vga_ac: {error}")
    print(f"bw18_mhz = {bw / 1e6:.2f}")


if __name__ == "__main__":
    main()
