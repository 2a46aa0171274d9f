#!/usr/bin/env python3
"""The trim detector's flip: fixed Cc codes in the sequencer's own timing, extracted bridge (design run).

One transient per Cp starts PAT from the DAC's reset code, holds Cf shorted through the pre-roll,
then tests each code of the list as one bit of the search does (release at PAT phase 7, one settle
period, two PAT periods read, one clock to decide, Cf shorted until the next release; TRIM_ZERO
through each short and settle period). The differences are read as the sequencer reads them, and
from the TIA output at the same instants; the residual of each code comes from the bridge's AC run.
The variant options (trim capacitor, bias current, netlist) serve the design notes' attempts.
"""
import argparse
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import corner  # noqa: E402
import modulator  # noqa: E402
from measure import trim as measure  # noqa: E402
from measure.bridge import residual as bridge_residual  # noqa: E402
from measure.tone import thermometer_code  # noqa: E402
from measure.waveform import read_wrdata, sample  # noqa: E402

HALF = 4
PERIODS_PER_BIT = 2
START_EDGE = 4
RESET_END = 30e-9
LOGIC_DELAY = 0.2e-9
LOGIC_EDGE = 0.1e-9
READ_BEFORE_EDGE = 0.3e-9


def schedule(codes, preroll, half=HALF, release=None, settle=0, mid_start=False):
    """TRIM, TRIM_RESET, TRIM_ZERO, PAT and the code for every clock cycle after the start edge, as the
    sequencer sets them.

    Cf is released at the release phase (phase 6 of 8 by default, the middle of a low half), the last
    low read falls at phase 1, the decision at phase 2, and Cf is shorted again from phase 3.
    TRIM_ZERO stays high through the settle periods after each release.
    """
    period = 2 * half
    release = period - half // 2 if release is None else release
    trst, zero, pat, code = [], [], [], []
    cycle = 0
    if mid_start:
        # one cycle with TRIM low, the DAC at the quantizer's reset code, then a first half of half length
        trst, zero, pat, code, cycle = [True], [True], [False], [codes[0]], half // 2

    def run(n, reset, value, settling=0):
        nonlocal cycle
        for m in range(n):
            trst.append(reset)
            zero.append(reset or m < settling)
            pat.append(cycle % period < half)
            code.append(value)
            cycle += 1

    for j, value in enumerate(codes):
        # shorted until the release at phase 6 (after the pre-roll for the first code)
        run(period * preroll + (release - cycle) % period if j == 0 else release - 3, True, value)
        # two periods from the release to the last low read at phase 1, then the decide clock
        # the VGA's correction takes the TIA's level through the settle periods
        run(period - release + period * (settle + PERIODS_PER_BIT) + 3, False, value, period * settle)
        # the next code appears with the short at phase 3
    trim = np.ones(len(trst), bool)
    trim[0] = not mid_start
    return trim, np.array(trst), np.array(zero), np.array(pat), np.array(code)


def pwl(name, values, vdd):
    """A logic output as a PWL source behind 100 ohm, changing 0.2 ns after the edge that starts its cycle."""
    t0 = modulator.FIRST_EDGE + START_EDGE * modulator.CLOCK_PERIOD + LOGIC_DELAY
    points = [(0.0, values[0])]
    for m in range(1, len(values)):
        if values[m] != values[m - 1]:
            t = t0 + m * modulator.CLOCK_PERIOD
            points += [(t, values[m - 1]), (t + LOGIC_EDGE, values[m])]
    text = " ".join(f"{t:.4e} {vdd if v else 0}" for t, v in points)
    return f"v{name} {name}_s 0 pwl({text})\nr{name} {name}_s {name} 100"


