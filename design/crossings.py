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

from corner import ALL_CORNERS, CROSSINGS, ROOT, cell_file, header

OUT = ROOT / "build/crossings"
DRAWN = ("gouvel_bridge",)


# the bursts take minutes each and are left to the locked corners
LONG = ("burst",)


def short_benches():
    """The benches of the main configuration but the bursts: name to its entry."""
    with open(ROOT / "signoff/gouvel.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {b["name"]: b for b in table["bench"] if not b["name"].startswith(LONG)}


def run_command(corner, name, bench):
    """A command bench, given its header and netlist as signoff would."""
    folder = OUT / corner / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, cells=(), top=False))
    cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
    (folder / "cells.spice").write_text("".join(cell_file(cell, DRAWN).read_text() for cell in cells))
    c = ALL_CORNERS[corner]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=corner,
                       SIGNOFF_PROCESS=c["process"], SIGNOFF_VDD=str(c["vdd"]), SIGNOFF_TEMP=str(c["temp"]),
                       SIGNOFF_SEED="0")
    done = subprocess.run(bench["command"].split(), cwd=ROOT, env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        return corner, name, f"failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}"
    return corner, name, ", ".join(f"{k}={v}" for k, v in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M))


def run(corner, name, bench):
    if "command" in bench:
        return run_command(corner, name, bench)
    deck, post = bench["deck"], bench.get("post")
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
    benches = short_benches()
    chosen = args.benches or list(benches)
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run, corner, name, benches[name]) for corner in args.corners for name in chosen]
        for job in jobs:
            corner, name, figures = job.result()
            print(f"{corner:>18} {name:>10}: {figures}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
