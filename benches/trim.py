#!/usr/bin/env python3
"""Trim bench: the Cc search by the control logic on the transistors, then the residual it leaves, and the
same search on the loop model."""
import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

import model
import modulator
from measure import trim as measure
from measure.bridge import residual
from measure.tone import thermometer_code
from measure.waveform import MeasurementError, read_wrdata, sample

LIBRARY = modulator.ROOT / "build/gouvel_control.so"
CONTROL = modulator.ROOT / "rtl/gouvel_control.sv"
SEQUENCER = modulator.ROOT / "rtl/gouvel_trim_sequencer.sv"
NOMINAL = modulator.constants.CORNERS["tt"]
# trim drive: DAC span, twice the 0 dB step's, so that the select lines' coupling weighs little against
# the step at E; the VGA step is the control logic's TRIM_STEP
TRIM_SPAN = 0.56
CC_BITS = 6
LEVELS = 8
MAX_STEP = "100p"
START = 20e-9
# after a power-up the search starts at the end of the datasheet's wait
POWER_UP_START = modulator.POWER_RAMP + modulator.POWER_UP_WAIT
# logic outputs: clock to output, and the edges of the pad drivers
LOGIC_DELAY = "200p"
LOGIC_EDGE = "100p"
# the same outputs from a routed sky130hd block: a buf_2 on each pin, and a buf_1 input on each D
CELL_LIBRARY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
                / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CELL_DRIVER = "sky130_fd_sc_hd__buf_2"
CELL_LOAD = "sky130_fd_sc_hd__buf_1"
CELL_DELAY = "350p"
# the specification's supply and temperature range, over which the code found is held
HOLD_SUPPLIES = (1.62, 1.98)
HOLD_TEMPERATURES = (-20, 85)
READ_BEFORE_EDGE = 0.3e-9
# ngspice cuts trtol from 7 to 1 in any deck that holds an XSPICE device, which nearly doubles the
# timepoints; xtrtol keeps the default 7 that every analog deck of the macro runs with
TRUNCATION_TOLERANCE = 7
OUTPUTS = ["g3", "g2", "g1", "g0", "trim", "trst", "zero", "pat"] + [f"cc{k}" for k in range(CC_BITS - 1, -1, -1)] + ["done"]


def parameter(name):
    """A parameter default of the control logic, or of its sequencer, so the bench runs as the search."""
    for source in (CONTROL, SEQUENCER):
        found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", source.read_text())
        if found:
            return int(found.group(1))
    raise MeasurementError(f"{CONTROL} and {SEQUENCER}: no parameter {name}")


def search_clocks():
    """Clocks from the start of the search to a settled result."""
    periods_per_bit = parameter("PERIODS_PER_BIT") + parameter("SETTLE_PERIODS")
    # pre-roll and first release, then for each bit its periods, a period with Cf shorted, and margin
    return 8 * (parameter("PREROLL_PERIODS") + 1) + CC_BITS * 8 * (periods_per_bit + 1) + 8


def header_at(header, folder, temp=NOMINAL["temp"], vdd=NOMINAL["vdd"]):
    """The corner's models and mismatch sample at another temperature and supply, 27 C and the nominal
    supply unless given."""
    text = Path(header).read_text()
    text, temps = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise MeasurementError(f"{header}: expected one .temp and one vdd line")
    path = Path(folder) / f"header_{temp}C_{vdd}V.spice"
    path.write_text(text)
    return path


def cells(folder):
    """The driver and load cells, copied from the kit's library into the run's folder."""
    if not CELL_LIBRARY.is_file():
        raise MeasurementError(f"{CELL_LIBRARY} is missing")
    text = CELL_LIBRARY.read_text()
    found = []
    for name in (CELL_DRIVER, CELL_LOAD):
        body = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not body:
            raise MeasurementError(f"{CELL_LIBRARY}: no subcircuit {name}")
        found.append(body.group(0))
    path = Path(folder) / "drive_cells.spice"
    path.write_text("\n".join(found) + "\n")
    return path


def drive(drive_kind, folder, drivers, release, ramp):
    """The logic outputs, RST and the loads on D: pad drivers of 100 ohm behind ideal edges, or the
    standard cells of a routed logic block."""
    quantizer = [f"d{k}" for k in range(LEVELS - 1)]
    if drive_kind not in ("bridges", "cells"):
        raise MeasurementError(f"unknown drive {drive_kind}: bridges or cells")
    cells_drive = drive_kind == "cells"
    lines = [f".include {cells(folder)}"] if cells_drive else []
    lines += [f".model control d_cosim(simulation=\"{LIBRARY}\" delay={CELL_DELAY if cells_drive else LOGIC_DELAY})",
              "* the block's flip-flops into a buf_2 on each output pin" if cells_drive
              else "* pad drivers of the logic outputs, 100 ohm",
              f"adrive [{drivers}] [{' '.join(f'{n}_s' for n in OUTPUTS)}] drive",
              f".model drive dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise={LOGIC_EDGE} t_fall={LOGIC_EDGE})"]
    lines += [f"xbuf_{n} {n}_s 0 0 vdd vdd {n} {CELL_DRIVER}" if cells_drive else f"r{n} {n}_s {n} 100" for n in OUTPUTS]
    lines += [f"* reset{' through a buf_2' if cells_drive else ''}: E on VCM until {release * 1e9:.0f} ns",
              modulator.reset(release, ramp, CELL_DRIVER if cells_drive else None)]
    if cells_drive:
        lines.append("* each D into a buf_1 input and 5 fF of wire")
    for k, d in enumerate(quantizer):
        if cells_drive:
            lines.append(f"xload_{d} {d} 0 0 vdd vdd {d}_b {CELL_LOAD}")
        lines.append(f"cd{k} {d} 0 5f")
    return "\n".join(lines)


