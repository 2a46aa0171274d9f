#!/usr/bin/env python3
"""VDS - VDSAT of the VGA's analog devices with the output near each end of its swing (design run)."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from corner import CORNERS, ROOT, header  # noqa: E402

DEVICES = {
    "xmnt": "nfet_01v8_lvt", "xm1n": "nfet_01v8_lvt", "xm2n": "nfet_01v8_lvt", "xmnc": "nfet_01v8_lvt",
    "xm1p": "pfet_01v8", "xm2p": "pfet_01v8", "xmpt": "pfet_01v8_lvt", "xmpc": "pfet_01v8_lvt",
    "xmd": "nfet_01v8", "xmx1": "nfet_01v8_lvt", "xmx2": "nfet_01v8_lvt", "xmxt": "nfet_01v8_lvt",
    "xmxa": "pfet_01v8_lvt", "xmxb": "pfet_01v8_lvt",
}
# setting, gain, output swing from VCM
CASES = [("g0", 1, -0.2), ("g0", 1, 0.2), ("g3", 8, -0.2), ("g3", 8, 0.2)]


def deck(corner):
    setup = (ROOT / "benches" / "vga_setup.spice").read_text()
    ac = (ROOT / "benches" / "vga_ac.sp").read_text()
    search = ac[ac.index(".control"):ac.index("* supply of the VGA")]
    names = [f"@m.xvga.{d}.msky130_fd_pr__{m}" for d, m in DEVICES.items()]
    saves = " ".join(f"{n}[vds] {n}[vdsat]" for n in names)
    steps = []
    for setting, gain, swing in CASES:
        steps.append(f"""alter v{setting} dc = $high
alter vin dc = {1.0 + swing / gain}
op
echo case {setting} {swing}
print v(out) {saves}
alter v{setting} dc = 0""")
    body = "\n".join(steps)
    return f"""* VGA headroom at {corner}
{header(corner, cells=("gouvel_bias", "gouvel_vga", "gouvel_quantizer"), top=False)}
{setup}
{search}
{body}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=list(CORNERS))
    args = parser.parse_args()
    folder = ROOT / "build" / "vga_headroom"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(args.corner))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode or "Transient op started" in text:
        sys.exit(f"vga_headroom: the run failed, see {folder}")
    blocks = text.split("case ")[1:]
    if len(blocks) != len(CASES):
        sys.exit(f"vga_headroom: {len(blocks)} of {len(CASES)} cases printed")
    table = []
    for block in blocks:
        values = dict(re.findall(r"^(\S+) = (\S+)$", block, re.M))
        out = float(values["v(out)"])
        margins = {}
        for device, model in DEVICES.items():
            name = f"@m.xvga.{device}.msky130_fd_pr__{model}"
            margins[device] = float(values[f"{name}[vds]"]) - abs(float(values[f"{name}[vdsat]"]))
        table.append((block.split()[0], out, margins))
    print(f"VDS - VDSAT (V) at {args.corner}, schematic")
    print("device  " + "  ".join(f"{s} {out:5.3f} V" for s, out, _ in table))
    for device in DEVICES:
        print(f"{device:<7} " + "  ".join(f"{m[device]:12.3f}" for _, _, m in table))


if __name__ == "__main__":
    main()
