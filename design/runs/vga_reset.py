#!/usr/bin/env python3
"""Offset at the quantizer input after a reset that starts with the VGA's hold node disturbed (design run)."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parents[1] / "benches"))
from corner import CORNERS, ROOT, header  # noqa: E402
from measure.offset import falling_edge, window_mean  # noqa: E402

STEPS = (None, -0.2, -0.03, 0.03, 0.2)
SETTLED_S = (2e-6, 3e-6)
HELD_S = (199e-6, 200e-6)


def deck(corner, reset_ns, start):
    bench = (ROOT / "benches" / "offset.sp").read_text()
    body = bench.split("\n", 1)[1].split(".control")[0]
    body = body.replace(".param t_reset=150n", f".param t_reset={reset_ns:g}n")
    initial = f".ic v(xvga.h)={start}\n" if start is not None else ""
    return f"""* vga_reset at {corner}, H from {start}
{header(corner, top=False)}
{body}
{initial}.control
set num_threads=1
set wr_singlescale
tran 1n 205u 0 1u
let offset = v(vq) - v(vcm)
wrdata line.dat offset v(rst)
.endc
.end
"""


def line(corner, reset_ns, start):
    folder = ROOT / "build" / "vga_reset" / f"{corner}_{reset_ns:g}_{start}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(corner, reset_ns, start))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode or "Transient op started" in result.stdout + result.stderr:
        sys.exit(f"vga_reset: {corner} from {start} failed, see {folder}")
    data = np.loadtxt(folder / "line.dat")
    time, offset, reset = data[:, 0], data[:, 1], data[:, 2]
    release = falling_edge(time, reset)
    after = window_mean(time, offset, release + SETTLED_S[0], release + SETTLED_S[1])
    held = window_mean(time, offset, release + HELD_S[0], release + HELD_S[1])
    return after * 1e3, held * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", choices=list(CORNERS))
    parser.add_argument("--reset", type=float, default=150, help="RST length in ns")
    args = parser.parse_args()
    for corner in args.corners:
        for step in STEPS:
            start = None if step is None else round(1.0 + step, 4)
            after, held = line(corner, args.reset, start)
            label = "settled" if step is None else f"H at {start} V"
            print(f"{corner}, RST {args.reset:g} ns, {label}: offset_rst_mv {after:+.3f}, offset_hold_mv {held:+.3f}")


if __name__ == "__main__":
    main()