def deck(header, cp_scale, codes, preroll, span, gain_db, max_step, half=HALF, motional=True, release=None, settle=0,
         mid_start=False, vga_zero=True):
    trim, trst, zero, pat, code = schedule(codes, preroll, half, release, settle, mid_start)
    if not vga_zero:
        zero = np.zeros(len(zero), bool)
    vdd = 1.8
    lines = [pwl("trst", list(trst) + [True], vdd), pwl("pat", list(pat) + [False], vdd),
             pwl("trim", list(trim) + [True], vdd), pwl("zero", list(zero) + [True], vdd)]
    # RST falls half a clock before TRIM rises, while the quantizer still holds its reset code
    reset_end = (modulator.FIRST_EDGE + (START_EDGE + 0.5) * modulator.CLOCK_PERIOD if mid_start else RESET_END)
    for bit in range(6):
        lines.append(pwl(f"cc{bit}", [bool(c >> bit & 1) for c in code] + [bool(code[-1] >> bit & 1)], vdd))
    stop = modulator.FIRST_EDGE + (START_EDGE + len(trst) + 1) * modulator.CLOCK_PERIOD
    saves = "v(vdd) " + " ".join(f"v(d{k})" for k in range(7)) + " v(xdut.tia) v(xdut.vq) v(elec) v(xdut.n) v(pat)"
    gains = modulator.GAIN_BITS[gain_db]
    return f"""* trim flip at Cp x{cp_scale}, codes {codes}
{header}
{modulator.references(span)}
{modulator.clock()}
vrst rst_s 0 pwl(0 {{vdd}} {reset_end} {{vdd}} {reset_end + 0.1e-9} 0)
rrst rst_s rst 100
{modulator.element(cp_scale, motional)}
{chr(10).join(lines)}
xdut vdd 0 elec clk rst {gains} cc0 cc1 cc2 cc3 cc4 cc5 trim pat trst zero
+ refp refn qp qn d0 d1 d2 d3 d4 d5 d6 gouvel
{chr(10).join(f"cd{k} d{k} 0 5f" for k in range(7))}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
option noinit
save {saves}
tran 20p {stop} 0 {max_step}
wrdata flip.dat {saves}
.endc
.end
""", (trim, trst, pat, code)


def variant(side, folder):
    """The extracted bridge with the trim capacitor of the given side, wiring as drawn."""
    text = (corner.EXTRACTED / "gouvel_bridge.spice").read_text()
    text, n = re.subn(r"^(X\S+ N ct sky130_fd_pr__cap_mim_m3_1) l=\S+ w=\S+",
                      rf"\1 l={side} w={side}", text, flags=re.M)
    if n != 1:
        raise SystemExit("no single trim capacitor in the extracted bridge")
    path = Path(folder) / "gouvel_bridge.spice"
    path.write_text(text)
    return path


def bias_variant(scale, folder):
    """The bias cell with its bridge sink scaled, for the TIA's current in trim."""
    text = (corner.ROOT / "circuits/gouvel_bias.spice").read_text()
    text, n = re.subn(r"^(xm[89] .*)$", rf"\1 m={scale}", text, flags=re.M)
    if n != 2:
        raise SystemExit("no bridge sink in the bias cell")
    path = Path(folder) / "gouvel_bias.spice"
    path.write_text(text)
    return path


def nominal(text):
    """27 C and 1.8 V, as the search runs, at the corner's process."""
    text = re.sub(r"(?m)^\.temp\s+\S+", ".temp 27", text)
    return re.sub(r"(?m)^\.param vdd=\S+", ".param vdd=1.8", text)


