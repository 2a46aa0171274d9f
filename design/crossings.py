#!/usr/bin/env python3
"""Each block's short benches at the crossings of the specification's ranges (design run, outside CI)."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from corner import ALL_CORNERS, CROSSINGS, ROOT, header

OUT = ROOT / "build/crossings"
DRAWN = ("gouvel_bridge",)


def deck_benches():
    """The plain-deck benches of the main configuration: name, deck and post command."""
    with open(ROOT / "signoff/gouvel.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {b["name"]: (b["deck"], b.get("post")) for b in table["bench"] if "deck" in b}


def run(corner, name, deck, post):
    folder = OUT / corner / name
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "benches"
    if not link.exists():
        link.symlink_to(ROOT / "benches")
    lines = (ROOT / deck).read_text().splitlines()
    text = "\n".join([lines[0], header(corner, extracted=DRAWN, top=False)] + lines[1:]) + "\n"
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        return corner, name, f"ngspice failed, see {folder}/run.log"
    figures = re.findall(r"^(\w+)\s*=\s*(\S+)", (folder / "run.log").read_text(errors="replace"), re.M)
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        done = subprocess.run(post.split(), cwd=ROOT, env=environment, capture_output=True, text=True)
        if done.returncode != 0:
            return corner, name, f"post failed: {done.stderr.strip() or done.stdout.strip()}"
        figures += re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)
    return corner, name, ", ".join(f"{k}={v}" for k, v in figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=list(CROSSINGS), choices=sorted(ALL_CORNERS))
    parser.add_argument("--benches", nargs="*")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    benches = deck_benches()
    chosen = args.benches or list(benches)
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run, corner, name, *benches[name]) for corner in args.corners for name in chosen]
        for job in jobs:
            corner, name, figures = job.result()
            print(f"{corner:>18} {name:>10}: {figures}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
