#!/usr/bin/env python3
"""TIA input-referred current noise at 5 MHz, from tia_noise.dat (a .noise estimate)."""
import os
import sys
from pathlib import Path

from measure.response import value_at
from measure.waveform import MeasurementError, read_wrdata, require_operating_point


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        require_operating_point(folder)
        table = read_wrdata(folder / "tia_noise.dat", ["frequency", "inoise_spectrum"])
        noise = value_at(table["frequency"], table["inoise_spectrum"], 5e6)
    except MeasurementError as error:
        sys.exit(f"tia_noise: {error}")
    if noise <= 0:
        sys.exit("tia_noise: the noise analysis gave no noise")
    print(f"in_pa_rthz = {noise * 1e12:.4f}")


if __name__ == "__main__":
    main()