def run(args, cp_scale, work):
    if args.ctrim:
        corner.REPLACED["gouvel_bridge"] = variant(args.ctrim, work)
    if args.bridge:
        corner.REPLACED["gouvel_bridge"] = Path(args.bridge).resolve()
    if args.bias_scale:
        corner.REPLACED["gouvel_bias"] = bias_variant(args.bias_scale, work)
    drawn = () if args.schematic else ("gouvel_bridge",)
    header = nominal(corner.header(args.corner, extracted=drawn))
    text, (trim, trst, pat, code) = deck(header, cp_scale, args.codes, args.preroll, args.span, args.gain, args.max_step,
                                   args.half, not args.no_motional, args.release, args.settle, args.mid_start, args.vga_zero)
    modulator.run_ngspice(work, "flip.sp", text)
    table = read_wrdata(Path(work, "flip.dat"), ["time", "v(vdd)", "v(xdut.tia)"] + [f"v(d{k})" for k in range(7)])
    # sample e is taken just before the edge that ends cycle e - 1 of the schedule
    edges = modulator.FIRST_EDGE + (START_EDGE + np.arange(1, len(trst) + 1)) * modulator.CLOCK_PERIOD - READ_BEFORE_EDGE
    bits = np.array([sample(table["time"], table[f"v(d{k})"], edges) for k in range(7)])
    level = thermometer_code(bits, table["v(vdd)"].mean() / 2)
    found = measure.decisions(trim, trst, pat, code, level, args.settle)
    # the TIA output at the same reads, before the VGA and the quantizer can clip it
    tia = sample(table["time"], table["v(xdut.tia)"], edges - modulator.CLOCK_PERIOD)
    steps = measure.decisions(trim, trst, pat, code, np.round(tia * 1e3).astype(int), args.settle)
    # the bias variant stands for a trim-only current, so the residual takes the cell as designed
    corner.REPLACED.pop("gouvel_bias", None)
    residual_header = corner.header(args.corner, extracted=drawn)
    results = []
    for d, s in zip(found, steps):
        with tempfile.TemporaryDirectory() as ac:
            modulator.run_ngspice(ac, "residual.sp", modulator.residual_deck(residual_header, cp_scale, d.code))
            results.append((d, s, bridge_residual(*modulator.read_residual(ac), 1e6)))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=list(corner.ALL_CORNERS))
    parser.add_argument("--cp", type=float, nargs="+", default=[1.0])
    parser.add_argument("--codes", type=int, nargs="+", required=True)
    parser.add_argument("--ctrim", type=float, default=None, help="side of the trim capacitor's MIM in um")
    parser.add_argument("--preroll", type=int, default=4, help="pre-roll in PAT periods")
    parser.add_argument("--half", type=int, default=HALF, help="clocks per PAT half period")
    parser.add_argument("--span", type=float, default=0.56)
    parser.add_argument("--gain", type=int, default=6, choices=[0, 6, 12, 18])
    parser.add_argument("--max-step", default="100p")
    parser.add_argument("--release", type=int, default=7, help="PAT phase of the release, clocks from its rise")
    parser.add_argument("--mid-start", action=argparse.BooleanOptionalAction, default=True,
                        help="PAT from the DAC's reset code, first half of half length")
    parser.add_argument("--vga-zero", action=argparse.BooleanOptionalAction, default=True,
                        help="TRIM_ZERO through each short and settle period")
    parser.add_argument("--settle", type=int, default=1, help="PAT periods after each release that are not read")
    parser.add_argument("--bridge", default=None, help="a variant netlist of the bridge in place of its extraction")
    parser.add_argument("--bias-scale", type=int, default=None, help="the bridge's bias current scaled")
    parser.add_argument("--schematic", action="store_true", help="the bridge's schematic, not its extraction")
    parser.add_argument("--no-motional", action="store_true", help="the element's Cp alone")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--keep", default=None, help="folder for the runs")
    args = parser.parse_args()

    def one(cp_scale):
        if args.keep:
            work = Path(args.keep).resolve() / f"cp{cp_scale}"
            work.mkdir(parents=True, exist_ok=True)
            return run(args, cp_scale, work)
        with tempfile.TemporaryDirectory() as work:
            return run(args, cp_scale, work)

    with ThreadPoolExecutor(args.workers) as pool:
        outcomes = list(pool.map(one, args.cp))
    print(f"Trim flip at {args.corner} (27 C, 1.8 V), extracted bridge, trim capacitor side {args.ctrim or 'as drawn'} um, "
          f"span {args.span} V, {args.gain} dB, PAT half period {args.half} clocks, pre-roll {args.preroll}")
    for cp_scale, results in zip(args.cp, outcomes):
        print(f"Cp x{cp_scale}")
        for d, s, left in results:
            print(f"  code {d.code:2d}  residual {left * 1e15:7.1f} fF  highs {d.highs} lows {d.lows}  "
                  f"differences {d.differences}  {'kept' if d.kept else 'cleared'}  TIA {s.differences} mV")
        # flip: where the TIA difference per period crosses zero, linear between neighbouring codes
        pairs = [((a[2], a[1].per_period), (b[2], b[1].per_period)) for a, b in zip(results, results[1:])]
        for (ra, sa), (rb, sb) in pairs:
            if sa >= 0 > sb:
                print(f"  flip near {(ra + (rb - ra) * sa / (sa - sb)) * 1e15:.0f} fF of residual")


if __name__ == "__main__":
    main()
