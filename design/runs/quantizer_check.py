#!/usr/bin/env python3
"""Run quantizer_check.sp at the chosen corners and print thresholds, delays, kickback and power."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "benches"))
from constants import CORNERS as LOCKED  # noqa: E402
from measure import quantizer  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined"
CORNERS = {name: (c["process"], c["vdd"], c["temp"], c["res"]) for name, c in LOCKED.items()}

# deck timeline
RAMP = (20e-9, 2515e-9)
STEPS = (2525e-9, 2590e-9)
MARGIN = 0.2e-9
RESET_SAMPLE = 10e-9
TAPS = [f"xq.xs{k}.ref" for k in range(7)]


def models(process, passives):
    """The kit's section for the process, with its resistor and capacitor corner swapped in."""
    library = KIT / "sky130.lib.spice"
    if passives == "nom":
        return [f".lib {library} {process}"]
    text = library.read_text()
    section = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", text, re.S | re.M)
    if section is None:
        sys.exit(f"no section {process} in {library}")
    lines = []
    for line in section[1].splitlines():
        if line.startswith(".include "):
            line = f".include {KIT / line.split()[1]}"
        elif not line.startswith(".param"):
            continue
        line = line.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        lines.append(line.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}"))
    return lines


def write_deck(corner, shift):
    process, vdd, temp, passives = CORNERS[corner]
    name = f"quantizer_check_{corner}" + (f"_shift{shift:+.2f}" if shift else "")
    text = (HERE / "quantizer_check.sp").read_text()
    text = re.sub(r"(?m)^\.lib .*$", "\n".join(models(process, passives)), text, count=1)
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    text = re.sub(r"(?m)^\.param shift=.*$", f".param shift={shift}", text)
    text = text.replace("quantizer_check.dat", f"{name}.dat")
    (HERE / f"{name}.sp").write_text(text)
    return name


def run(name):
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=HERE, capture_output=True, text=True)
    (HERE / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (HERE / f"{name}.dat").exists():
        raise RuntimeError(f"ngspice failed on {name}.sp, see {name}.log")
    return name


def report(name):
    path = HERE / f"{name}.dat"
    names = path.open().readline().split()
    data = np.loadtxt(path, skiprows=1)
    wave = {key: data[:, i] for i, key in enumerate(names)}
    time = wave["time"]
    vdd = float(np.median(wave["vdd"]))
    edges = quantizer.clock_edges(time, wave["clk"], vdd / 2, start=RAMP[0] - 5e-9)
    ramp_edges = edges[edges < RAMP[1]]
    step_edges = edges[(edges > STEPS[0]) & (edges < STEPS[1])]
    figures = {}

    log = (HERE / f"{name}.log").read_text()
    found = re.search(r"vcm_resistance_ohm = (\S+)", log)
    if found is None:
        raise RuntimeError(f"{name}.log has no vcm_resistance_ohm")
    figures["vcm_resistance_ohm"] = float(found[1])

    # code held while RST is high
    states = [np.interp(RESET_SAMPLE, time, wave[f"d{k}"]) > vdd / 2 for k in range(7)]
    complements = [np.interp(RESET_SAMPLE, time, wave[f"db{k}"]) > vdd / 2 for k in range(7)]
    if states != [True] * 4 + [False] * 3 or complements != [not state for state in states]:
        raise RuntimeError(f"{name}: the code under RST is not 4")
    figures["reset_code"] = sum(states)

    # thresholds against the taps
    worst_offset = 0.0
    for k, tap in enumerate(TAPS):
        level = quantizer.average(time, wave[tap], *RAMP)
        trip = quantizer.threshold(time, wave["in_source"], wave[f"d{k}"], ramp_edges, vdd / 2, MARGIN)
        trip_complement = quantizer.threshold(time, wave["in_source"], vdd - wave[f"db{k}"], ramp_edges, vdd / 2, MARGIN)
        if abs(trip - trip_complement) > 1e-9:
            raise RuntimeError(f"D{k} and DB{k} disagree on the threshold")
        figures[f"tap{k}_v"] = level
        figures[f"threshold{k}_v"] = trip
        figures[f"offset{k}_mv"] = 1e3 * (trip - level)
        worst_offset = max(worst_offset, abs(trip - level))
    figures["offset_worst_mv"] = 1e3 * worst_offset

    # delay from the CLK pin to the outputs settled (90% or 10%)
    for label, window_edges in (("ramp", ramp_edges), ("steps", step_edges)):
        worst = 0.0
        for k in range(7):
            for pin in (f"d{k}", f"db{k}"):
                _, delays = quantizer.settling_delays(time, wave[pin], window_edges, 0.1 * vdd, 0.9 * vdd, MARGIN)
                if delays.size:
                    worst = max(worst, float(np.max(delays)))
        figures[f"delay_{label}_ns"] = 1e9 * worst

    # kickback
    figures["kickback_in_mv"] = 1e3 * quantizer.peak_deviation(time, wave["in"], wave["in_source"], *RAMP)
    figures["kickback_tap_mv"] = 1e3 * max(
        quantizer.peak_deviation(time, wave[tap], quantizer.average(time, wave[tap], *RAMP), *RAMP) for tap in TAPS)
    figures["kickback_vcm_mv"] = 1e3 * quantizer.peak_deviation(
        time, wave["vcm"], quantizer.average(time, wave["vcm"], *RAMP), *RAMP)

    # power: VDD while quiet and while every output toggles, ladder from its pins
    supply = wave["vdd"] * wave["vdd_current"]
    ladder = wave["vqp"] * wave["vqp_current"] + wave["vqn"] * wave["vqn_current"]
    figures["power_vdd_ramp_uw"] = 1e6 * quantizer.average(time, supply, *RAMP)
    figures["power_vdd_steps_uw"] = 1e6 * quantizer.average(time, supply, step_edges[0], step_edges[-1])
    figures["power_ladder_uw"] = 1e6 * quantizer.average(time, ladder, *RAMP)
    figures["power_total_uw"] = figures["power_vdd_steps_uw"] + figures["power_ladder_uw"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("corners", nargs="+", choices=list(CORNERS))
    parser.add_argument("--shift", type=float, default=0.0, help="volts added to VQP, VQN and the input")
    parser.add_argument("--report", action="store_true", help="read the data of an earlier run only")
    args = parser.parse_args()

    names = [write_deck(corner, args.shift) for corner in args.corners]
    if not args.report:
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(run, names))
    for name in names:
        for key, value in report(name).items():
            print(f"{name}: {key} = {value:.4g}")


if __name__ == "__main__":
    main()
