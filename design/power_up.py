#!/usr/bin/env python3
"""Settling of the whole macro after a power-up from 0 V with RST held (design run, outside CI).

Prints, for each corner and supply ramp, when the AC-coupled PMOS gates of the TIA and the VGA come
within 10 mV of their bias and the VGA output within 2 mV of its level at the end of the record,
counted from the end of the ramp. The datasheet's wait must lie above the latest of these.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from corner import ALL_CORNERS, ROOT, header

sys.path.insert(0, str(ROOT / "benches"))
import modulator  # noqa: E402
from measure.settle import latest, settle_time  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

OUT = ROOT / "build/power_up"
HOLD = 3e-6
GATE_BAND = 10e-3
OUTPUT_BAND = 2e-3
CODE = 24
PAIRS = {"vga": ("xdut.xvga.gp1", "xdut.xvga.gp2", "xdut.xvga.vgp"),
         "tia": ("xdut.xbridge.gp1", "xdut.xbridge.gp2", "xdut.xbridge.vbp")}
OUTPUT = "xdut.vq"


def deck(corner, ramp):
    nodes = [node for pair in PAIRS.values() for node in pair] + [OUTPUT]
    saves = " ".join(f"v({node})" for node in nodes)
    return f"""power-up at {corner}, {ramp * 1e9:.0f} ns ramp, RST held
{header(corner, extracted=("gouvel_bridge",))}
{modulator.references(ramp=ramp)}
{modulator.clock()}
{modulator.reset(ramp + HOLD, ramp)}
{modulator.element()}
{modulator.top("clk", "rst", 6, CODE)}
{modulator.transient(saves, ramp + HOLD, "power_up.dat")}.end
"""


def run(corner, ramp):
    folder = OUT / f"{corner}_{ramp * 1e9:.0f}ns"
    folder.mkdir(parents=True, exist_ok=True)
    modulator.run_ngspice(folder, "power_up.sp", deck(corner, ramp))
    table = read_wrdata(folder / "power_up.dat", ["time"] + [f"v({n})" for pair in PAIRS.values() for n in pair])
    time = table["time"]
    after = time >= ramp
    result = {}
    for block, (gate1, gate2, bias) in PAIRS.items():
        final = table[f"v({bias})"][-1]
        times = [settle_time(time[after], table[f"v({gate})"][after], final, GATE_BAND / abs(final))
                 for gate in (gate1, gate2)]
        result[block] = latest(times)
    output = table[f"v({OUTPUT})"]
    result["output"] = settle_time(time[after], output[after], output[-1], OUTPUT_BAND / abs(output[-1]))
    return {name: None if value is None else value - ramp for name, value in result.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", choices=sorted(ALL_CORNERS))
    parser.add_argument("--ramp", type=float, nargs="+", default=[modulator.POWER_RAMP], help="supply ramps, s")
    args = parser.parse_args()
    cases = [(corner, ramp) for corner in args.corners for ramp in args.ramp]
    with ThreadPoolExecutor(len(cases)) as pool:
        results = list(pool.map(lambda case: run(*case), cases))
    print("corner     ramp (ns)  VGA gates (us)  TIA gates (us)  VGA output (us)")
    for (corner, ramp), result in zip(cases, results):
        cells = ["never" if result[k] is None else f"{result[k] * 1e6:.2f}" for k in ("vga", "tia", "output")]
        print(f"{corner:10s} {ramp * 1e9:9.0f}  {cells[0]:>14s}  {cells[1]:>14s}  {cells[2]:>15s}")


if __name__ == "__main__":
    main()