def reset_end(start):
    """The first edge after the start raises TRIM; RST falls half a clock before it, while the quantizer
    still holds its reset code, so that E floats with the DAC at its mid code."""
    trim_edge = modulator.FIRST_EDGE + modulator.CLOCK_PERIOD * math.ceil((start - modulator.FIRST_EDGE)
                                                                          / modulator.CLOCK_PERIOD)
    return trim_edge - modulator.CLOCK_PERIOD / 2


def search_deck(header, netlist, cp_scale, stop, power_up=False, drive_kind="bridges", vdd=NOMINAL["vdd"], folder="."):
    """The search from the DC operating point with RST high, or from a power-up: every source ramps
    from 0 V, the transient starts from the operating point with all of them at 0 V, and RST is held
    through the ramp and the datasheet's wait."""
    ramp = modulator.POWER_RAMP if power_up else None
    start = POWER_UP_START if power_up else START
    release = reset_end(start)
    drivers = " ".join(f"{n}_d" for n in OUTPUTS)
    quantizer = " ".join(f"d{k}" for k in range(LEVELS - 2, -1, -1))
    levels = " ".join(f"q{k}" for k in range(LEVELS - 2, -1, -1))
    saves = " ".join(f"v({n})" for n in ["vdd", "trim", "trst", "pat", "done"] + [f"cc{k}" for k in range(CC_BITS)]
                     + [f"d{k}" for k in range(LEVELS - 1)])
    return f"""trim search at Cp x{cp_scale}, 27 C, {vdd} V{", after a power-up" if power_up else ""}
{modulator.models(header, netlist)}
{modulator.references(TRIM_SPAN, ramp=ramp)}
{modulator.clock()}
{modulator.element(cp_scale)}
* control logic (Verilator through d_cosim), its reset and start
vreset_n reset_n 0 pwl(0 0 1n 0 1.1n {{vdd}})
vstart start 0 pwl(0 0 {start} 0 {start + 0.1e-9} {{vdd}})
aread [clk reset_n low low start {quantizer}] [clock_d reset_n_d step1_d step0_d start_d {levels}] read
.model read adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
acontrol [clock_d reset_n_d step1_d step0_d start_d {levels}] [{drivers}] control
{drive(drive_kind, folder, drivers, release, ramp)}
xdut vdd 0 elec clk rst g0 g1 g2 g3 cc0 cc1 cc2 cc3 cc4 cc5 trim pat trst zero
+ refp refn qp qn d0 d1 d2 d3 d4 d5 d6 gouvel
.control
set num_threads=1
set xtrtol={TRUNCATION_TOLERANCE}
set wr_singlescale
set wr_vecnames
option klu
option noinit
save {saves}
tran 20p {stop} 0 {MAX_STEP}
wrdata search.dat {saves}
.endc
.end
"""


def read_search(folder):
    """Per-clock samples of the search's record, taken just before each rising edge."""
    names = ["vdd", "trim", "trst", "pat", "done"] + [f"cc{k}" for k in range(CC_BITS)] + [f"d{k}" for k in range(LEVELS - 1)]
    table = read_wrdata(Path(folder) / "search.dat", ["time"] + [f"v({n})" for n in names])
    time = table["time"]
    edges = np.arange(modulator.FIRST_EDGE + modulator.CLOCK_PERIOD, time[-1], modulator.CLOCK_PERIOD) - READ_BEFORE_EDGE
    threshold = table["v(vdd)"].mean() / 2
    high = {n: sample(time, table[f"v({n})"], edges) > threshold for n in names[1:]}
    level = thermometer_code([sample(time, table[f"v(d{k})"], edges) for k in range(LEVELS - 1)], threshold)
    code = sum(high[f"cc{k}"].astype(int) << k for k in range(CC_BITS))
    return high, code, level


