#!/usr/bin/env python3
"""Plot Cp - Cc after the trim search against Cp, from the values.csv of a signoff run."""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def residuals(path):
    """(corner, Cp scale, residual fF) of every cc_residual value without a mismatch sample."""
    found = []
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != "cc_residual":
                continue
            scale = re.search(r"cp_scale\s*=\s*([0-9.]+)", record["where"])
            if scale is None:
                raise SystemExit(f"{path}: no Cp scale in '{record['where']}'")
            found.append((record["where"].split()[0].rstrip(","), float(scale.group(1)), float(record["value"])))
    if not found:
        raise SystemExit(f"{path}: no cc_residual values")
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_residual.py VALUES.csv OUTPUT.png")
    found = residuals(sys.argv[1])
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    axis.axhspan(0, 150, alpha=0.12, label="limit, 0 to 150 fF")
    axis.axhspan(75, 125, alpha=0.15, color="green", label="target, 75 to 125 fF")
    for corner in CORNERS:
        points = sorted((scale, value) for name, scale, value in found if name == corner)
        if points:
            axis.plot(*zip(*points), marker="o", label=corner)
    axis.set_xlabel("Cp / 1.53 pF")
    axis.set_ylabel("Cp - Cc after trim (fF)")
    axis.set_title("Trim search on transistors, bridge extracted; code found at 27 C", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=80)
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
