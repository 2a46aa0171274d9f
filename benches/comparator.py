#!/usr/bin/env python3
"""Comparator bench: offset of one quantizer slice behind the clock gate, one mismatch sample."""
import os
import sys
from pathlib import Path

import modulator
from measure import quantizer
from measure.waveform import MeasurementError, read_wrdata

TAP = 1.0
SPAN = 45e-3
STEP = 0.4e-3
START = 15e-9
MARGIN = 0.2e-9
COLUMNS = ["time", "vdd", "clk", "in_s", "xslice.ref", "d", "db"]


def stop():
    return START + round(2 * SPAN / STEP) * modulator.CLOCK_PERIOD


def deck(header, netlist):
    saves = " ".join(COLUMNS[1:])
    return f"""comparator offset
.include {header}
.include {netlist}

* supply
vdd vdd 0 {{vdd}}

* clock: 200 MHz, 100 ps edges, 50 ohm; reset until 11.3 ns
vclk clk_s 0 pulse(0 {{vdd}} 2.5n 100p 100p 2.4n 5n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 {{vdd}} 11.2n {{vdd}} 11.3n 0)
rrst rst_s rst 100

* clock gate with the load of the block's CLKE: 15 fF of wire and six more comparators
xclock vdd 0 clk rst clke gouvel_quantizer_clock
cclke clke 0 39f

* input: one seventh of the block's IN node (1 pF behind the VGA's 1 kohm), so one comparator's
* kick moves it as far and as long as seven kicks move the block's node
* ramp across the tap at {STEP * 1e3:g} mV per clock
vin in_s 0 pwl(0 {TAP - SPAN} {START} {TAP - SPAN} {stop()} {TAP + SPAN})
rin in_s in 7k
xcin in 0 sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
cwin in 0 1.4f

* VCM, which the ladder holds through 1 kohm and 3 pF, as slice 3 sees it
vcm vcm_s 0 {TAP}
rcm vcm_s vcm 1k
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* slice 3 with its latch preset by RST
xslice vdd 0 clke in vcm rst 0 d db gouvel_quantizer_slice

* DAC select gate and wire
cd d 0 10f
cdb db 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save {saves}
tran 50p {stop()}
wrdata comparator.dat {saves}
.endc
.end
"""


def measure(folder):
    """Threshold and reference level, in volts, from the ramp that the deck wrote in folder."""
    wave = read_wrdata(Path(folder) / "comparator.dat", COLUMNS)
    vdd = float(wave["vdd"].mean())
    return quantizer.ramp_offset(wave["time"], wave["clk"], wave["in_s"], wave["xslice.ref"],
                                 wave["d"], wave["db"], vdd, START, stop(), MARGIN)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        modulator.run_ngspice(folder, "comparator.sp", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        trip, reference = measure(folder)
    except (MeasurementError, RuntimeError, ValueError) as error:
        sys.exit(f"comparator: {error}")
    print(f"threshold_v = {trip:.6f}")
    print(f"reference_v = {reference:.6f}")
    print(f"offset_mv = {1e3 * (trip - reference):.3f}")


if __name__ == "__main__":
    main()
