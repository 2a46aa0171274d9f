"""Bias start-up time against the forced operating current."""
import os
import sys
from pathlib import Path

from measure import settle
from measure.waveform import MeasurementError, read_wrdata, require_operating_point

TOLERANCE = 0.05
HOLD_S = 2e-6
OUTPUTS = ["i(vbridge)", "i(vvga)"]

# A forced point below this has not found the working solution, so nothing can be judged.
MINIMUM_OPERATING_A = 1e-6


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    try:
        require_operating_point(run)
        forced = read_wrdata(run / "forced.dat", OUTPUTS)
        waveform = read_wrdata(run / "startup.dat", ["time"] + OUTPUTS)
    except MeasurementError as error:
        sys.exit(f"startup: {error}")

    operating = {name: float(forced[name][0]) for name in OUTPUTS}
    low = [name for name, value in operating.items() if value < MINIMUM_OPERATING_A]
    if low:
        sys.exit(f"forced operating current too low on {', '.join(low)}: {operating}")
    print(f"ib_ua = {operating['i(vbridge)'] * 1e6:.4g}")

    # Time counts from the start of the supply ramp.
    times = [settle.settle_time(waveform["time"], waveform[name], operating[name], TOLERANCE, HOLD_S)
             for name in OUTPUTS]
    settled = settle.latest(times)
    if settled is None:
        final = {name: f"{waveform[name][-1] * 1e6:.4g} uA" for name in OUTPUTS}
        print(f"bias never settles within 5 % of the forced current; final {final}", file=sys.stderr)
        return
    print(f"settle_us = {settled * 1e6:.4g}")


if __name__ == "__main__":
    main()
