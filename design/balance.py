#!/usr/bin/env python3
"""Trim detection on the whole modulator at each Cp scale: the balance run (design run)."""
import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import modulator  # noqa: E402
from corner import CORNERS, header  # noqa: E402
from measure.bridge import residual as bridge_residual  # noqa: E402
from measure.tone import thermometer_code  # noqa: E402
from measure.waveform import read_wrdata, sample  # noqa: E402

CP = modulator.CP
CC_LSB = 50e-15
CLOCK_PERIOD = modulator.CLOCK_PERIOD
FIRST_EDGE = modulator.FIRST_EDGE
PAT_HALF = 4 * CLOCK_PERIOD
PAT_START = 3.5e-9
RESET_END = 30e-9
# the pre-roll lets the ringing started at reset release decay (Q 5 at 5.8 MHz: 0.27 us);
# Cf alone is then released in the middle of a PAT-low half period
PREROLL_PERIODS = 14
RELEASE = PAT_START + (PREROLL_PERIODS + 0.75) * 2 * PAT_HALF
# trim charge: Cinj on N steps with the DAC, so the output step vanishes at
# Cp - Cc = Cf - Cinj (1 - k) / k, where k = Cref / (Cref + Cp + E wiring) is E's share of the DAC step
CF = 50e-15
CINJ = 12e-15
CREF = modulator.CREF
E_WIRING = 30e-15


def intended_crossing(cp_scale):
    k = CREF / (CREF + CP * cp_scale + E_WIRING)
    return CF - CINJ * (1 - k) / k


def trim_deck(corner, cp_scale, code, stop, span, gain_db):
    return f"""* trim detection at Cp x{cp_scale}, code {code}
{header(corner)}
{modulator.references(span)}
{modulator.clock()}
vrst rst_s 0 pwl(0 {{vdd}} {RESET_END} {{vdd}} {RESET_END + 0.1e-9} 0)
rrst rst_s rst 100
vpat pat_s 0 pulse(0 {{vdd}} {PAT_START} 100p 100p {PAT_HALF - 0.1e-9} {2 * PAT_HALF})
rpat pat_s pat 100
vtrst trst_s 0 pwl(0 {{vdd}} {RELEASE} {{vdd}} {RELEASE + 0.1e-9} 0)
rtrst trst_s trst 100
{modulator.element(cp_scale)}
{modulator.top("clk", "rst", gain_db, code, trim="high", pattern="pat", trim_reset="trst")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop} 0 50p
wrdata trim.dat v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vdd)
.endc
.end
"""


def residual(corner, cp_scale, code):
    """Cp - Cc from the AC run of the bridge."""
    with tempfile.TemporaryDirectory() as work:
        modulator.run_ngspice(work, "residual.sp", modulator.residual_deck(header(corner), cp_scale, code))
        return bridge_residual(*modulator.read_residual(work), 1e6)


def difference(corner, cp_scale, code, span, gain_db):
    """Code at the end of the first PAT-high half after release minus the code at the end of the next low half."""
    rise = PAT_START + (PREROLL_PERIODS + 1) * 2 * PAT_HALF
    stop = rise + 2 * PAT_HALF + 2 * CLOCK_PERIOD
    with tempfile.TemporaryDirectory() as work:
        modulator.run_ngspice(work, "trim.sp", trim_deck(corner, cp_scale, code, stop, span, gain_db))
        table = read_wrdata(Path(work, "trim.dat"), ["time", "v(vdd)"] + [f"v(d{k})" for k in range(7)])
    edges = np.arange(FIRST_EDGE, table["time"][-1] - CLOCK_PERIOD, CLOCK_PERIOD)
    read_at = edges + CLOCK_PERIOD - 0.3e-9
    bits = np.array([sample(table["time"], table[f"v(d{k})"], read_at) for k in range(7)])
    codes = thermometer_code(bits, table["v(vdd)"].mean() / 2)
    fall = rise + PAT_HALF
    high_end = np.flatnonzero(edges < fall)[-1]
    low_end = np.flatnonzero(edges < fall + PAT_HALF)[-1]
    return float(codes[high_end] - codes[low_end])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--codes", type=int, default=3, help="codes on each side of the balanced code")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--span", type=float, default=0.14, help="trim drive: DAC span in volts")
    parser.add_argument("--gain", type=int, default=12, choices=[0, 6, 12, 18], help="trim drive: VGA gain in dB")
    args = parser.parse_args()
    print(f"Balance run at {args.corner}, schematic; trim drive {args.span} V span, VGA {args.gain} dB; "
          "difference in quantizer codes, residual in fF")
    for cp_scale in (0.7, 1.0, 1.3):
        guess = int(round(CP * cp_scale / CC_LSB))
        ends = [max(guess - 4, 0), min(guess + 4, 63)]
        with ThreadPoolExecutor(args.workers) as pool:
            end_residuals = list(pool.map(lambda c: residual(args.corner, cp_scale, c), ends))
        slope = (end_residuals[1] - end_residuals[0]) / (ends[1] - ends[0])
        balanced = ends[0] - end_residuals[0] / slope
        codes = [c for c in range(int(balanced) - args.codes, int(balanced) + args.codes + 2) if 0 <= c <= 63]
        residuals = {c: end_residuals[0] + slope * (c - ends[0]) for c in codes}
        with ThreadPoolExecutor(args.workers) as pool:
            diffs = dict(zip(codes, pool.map(lambda c: difference(args.corner, cp_scale, c, args.span, args.gain), codes)))
        print(f"Cp x{cp_scale}: residual slope {slope * 1e15:.1f} fF per code, balanced code {balanced:.2f}")
        for c in codes:
            print(f"  code {c:2d}  residual {residuals[c] * 1e15:7.1f} fF  difference {diffs[c]:+5.1f}")
        # a zero difference keeps the bit, so the flip lies after the last code that does not read negative
        flips = [(a, b) for a, b in zip(codes, codes[1:]) if diffs[a] >= 0 > diffs[b]]
        if not flips:
            print("  no polarity flip found in the codes run")
            continue
        a, b = flips[0]
        crossing = residuals[a] + (residuals[b] - residuals[a]) * diffs[a] / (diffs[a] - diffs[b])
        per_lsb = (diffs[a] - diffs[b]) / (b - a)
        intended = intended_crossing(cp_scale)
        verdict = "within" if abs(crossing - intended) <= CC_LSB else "outside"
        print(f"  flip at residual {crossing * 1e15:.1f} fF, {verdict} one LSB of the intended "
              f"{intended * 1e15:.0f} fF; {per_lsb:.1f} quantizer LSBs per Cc LSB at the flip")


if __name__ == "__main__":
    main()