def search(folder, header, netlist, cp_scale, power_up=False, drive_kind="bridges", vdd=NOMINAL["vdd"]):
    """Run the search at 27 C and the given supply, from the operating point or after a power-up; return
    the code, the decisions and the levels per code."""
    folder = Path(folder)
    if not LIBRARY.is_file():
        raise MeasurementError(f"{LIBRARY} is missing: run make cosim")
    start = POWER_UP_START if power_up else START
    stop = modulator.FIRST_EDGE + (start / modulator.CLOCK_PERIOD + search_clocks() + 1) * modulator.CLOCK_PERIOD
    deck = search_deck(header_at(header, folder, vdd=vdd), netlist, cp_scale, stop, power_up, drive_kind, vdd, folder)
    modulator.run_ngspice(folder, "search.sp", deck)
    high, code, level = read_search(folder)
    if not high["done"][-1]:
        raise MeasurementError("the search had not finished at the end of the run")
    found = measure.decisions(high["trim"], high["trst"], high["pat"], code, level, parameter("SETTLE_PERIODS"))
    kept, result = measure.replay(found)
    if result != code[-1]:
        raise MeasurementError(f"the logic holds code {code[-1]}, the decisions give {result}")
    return result, found, measure.levels_per_code(found, kept)


def held_residual(folder, models, cp_scale, code, name="residual"):
    """Cp - Cc with the code held, from an AC run with the given models, supply and temperature."""
    work = Path(folder) / name
    work.mkdir(exist_ok=True)
    modulator.run_ngspice(work, "residual.sp", modulator.residual_deck(models, cp_scale, code))
    return residual(*modulator.read_residual(work), 1e6)


def held_range(found):
    """Least and most of the held residuals."""
    if not found:
        raise MeasurementError("no held residual to judge")
    return min(found.values()), max(found.values())


def held_extremes(folder, header, netlist, cp_scale, code):
    """Cp - Cc with the code held at each pairing of the specification's supply and temperature ends."""
    found = {}
    for temp in HOLD_TEMPERATURES:
        for vdd in HOLD_SUPPLIES:
            found[(temp, vdd)] = held_residual(folder, modulator.models(header_at(header, folder, temp, vdd), netlist),
                                               cp_scale, code, f"residual_{temp}C_{vdd}V")
    return found


def cpu_seconds():
    """User and system time of this process and of its finished children."""
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def model_search(folder, header, cp_scale):
    """The search on the loop model at the same corner, sample and Cp: the block runs that it needs, at
    27 C and the nominal supply as the search on the transistors, then the control logic's search on the
    model. Returns the code, the parameter table and the CPU seconds spent."""
    start = cpu_seconds()
    work = Path(folder) / "model"
    work.mkdir(exist_ok=True)
    table, _ = model.trim_block_runs(work, header_at(header, work))
    parameters = work / "parameters.txt"
    model.write_parameters(parameters, table)
    program = model.compile_model(work, "gouvel_trim_bench")
    code = model.trim_code(work, program, parameters, cp_scale)
    return code, table, cpu_seconds() - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drive", default="bridges", choices=["bridges", "cells"],
                        help="the logic outputs through ideal pad drivers, or through sky130hd cells")
    parser.add_argument("--no-model", action="store_true", help="leave out the search on the loop model")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        cp_scale = float(os.environ["SIGNOFF_CP_SCALE"])
    except (KeyError, ValueError):
        sys.exit("trim: SIGNOFF_CP_SCALE is not set; the rows give it with at = {cp_scale = ...}")
    try:
        vdd = float(os.environ.get("SIGNOFF_SEARCH_VDD", NOMINAL["vdd"]))
    except ValueError:
        sys.exit(f"trim: SIGNOFF_SEARCH_VDD is not a supply: {os.environ['SIGNOFF_SEARCH_VDD']}")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        code, found, per_code = search(folder, header, netlist, cp_scale, drive_kind=args.drive, vdd=vdd)
        left = held_residual(folder, modulator.models(), cp_scale, code)
        extremes = held_extremes(folder, header, netlist, cp_scale, code)
        if not args.no_model:
            model_code, table, model_cpu = model_search(folder, header, cp_scale)
    except (MeasurementError, RuntimeError, ValueError) as error:
        sys.exit(f"trim: {error}")
    print(f"# search at 27 C and {vdd} V, logic outputs through {args.drive}")
    for decision in found:
        print(f"# code {decision.code:2d}: differences {decision.differences}, "
              f"{'kept' if decision.kept else 'cleared'}")
    print(f"cc_code = {code}")
    print(f"residual_ff = {left * 1e15:.1f}")
    for (temp, supply), value in extremes.items():
        print(f"# held at {temp} C, {supply} V: {value * 1e15:.1f} fF")
    least, most = held_range(extremes)
    print(f"residual_held_min_ff = {least * 1e15:.1f}")
    print(f"residual_held_max_ff = {most * 1e15:.1f}")
    print(f"quantizer_lsb_per_cc_lsb = {per_code:.2f}")
    if args.no_model:
        return
    model_residual = table["trim_residual_zero"] - model_code * table["trim_cc_step"] + (cp_scale - 1) * table["element_cp"]
    print(f"# model: Cp - Cc in trim {model_residual * 1e15:.1f} fF at its code, TIA in trim A0 {table['tia_trim_gain']:.0f}, "
          f"{table['tia_trim_bandwidth'] / 1e6:.0f} MHz, second pole {table['tia_trim_pole'] / 1e6:.0f} MHz; "
          f"{model_cpu:.0f} CPU-s")
    print(f"model_cc_code = {model_code}")
    print(f"model_code_error_lsb = {abs(model_code - code)}")


if __name__ == "__main__":
    main()
