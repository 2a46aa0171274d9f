#!/usr/bin/env python3
"""Loop model against the calibrated loop calculation: front-end transfers and SNR on each (design run)."""
import argparse
import re
import sys

import numpy as np

import loop_scaling
import vector_fit
from corner import ALL_CORNERS, ROOT

sys.path.insert(0, str(ROOT / "benches"))
from measure import front_end  # noqa: E402

BANDS_HZ = ((1e6, 20e6), (20e6, 100e6))
STEPS_DB = (0, 6, 12, 18)


def calibration(corner, step_db, cp_scale=1.0, residual_ff=75.0):
    """Frequency, the four measured transfers, and the run's Cc code and extra capacitance on N."""
    path = loop_scaling.transfer_file(corner, cp_scale, residual_ff, step_db)
    frequency, responses = loop_scaling.read_transfer(path)
    header = path.read_text().splitlines()[0]
    found = re.search(r"code (\d+), extra (\S+) F", header)
    if not found:
        raise SystemExit(f"{path}: no code and extra capacitance in its header")
    return frequency, responses, int(found.group(1)), float(found.group(2))


def model_loop(table, corner, step_db, frequency, code, extra):
    """The calculation's Loop on the model's transfers, with the model's DAC delay and TIA noise."""
    model = front_end.transfers(table, frequency, code, STEPS_DB.index(step_db), extra=extra)[:, :3]
    keep = (frequency >= loop_scaling.FIT_BAND_HZ[0]) & (frequency <= loop_scaling.FIT_BAND_HZ[1])
    poles, residues, constants = vector_fit.fit(frequency[keep], model[keep], 10, iterations=20)
    a, b, c, d = vector_fit.state_space(poles, residues, constants)
    return loop_scaling.Loop(corner, step_db, 1.0, 75.0, a, b, c, d, table["dac_delay"], table["tia_noise"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(ALL_CORNERS))
    parser.add_argument("parameters", help="the model bench's parameters.txt of that corner")
    parser.add_argument("--snr", action="store_true", help="SNR at 6 dB on the measured and on the model's transfers")
    args = parser.parse_args()
    table = front_end.read_parameters(args.parameters)
    print(f"{'step':>4} {'band MHz':>10} " + " ".join(f"{name:>9}" for name in front_end.COLUMNS))
    for step in STEPS_DB:
        frequency, measured, code, extra = calibration(args.corner, step)
        model = front_end.transfers(table, frequency, code, STEPS_DB.index(step), extra=extra)
        for low, high in BANDS_HZ:
            worst, _ = front_end.distance(frequency, model, measured, low, high)
            print(f"{step:4d} {low / 1e6:4.0f}-{high / 1e6:<5.0f} " + " ".join(f"{100 * w:8.1f}%" for w in worst))
    if args.snr:
        frequency, _, code, extra = calibration(args.corner, 6)
        measured = loop_scaling.snr(loop_scaling.calibrated(args.corner, 6, 1.0, 75.0))[0]
        modelled = loop_scaling.snr(model_loop(table, args.corner, 6, frequency, code, extra))[0]
        print(f"snr {args.corner}, 6 dB, 75 fF: {measured:.1f} dB on the measured transfers, "
              f"{modelled:.1f} dB on the model's")


if __name__ == "__main__":
    main()
