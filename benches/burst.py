#!/usr/bin/env python3
"""Burst bench: 5 MHz bursts on every TGC step, whole modulator on transistors, and the loop model."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model
import modulator
import trim
from measure.power import average_power
from measure.tone import code_to_signal, dbfs, largest_line, rail_share, thermometer_code, tone_amplitude
from measure.waveform import MeasurementError, read_wrdata, sample

TONE_HZ = 5e6
LINE_SEARCH_HZ = 25e6
# largest time step: the clock and DAC edges are breakpoints, so the step only bounds the quiet stretches
MAX_STEP = "100p"
RESET_END = 150e-9
BURST_START = 0.2e-6
# after a power-up, RST ends the datasheet's wait after the ramp, and the burst follows as above
POWER_UP_RESET_END = modulator.POWER_RAMP + modulator.POWER_UP_WAIT
POWER_UP_BURST_START = POWER_UP_RESET_END + BURST_START - RESET_END
BURST_LENGTH = 1.5e-6
FIT_LENGTH = 0.6e-6
LEVELS = 8
SOURCES = {"vdd": "vdd", "vrefp": "refp", "vrefn": "refn", "vqp": "qp", "vqn": "qn"}


def models():
    return "\n".join([f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {modulator.ROOT / 'circuits/gouvel.spice'}"])


def burst_start(power_up):
    return POWER_UP_BURST_START if power_up else BURST_START


def burst_deck(code, gain_db, level_dbfs, power_up=False):
    """One burst from the DC operating point with RST high, or from a power-up: every source ramps from
    0 V, the transient starts from the operating point with all of them at 0 V, so no node starts at its
    working level, and RST is held through the ramp and the datasheet's wait."""
    span = modulator.constants.span(gain_db)
    amplitude = span / 2 * modulator.CREF / (modulator.CREF + modulator.CP) * 10 ** (level_dbfs / 20)
    ramp = modulator.POWER_RAMP if power_up else None
    reset_end = POWER_UP_RESET_END if power_up else RESET_END
    start = burst_start(power_up)
    stop = start + BURST_LENGTH
    saves = " ".join([f"v(d{k})" for k in range(LEVELS - 1)] + [f"v({node})" for node in SOURCES.values()]
                     + [f"i({source})" for source in SOURCES])
    return f"""burst at the {gain_db} dB setting, {level_dbfs} dBFS, Cc code {code}{", after a power-up" if power_up else ""}
{models()}
{modulator.references(span, ramp=ramp)}
{modulator.clock()}
* reset until {reset_end * 1e9:.0f} ns
{modulator.reset(reset_end, ramp)}
{modulator.element(source="src")}
* acoustic source: 0 dBFS is (VREFP - VREFN) / 2 Cref / (Cref + Cp)
vsrc src 0 sin(0 {amplitude:.5e} {TONE_HZ} {start} 0 0)
{modulator.top("clk", "rst", gain_db, code)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit klu
save {saves}
tran 20p {stop} 0 {MAX_STEP}
wrdata burst.dat {saves}
.endc
.end
"""


def sampled_codes(table):
    """Codes read 0.3 ns before each rising clock edge, when the latches have settled."""
    time = table["time"]
    edges = np.arange(modulator.FIRST_EDGE + modulator.CLOCK_PERIOD, time[-1], modulator.CLOCK_PERIOD) - 0.3e-9
    bits = np.array([sample(time, table[f"v(d{k})"], edges) for k in range(LEVELS - 1)])
    return edges, thermometer_code(bits, table["v(vdd)"].mean() / 2)


# every burst after the one search: (name, TGC step in dB, level in dBFS, after a power-up); the first
# is the row's own
CASES = (("", 6, -6.0, False), ("step0_", 0, -6.0, False), ("step12_", 12, -6.0, False),
         ("step18_", 18, -6.0, False), ("small_", 6, -30.0, False), ("powerup_", 6, -6.0, True))


