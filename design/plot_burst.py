#!/usr/bin/env python3
"""Plot the burst's output code and its spectrum from a burst run folder."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CLOCK_HZ = 200e6
LEVELS = 8


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_burst.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    codes_file = folder / "codes.txt"
    if not codes_file.is_file():
        sys.exit(f"plot_burst: {codes_file} is missing; run the burst bench first")
    data = np.loadtxt(codes_file)
    time, codes = data[:, 0], data[:, 1]
    signal = (2 * codes - (LEVELS - 1)) / (LEVELS - 1)

    last = time >= time[-1] - 0.6e-6
    window = np.blackman(last.sum())
    spectrum = np.abs(np.fft.rfft((signal[last] - signal[last].mean()) * window)) / (window.sum() / 2)
    frequency = np.fft.rfftfreq(last.sum(), 1 / CLOCK_HZ)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5))
    top.step(time * 1e6, codes, where="post", linewidth=0.7)
    top.set_xlabel("time (us)")
    top.set_ylabel("code")
    top.set_yticks(range(LEVELS))
    top.set_title(f"Burst at {folder.parent.name}, 5 MHz at -6 dBFS, 6 dB setting (transistors, bridge extracted)")
    bottom.plot(frequency / 1e6, 20 * np.log10(spectrum + 1e-9), linewidth=0.8)
    bottom.axvspan(3.125, 6.875, alpha=0.15)
    bottom.set_xlim(0, 100)
    bottom.set_ylim(-80, 5)
    bottom.set_xlabel("frequency (MHz)")
    bottom.set_ylabel("dBFS (last 0.6 us)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
