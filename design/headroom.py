#!/usr/bin/env python3
"""VDS - VDSAT of every transistor of the analog stages at one corner (design run)."""
import argparse
import re
import sys
import tempfile
from pathlib import Path

from corner import CORNERS, ROOT, header

sys.path.insert(0, str(ROOT / "benches"))
import modulator  # noqa: E402

ANALOG_CELLS = ("gouvel_bias", "gouvel_bridge", "gouvel_vga")
SWITCH_NAME = re.compile(r"^x(sw|rstb|trimb|patg|tn|tp|sel|s$|inv|p$|n$|m12|m13|m14|l[0-9i]|sp|pr|sn|mr|trb)", re.IGNORECASE)


def devices(cell):
    """Hierarchical vector prefixes of the MOSFETs in a cell, one level of sub-cells deep."""
    text = (ROOT / "circuits" / f"{cell}.spice").read_text().lower()
    blocks = dict(re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S))
    found = []

    def walk(body, path):
        for line in body.splitlines():
            words = line.split()
            if not words or not words[0].startswith("x"):
                continue
            model = next((w for w in words[1:] if "=" not in w and w in blocks or "fet_" in w), None)
            if model is None:
                continue
            if "fet_" in model:
                found.append((path + [words[0]], model))
            elif len(path) < 3:
                walk(blocks[model], path + [words[0]])

    walk(blocks[cell], [])
    return found


def deck(corner, listing):
    names = []
    for cell, (path, model) in listing:
        inner = ".".join(["xdut", "x" + cell.removeprefix("gouvel_")] + path)
        names.append(f"@m.{inner}.m{model}")
    saves = " ".join(f"{n}[vds] {n}[vdsat]" for n in names)
    return names, f"""* headroom at {corner}
{header(corner)}
{modulator.references()}
{modulator.element()}
{modulator.top("low", "low", 6, 27)}
* E floats in the modulator; for the operating point it is held at VCM
lhold elec xdut.vcm 1k
.control
set num_threads=1
option gmin=1e-15
op
print {saves} > headroom.out
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold", choices=list(CORNERS))
    args = parser.parse_args()
    listing = [(cell, d) for cell in ANALOG_CELLS for d in devices(cell)]
    names, text = deck(args.corner, listing)
    with tempfile.TemporaryDirectory() as work:
        modulator.run_ngspice(work, "headroom.sp", text)
        values = dict(re.findall(r"^(\S+) = (\S+)$", Path(work, "headroom.out").read_text(), re.M))
    rows = []
    for (cell, (path, model)), name in zip(listing, names):
        try:
            vds = float(values[f"{name}[vds]".lower()])
            vdsat = float(values[f"{name}[vdsat]".lower()])
        except KeyError:
            sys.exit(f"headroom: no operating point for {name}")
        # ngspice gives BSIM4 vds and vdsat of a PMOS in NMOS sign already
        sign = 1
        margin = sign * vds - abs(vdsat)
        kind = "switch" if SWITCH_NAME.match(path[-1]) else "analog"
        rows.append((kind, margin, f"{cell}.{'.'.join(path)}", sign * vds, abs(vdsat)))
    print(f"Headroom at {args.corner} (VDS - VDSAT, volts), schematic operating point")
    print(f"{'device':<32} {'VDS':>7} {'VDSAT':>7} {'margin':>7}")
    for kind, margin, name, vds, vdsat in sorted(rows, key=lambda r: (r[0], r[1])):
        flag = "" if kind == "analog" else "  (switch or logic, triode by design)"
        print(f"{name:<32} {vds:7.3f} {vdsat:7.3f} {margin:7.3f}{flag}")
    worst = min(r for r in rows if r[0] == "analog")
    print(f"worst analog device: {worst[2]} at {worst[1]:.3f} V")


if __name__ == "__main__":
    main()
