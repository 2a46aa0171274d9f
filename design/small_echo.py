#!/usr/bin/env python3
"""Small echoes: the -30 dBFS burst's reading against an offset at the quantizer input (design run).

Transistors: the burst bench's -30 dBFS burst at the 6 dB step, extracted bridge, with a DC source in
series between the VGA's output and the quantizer's input, one run per offset. Model: the same burst
on the loop model with every threshold moved by the offset, noiseless and over noise seeds. A copy of
the model can carry a servo or a square dither of the centre threshold, for the design notes' attempts.
"""
import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import burst  # noqa: E402
import constants  # noqa: E402
import corner  # noqa: E402
import model  # noqa: E402
from measure.tone import code_to_signal, dbfs, tone_amplitude  # noqa: E402

LEVEL_DBFS = -30.0
STEP_DB = 6
LIMIT_DB = 2.0
VGA_LINE = "xvga VDD VSS tia vq "


def shifted_top(text):
    """The macro's top netlist with a source of {offset} volts from the VGA's output to the quantizer's input."""
    if text.count(VGA_LINE) != 1 or text.count(".ends gouvel\n") != 1:
        raise ValueError("the top netlist has no single VGA instance driving vq")
    text = text.replace(VGA_LINE, "xvga VDD VSS tia vq_vga ")
    return text.replace(".ends gouvel\n", "* offset at the quantizer input\nvoffset vq vq_vga dc {offset}\n.ends gouvel\n")


def summary(errors, limit=LIMIT_DB):
    """Mean, standard deviation, least and most of a set of readings in dB, the count outside +-limit and
    the count of frozen runs (None), which count as outside and enter no other figure."""
    if len(errors) == 0:
        raise ValueError("no readings")
    frozen = sum(e is None for e in errors)
    moving = np.array([e for e in errors if e is not None], float)
    if not np.all(np.isfinite(moving)):
        raise ValueError("a reading that is not a number")
    if moving.size == 0:
        return dict(mean=math.nan, sd=math.nan, least=math.nan, most=math.nan, outside=frozen, frozen=frozen)
    return dict(mean=moving.mean(), sd=moving.std(), least=moving.min(), most=moving.max(),
                outside=int(np.sum(np.abs(moving) > limit)) + frozen, frozen=frozen)


def reading(codes, level=LEVEL_DBFS):
    """Tone error in dB of the codes in the fit window, or None when the loop sits on one code."""
    codes = np.asarray(codes, int)
    if codes.size == 0:
        raise ValueError("no codes")
    if np.all(codes == codes[0]):
        return None
    signal = code_to_signal(codes, constants.LEVELS)
    return dbfs(tone_amplitude(signal, constants.CLOCK_HZ, burst.TONE_HZ)) - level


# model variants: each replaces one line of gouvel_loop_model.sv in a copy
DECISION = "        decision = reset ? 7'b0001111 : quantizer.decide(vq);\n"
DECLARATIONS = "    real quantizer_delay;\n"
SERVO = """        decision = reset ? 7'b0001111 : quantizer.decide(vq + servo);
        if (!reset && !trim)
            servo += decision[3] ? -SERVO_STEP : SERVO_STEP;
"""
DITHER = """        dither_high = !dither_high;
        decision = reset ? 7'b0001111 : quantizer.decide(vq);
        if (!reset)
            decision[3] = vq > quantizer.threshold[3] + (dither_high ? DITHER : -DITHER);
"""


def model_variant(text, servo=0.0, dither=0.0):
    """The loop model's source with a servo step (V a clock, at the quantizer input, against the centre
    comparator's decision) or a square dither (V, the centre threshold up and down on alternate clocks)."""
    if text.count(DECISION) != 1 or text.count(DECLARATIONS) != 1:
        raise ValueError("the loop model has no single decision line to vary")
    if servo and dither:
        raise ValueError("a servo or a dither, not both")
    if servo:
        text = text.replace(DECLARATIONS, DECLARATIONS + f"    localparam real SERVO_STEP = {servo:.6e};\n"
                            "    real servo = 0.0;\n")
        return text.replace(DECISION, SERVO)
    if dither:
        text = text.replace(DECLARATIONS, DECLARATIONS + f"    localparam real DITHER = {dither:.6e};\n"
                            "    bit dither_high = 0;\n")
        return text.replace(DECISION, DITHER)
    return text


def shifted_parameters(text, offset):
    """Model parameters with every threshold lowered by offset, as an offset added at the quantizer input."""
    lines, found = [], 0
    for line in text.splitlines():
        match = re.fullmatch(r"(threshold\d) (\S+)", line.strip())
        if match:
            line = f"{match.group(1)} {float(match.group(2)) - offset:.6e}"
            found += 1
        lines.append(line)
    if found != constants.LEVELS - 1:
        raise ValueError(f"expected {constants.LEVELS - 1} thresholds, found {found}")
    return "\n".join(lines) + "\n"


