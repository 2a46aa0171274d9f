#!/usr/bin/env python3
"""DAC settling on each TGC step at one corner (design run)."""
import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import modulator  # noqa: E402
from corner import CORNERS, header  # noqa: E402
from measure.settle import settle_time  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

S0 = modulator.S0
EDGE = 5e-9


def deck(corner, step):
    span = S0 / 2 ** step
    inputs = " ".join(f"db{k}" for k in range(7))
    sources = "\n".join(f"rdb{k} dbs db{k} 100" for k in range(7))
    return f"""* DAC settling, TGC step {step}
{header(corner, cells=("gouvel_bias", "gouvel_bridge"), top=False)}
{modulator.references(span)}
vcm vcm 0 1.0
vdbs dbs 0 pwl(0 {{vdd}} {EDGE} {{vdd}} {EDGE + 100e-12} 0)
{sources}
{modulator.element()}
lhold elec vcm 1k
xbias vdd 0 ib_bridge ib_vga 0 gouvel_bias
vvga vdd ib_vga 0
xbridge vdd 0 elec tia vcm low low low low high low high high high low refp refn {inputs} ib_bridge n tia gouvel_bridge
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 25n
wrdata settle.dat v(xbridge.xd0.d)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold", choices=list(CORNERS))
    args = parser.parse_args()
    print(f"DAC settling at {args.corner}, schematic, code 0 to 7")
    print(f"{'step':>4} {'span V':>7} {'DAC 1% ns':>9}")
    for step in range(4):
        with tempfile.TemporaryDirectory() as work:
            modulator.run_ngspice(work, "settle.sp", deck(args.corner, step))
            table = read_wrdata(Path(work, "settle.dat"), ["time", "v(xbridge.xd0.d)"])
        time, output = table["time"], table["v(xbridge.xd0.d)"]
        start = output[time < EDGE][-1]
        settled = settle_time(time, output - start, output[-1] - start, tolerance=0.01)
        if settled is None:
            sys.exit(f"dac_settling: step {step} never settles")
        print(f"{step:4d} {S0 / 2 ** step:7.3f} {(settled - EDGE) * 1e9:9.2f}")


if __name__ == "__main__":
    main()
