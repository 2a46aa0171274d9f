#!/usr/bin/env python3
"""Delay bench: clock edge to half of the DAC step at E, for the loop calculation."""
import os
import sys
from pathlib import Path

import numpy as np

import modulator
from measure import quantizer
from measure.waveform import MeasurementError, read_wrdata, sample

LEVELS = 7
LOW, HIGH = 0.75, 1.25
RESET_END = 11.3e-9
# rising clock edges at 2.55 ns + k 5 ns; IN steps up before edge 5 and down before edge 7
UP_EDGE = 5
DOWN_EDGE = 7
STOP = 47.5e-9
BEFORE = (-0.5e-9, 0.0)
AFTER = (3.0e-9, 4.5e-9)
# Cc code near the trimmed residual; it loads N, not E
CODE = 29
COLUMNS = ["time", "v(vdd)", "v(clk)", "v(elec)"] + [f"v(d{k})" for k in range(LEVELS)]


def edge(k):
    return modulator.FIRST_EDGE + k * modulator.CLOCK_PERIOD


def deck(header, netlist):
    up = edge(UP_EDGE) - modulator.CLOCK_PERIOD / 2
    down = edge(DOWN_EDGE) - modulator.CLOCK_PERIOD / 2
    saves = " ".join(COLUMNS[1:])
    links = "\n".join(f"cw_db{k} db{k} 0 8f" for k in range(LEVELS))
    loads = "\n".join(f"cd{k} d{k} 0 5f" for k in range(LEVELS))
    return f"""clock edge to the DAC step at E
.include {header}
.include {netlist}
{modulator.references()}
{modulator.clock()}
* reset until {RESET_END * 1e9:.1f} ns
vrst rst_s 0 pwl(0 {{vdd}} {RESET_END - 0.1e-9} {{vdd}} {RESET_END} 0)
rrst rst_s rst 100

* quantizer input: the VGA's 1 kohm, steps of 100 ps past the end taps at falling clock edges
vin in_s 0 pwl(0 {LOW} {up} {LOW} {up + 0.1e-9} {HIGH} {down} {HIGH} {down + 0.1e-9} {LOW})
rin in_s vq 1k

{modulator.element()}
xbias vdd 0 ib_bridge ib_vga 0 gouvel_bias
* the VGA's bias current goes to a PMOS diode like the VGA's own
xmvga ib_vga ib_vga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbridge vdd 0 elec tia vcm rst low low low {modulator.code_bits(CODE)} refp refn
+ db0 db1 db2 db3 db4 db5 db6 ib_bridge n tia gouvel_bridge
xquantizer vdd 0 clk vq qp qn vcm d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 rst gouvel_quantizer

* wires between the blocks, and the logic's load on D
cw_tia tia 0 15f
cw_vq vq 0 15f
cw_vcm vcm 0 20f
{links}
{loads}
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save {saves}
tran 10p {STOP} 0 20p
wrdata delay.dat {saves}
.endc
.end
"""


def check_codes(table, vdd):
    """The code must be 0 before the up step, 7 after it, and 0 again after the down step."""
    time = table["time"]
    bits = np.array([sample(time, table[f"v(d{k})"], [edge(UP_EDGE) - 0.3e-9, edge(DOWN_EDGE) - 0.3e-9,
                                                          STOP - 0.3e-9]) for k in range(LEVELS)]) > vdd / 2
    codes = bits.sum(axis=0)
    if list(codes) != [0, LEVELS, 0]:
        raise MeasurementError(f"the code went {list(codes)}, not 0, 7, 0")


def measure(folder):
    """Delay, 10-90% time and size of E's rising and falling steps from the data the deck wrote in folder."""
    table = read_wrdata(Path(folder) / "delay.dat", COLUMNS)
    vdd = float(np.median(table["v(vdd)"]))
    check_codes(table, vdd)
    edges = quantizer.clock_edges(table["time"], table["v(clk)"], vdd / 2)
    figures = {}
    for label, k in (("rise", UP_EDGE), ("fall", DOWN_EDGE)):
        clock = float(edges[np.argmin(np.abs(edges - edge(k)))])
        if abs(clock - edge(k)) > 0.5e-9:
            raise MeasurementError(f"no clock edge near {edge(k) * 1e9:.2f} ns")
        delay, transition, step = quantizer.step_timing(
            table["time"], table["v(elec)"], clock,
            (clock + BEFORE[0], clock + BEFORE[1]), (clock + AFTER[0], clock + AFTER[1]))
        if (step > 0) != (label == "rise"):
            raise MeasurementError(f"E stepped {1e3 * step:+.1f} mV where the code {'rose' if label == 'rise' else 'fell'}")
        figures[f"delay_{label}_ns"] = 1e9 * delay
        figures[f"transition_{label}_ns"] = 1e9 * transition
        figures[f"step_{label}_mv"] = 1e3 * step
    figures["delay_ns"] = max(figures["delay_rise_ns"], figures["delay_fall_ns"])
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        modulator.run_ngspice(folder, "delay.sp", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        figures = measure(folder)
    except (MeasurementError, RuntimeError, ValueError) as error:
        sys.exit(f"delay: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