def jobs():
    """Runs at once: the cores that signoff gives the command, which it passes as OMP_NUM_THREADS.

    Each ngspice run and the model keep one thread, so under signoff, which runs the corners side by
    side on one core each, the bursts of one corner run one after the other.
    """
    text = os.environ.get("OMP_NUM_THREADS", "1")
    if not text.isdigit() or int(text) < 1:
        raise MeasurementError(f"OMP_NUM_THREADS is {text!r}, not a count of cores")
    return int(text)


def run_burst(folder, code, gain_db, level_dbfs, power_up=False):
    """One burst; returns the codes and the figures of its output."""
    folder.mkdir(exist_ok=True)
    modulator.run_ngspice(folder, "burst.sp", burst_deck(code, gain_db, level_dbfs, power_up))
    start = burst_start(power_up)
    columns = ["time"] + [f"v(d{k})" for k in range(LEVELS - 1)] + [f"v({n})" for n in SOURCES.values()] \
        + [f"i({s})" for s in SOURCES]
    table = read_wrdata(folder / "burst.dat", columns)
    instants, codes = sampled_codes(table)
    stop = table["time"][-1]
    last = instants >= stop - FIT_LENGTH
    signal = code_to_signal(codes[last], LEVELS)
    rate = 1 / modulator.CLOCK_PERIOD
    amplitude = tone_amplitude(signal, rate, TONE_HZ)
    line_hz, line = largest_line(signal, rate, TONE_HZ, LINE_SEARCH_HZ)
    np.savetxt(folder / "codes.txt", np.column_stack([instants, codes]), fmt="%.4e %d",
               header="generated by benches/burst.py; sample time, code")
    figures = {"tone_dbfs": dbfs(amplitude), "tone_error_db": dbfs(amplitude) - level_dbfs,
               "rail_pct": 100 * rail_share(codes[instants >= start], LEVELS),
               "other_line_dbfs": dbfs(max(line, 1e-6)), "other_line_mhz": line_hz / 1e6}
    power = average_power(table["time"], [table[f"v({n})"] for n in SOURCES.values()],
                          [table[f"i({s})"] for s in SOURCES], start, stop)
    return figures, power


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true", help="also run the loop model on the 6 dB burst")
    parser.add_argument("--only-first", action="store_true", help="the -6 dBFS burst at 6 dB alone")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    cases = CASES[:1] if args.only_first else CASES
    try:
        # the bench's own trim search after a power-up, at this process corner, 27 C and the nominal
        # supply, Cp 1.0
        (folder / "trim").mkdir(exist_ok=True)
        code, _, _ = trim.search(folder / "trim", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], 1.0,
                                 power_up=True)
        expected = trim.held_residual(folder, models(), 1.0, code)
        with ThreadPoolExecutor(jobs()) as pool:
            runs = [pool.submit(run_burst, folder / (name.rstrip("_") or "step6"), code, gain, level, power_up)
                    for name, gain, level, power_up in cases]
            if args.model:
                model_run = pool.submit(model.model_burst_tone, folder, code, 6, -6.0, TONE_HZ, BURST_START,
                                        BURST_LENGTH, FIT_LENGTH)
            results = [run.result() for run in runs]
            if args.model:
                model_tone = model_run.result()
    except (MeasurementError, RuntimeError) as error:
        sys.exit(f"burst: {error}")
    print(f"cc_code = {code}")
    print(f"cc_residual_ff = {expected * 1e15:.1f}")
    for (name, _, _, _), (figures, power) in zip(cases, results):
        print(f"{name}tone_dbfs = {figures['tone_dbfs']:.3f}")
        print(f"{name}tone_error_db = {figures['tone_error_db']:.3f}")
        print(f"{name}rail_pct = {figures['rail_pct']:.2f}")
        print(f"{name}other_line_dbfs = {figures['other_line_dbfs']:.2f}")
        print(f"{name}other_line_mhz = {figures['other_line_mhz']:.2f}")
        if not name:
            print(f"power_mw = {power * 1e3:.4f}")
    if args.model:
        print(f"model_tone_dbfs = {model_tone:.3f}")
        print(f"agreement_db = {abs(model_tone - results[0][0]['tone_dbfs']):.3f}")


if __name__ == "__main__":
    main()
