#!/usr/bin/env python3
"""Datasheet curves from the loop model at one corner: output spectrum and SNR against input level."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import constants  # noqa: E402
import model  # noqa: E402
from corner import prepare  # noqa: E402
from measure.spectrum import in_band_snr  # noqa: E402
from measure.tone import code_to_signal  # noqa: E402

LEVELS_DBFS = (-70, -60, -50, -40, -30, -20, -12, -6, -3)
SWEEP_CLOCKS = 8192


def spectrum_db(codes):
    signal = code_to_signal(codes, model.LEVELS)
    window = np.blackman(len(signal))
    power = np.abs(np.fft.rfft((signal - signal.mean()) * window)) / (window.sum() / 2)
    return np.fft.rfftfreq(len(signal), 1 / constants.CLOCK_HZ), 20 * np.log10(power + 1e-12)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=list(constants.CORNERS))
    parser.add_argument("--folder", default="build/datasheet")
    parser.add_argument("--output", default="doc")
    args = parser.parse_args()
    folder = Path(args.folder).resolve() / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder, args.corner)

    table, _ = model.block_runs(folder)
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, table)
    code = model.trim_code(folder, model.compile_model(folder, "gouvel_trim_bench"), parameters, 1.0)
    program = model.compile_model(folder, "gouvel_loop_bench")

    # spectrum at -6 dBFS, 6 dB setting
    clocks = model.SETTLE_CLOCKS + model.SNR_CLOCKS
    _, codes = model.loop_codes(folder, program, parameters, "spectrum", 6, code, clocks, model.SNR_LEVEL_DBFS,
                                model.TONE_HZ)
    frequency, power = spectrum_db(codes[model.SETTLE_CLOCKS:])
    snr = model.snr_of(codes)
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(frequency / 1e6, power, linewidth=0.6)
    axis.axvspan(constants.BAND_HZ[0] / 1e6, constants.BAND_HZ[1] / 1e6, alpha=0.15)
    axis.set_xlim(0, 100)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Loop model at {args.corner}, -6 dBFS at 4.993 MHz, 6 dB setting, Cc code {code}: "
                   f"SNR {snr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(args.output) / "datasheet_spectrum.png", dpi=80)
    print(f"spectrum: code {code}, snr_db = {snr:.2f}")

    # SNR against the source level, referred to the 0 dB setting's full scale
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for step in model.STEPS_DB:
        points = []
        for level in LEVELS_DBFS:
            _, codes = model.loop_codes(folder, program, parameters, f"sweep_{step}_{-level}", step, code,
                                        model.SETTLE_CLOCKS + SWEEP_CLOCKS, level, model.TONE_HZ)
            signal = code_to_signal(codes[model.SETTLE_CLOCKS:], model.LEVELS)
            points.append(in_band_snr(signal, constants.CLOCK_HZ, model.TONE_HZ, constants.BAND_HZ))
            print(f"step {step} dB, {level} dBFS: snr_db = {points[-1]:.2f}")
        axis.plot(np.array(LEVELS_DBFS) - step, points, marker="o", markersize=3, label=f"{step} dB setting")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("input level (dB relative to the 0 dB setting's full scale)")
    axis.set_ylabel("in-band SNR (dB)")
    axis.set_title(f"Loop model at {args.corner}, Cp 1.0, noise estimated from .noise", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(args.output) / "datasheet_snr.png", dpi=80)
    print("wrote datasheet_spectrum.png and datasheet_snr.png")


if __name__ == "__main__":
    main()