def compile_variant(work, servo, dither):
    """The loop model with its closed-loop bench, compiled from a copy that carries the variant."""
    source = work / "source"
    source.mkdir(parents=True, exist_ok=True)
    for path in model.MODEL.glob("gouvel_*.sv"):
        shutil.copy(path, source / path.name)
    loop = source / "gouvel_loop_model.sv"
    loop.write_text(model_variant(loop.read_text(), servo, dither))
    return model.compile_model(work, "gouvel_loop_bench", source)


def model_reading(work, program, parameters, code, offset, seed, noiseless, level=LEVEL_DBFS):
    """The model's tone error (dB) on the burst bench's stimulus and fit window."""
    name = f"offset{offset * 1e3:+.1f}mV_{'noiseless' if noiseless else f'seed{seed}'}_{level:.0f}dbfs"
    shifted = work / f"{name}.parameters"
    shifted.write_text(shifted_parameters(Path(parameters).read_text(), offset))
    codes = model.burst_codes(work, program, shifted, name, STEP_DB, code, level, burst.TONE_HZ, burst.BURST_START,
                              burst.BURST_LENGTH, burst.FIT_LENGTH, seed=seed, noiseless=noiseless)
    return reading(codes, level)


def shown(value):
    return "frozen" if value is None else f"{value:.2f}"


def run_model(args):
    work = Path(args.keep).resolve()
    work.mkdir(parents=True, exist_ok=True)
    program = compile_variant(work, args.servo * 1e-3, args.dither * 1e-3)
    print(f"model, {args.parameters}, code {args.code}, servo {args.servo} mV a clock, dither {args.dither} mV")
    print("offset mV | noiseless dB | seeds: mean, sd, least, most dB | outside +-2 dB (frozen) | -6 dBFS: mean dB")
    for offset in args.offsets:
        volts = offset * 1e-3
        quiet = model_reading(work, program, args.parameters, args.code, volts, 1, True)
        seeds = range(1, args.seeds + 1)
        stats = summary([model_reading(work, program, args.parameters, args.code, volts, s, False) for s in seeds])
        large = summary([model_reading(work, program, args.parameters, args.code, volts, s, False, -6.0)
                         for s in seeds])
        print(f"{offset:+6.1f} | {shown(quiet)} | {stats['mean']:6.2f} {stats['sd']:5.2f} {stats['least']:6.2f} "
              f"{stats['most']:6.2f} | {stats['outside']} of {args.seeds} ({stats['frozen']}) | {large['mean']:6.2f}",
              flush=True)


def run_transistors(args):
    work = Path(args.keep).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if args.bridge:
        corner.REPLACED["gouvel_bridge"] = Path(args.bridge).resolve()
    corner.prepare(work, args.corner, () if args.schematic else ("gouvel_bridge",))
    top = work / "top.spice"
    top.write_text(shifted_top((corner.ROOT / "circuits/gouvel.spice").read_text()))

    def one(offset):
        folder = work / f"offset{offset:+.1f}mV"
        folder.mkdir(exist_ok=True)
        (folder / "offset.spice").write_text(f".param offset={offset * 1e-3:.6e}\n.include {top}\n")
        figures, _ = burst.run_burst(folder, args.code, STEP_DB, LEVEL_DBFS, top=folder / "offset.spice")
        table = np.loadtxt(folder / "codes.txt", ndmin=2)
        last = table[table[:, 0] >= table[-1, 0] - burst.FIT_LENGTH, 1].astype(int)
        return figures, reading(last), np.bincount(last, minlength=constants.LEVELS)

    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(one, args.offsets))
    print(f"transistors, {args.corner}, {'schematic' if args.schematic else 'extracted'} bridge, code {args.code}")
    print("offset mV | tone error dB | codes in the fit window | largest other line dBFS")
    for offset, (figures, error, counts) in zip(args.offsets, results):
        spread = ", ".join(f"{n} at {c}" for c, n in enumerate(counts) if n)
        print(f"{offset:+6.1f} | {shown(error)} | {spread} | {figures['other_line_dbfs']:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["transistors", "model"])
    parser.add_argument("--code", type=int, required=True, help="Cc code of the bursts")
    parser.add_argument("--offsets", type=float, nargs="+", required=True, help="offsets at the quantizer input in mV")
    parser.add_argument("--corner", default="tt", choices=list(corner.ALL_CORNERS))
    parser.add_argument("--schematic", action="store_true", help="the bridge's schematic, not its extraction")
    parser.add_argument("--bridge", default=None, help="a variant netlist of the bridge in place of its extraction")
    parser.add_argument("--parameters", help="the model's parameter file from the burst bench's model folder")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--servo", type=float, default=0.0, help="servo step in mV a clock (model)")
    parser.add_argument("--dither", type=float, default=0.0, help="square dither of the centre threshold in mV (model)")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--keep", default="build/small_echo", help="folder for the runs")
    args = parser.parse_args()
    if args.kind == "model":
        if not args.parameters:
            parser.error("the model needs --parameters")
        run_model(args)
    else:
        run_transistors(args)


if __name__ == "__main__":
    main()
