"""Deck pieces for runs of the whole modulator, shared by the burst bench and the design runs."""
import os
import subprocess
from pathlib import Path

import constants

ROOT = Path(__file__).resolve().parents[1]
CP = constants.CP
CREF = constants.CREF
CLOCK_PERIOD = constants.CLOCK_PERIOD
FIRST_EDGE = constants.FIRST_EDGE
S0 = constants.S0
SPAN = constants.span(6)
REFERENCE_CENTRE = constants.REFERENCE_CENTRE
GAIN_BITS = {0: "high low low low", 6: "low high low low", 12: "low low high low", 18: "low low low high"}


def element(cp_scale=1.0, motional=True, source="0"):
    """Butterworth-Van Dyke element from ELEC to ground, acoustic source in series with the motional arm."""
    lines = ["* element", f"cp elec 0 {CP * cp_scale:.4e}"]
    if motional:
        lines += [f"rm elec m1 {constants.RM}", f"lm m1 m2 {constants.LM}", f"cm m2 {source} {constants.CM}"]
    return "\n".join(lines) + "\n"


# supply ramp of a power-up: every source of the bench rises from 0 V together
POWER_RAMP = 10e-9
# RST held after the ramp before the first trim or line; the datasheet states this wait
POWER_UP_WAIT = 3e-6


def level(value, ramp=None):
    """A DC source's value, or a ramp to it from 0 V at time 0."""
    return f"{value}" if ramp is None else f"pwl(0 0 {ramp} {value})"


def references(span=SPAN, resistance=10, refp_ac="", ramp=None):
    """DAC and ladder references and the supply, each through its source resistance; with a ramp, all
    of them rise from 0 V as in a power-up."""
    return f"""* supply and references
vdd vdd_s 0 {level("{vdd}", ramp)}
rdd vdd_s vdd 0.5
vrefp refp_s 0 {level(REFERENCE_CENTRE + span / 2, ramp)} {refp_ac}
rrefp refp_s refp {resistance}
vrefn refn_s 0 {level(REFERENCE_CENTRE - span / 2, ramp)}
rrefn refn_s refn {resistance}
vqp qp_s 0 {level(constants.VQP, ramp)}
rqp qp_s qp {resistance}
vqn qn_s 0 {level(constants.VQN, ramp)}
rqn qn_s qn {resistance}
vlow low 0 0
vhigh high 0 {level("{vdd}", ramp)}
"""


def reset(end, ramp=None, buffer=None):
    """RST through 100 ohm, or through the given buffer cell: high from the start, or from a power-up
    with the supply, until end."""
    start = "0 {vdd}" if ramp is None else f"0 0 {ramp} {{vdd}}"
    pin = "rrst rst_s rst 100" if buffer is None else f"xbuf_rst rst_s 0 0 vdd vdd rst {buffer}"
    return f"""vrst rst_s 0 pwl({start} {end} {{vdd}} {end + 0.1e-9} 0)
{pin}
"""


def models(header=None, netlist=None, top=None):
    """The corner's models, the cells and the top netlist; header and netlist stand for SIGNOFF_HEADER
    and SIGNOFF_NETLIST where given, and top for the macro's own top netlist."""
    return "\n".join([f".include {header or os.environ['SIGNOFF_HEADER']}",
                      f".include {netlist or os.environ['SIGNOFF_NETLIST']}",
                      f".include {top or ROOT / 'circuits/gouvel.spice'}"])


def clock():
    period, edge = constants.CLOCK_PERIOD, constants.CLOCK_EDGE
    return f"""* clock: 200 MHz, 50 ohm
vclk clk_s 0 pulse(0 {{vdd}} {constants.CLOCK_DELAY} {edge} {edge} {period / 2 - edge} {period})
rclk clk_s clk 50
"""


def transient(saves, stop, record, max_step="100p"):
    """The control block of a transient with KLU from the operating point, writing the saved vectors."""
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit klu
save {saves}
tran 20p {stop} 0 {max_step}
wrdata {record} {saves}
.endc
"""


def code_bits(code):
    return " ".join("high" if code >> bit & 1 else "low" for bit in range(6))


def top(clock_node, reset, gain_db, code, trim="low", pattern="low", trim_reset="low", trim_zero="low"):
    """The macro, its outputs loaded by the DAC select gates they would drive."""
    loads = "\n".join(f"cd{k} d{k} 0 5f" for k in range(7))
    return f"""xdut vdd 0 elec {clock_node} {reset} {GAIN_BITS[gain_db]} {code_bits(code)} {trim} {pattern} {trim_reset} {trim_zero}
+ refp refn qp qn d0 d1 d2 d3 d4 d5 d6 gouvel
{loads}
"""


def residual_deck(models, cp_scale, code, gain_db=6, span=SPAN):
    """AC run of the bridge residual: E driven from VREFP with every DAC output held on it, Rf closed.

    The latch outputs DB are held low by sources, so the reset and trim state is not needed.
    The second sweep drives a current into N for the TIA's transimpedance.
    """
    holds = "\n".join(f"vhold{k} xdut.db{k} 0 0" for k in range(7))
    return f"""* bridge residual at Cp x{cp_scale}, code {code}
{models}
{references(span, refp_ac="ac 1")}
{element(cp_scale, motional=False)}
* a choke holds E's DC at VCM and is open at the test frequency
lhold elec xdut.vcm 1k
{top("low", "low", gain_db, code)}
{holds}
iin 0 xdut.n dc 0 ac 0
.nodeset v(xdut.tia)=1.0
.control
set num_threads=1
ac lin 1 1meg 1meg
let ve = v(elec)
let vt = v(xdut.tia)
alter vrefp acmag=0
alter iin acmag=1
ac lin 1 1meg 1meg
let zt = v(xdut.tia)
print real(ac1.ve) imag(ac1.ve) real(ac1.vt) imag(ac1.vt) real(zt) imag(zt) > residual.out
.endc
.end
"""


def run_ngspice(folder, name, text):
    """Write and run one deck in folder; raise when ngspice fails or falls back to a transient operating point."""
    folder = Path(folder)
    (folder / name).write_text(text)
    log = folder / (Path(name).stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}; see {log}")
    if "Transient op started" in report and "uic" not in text:
        raise RuntimeError(f"{name}: the DC operating point failed; see {log}")
    return report


def read_residual(folder):
    """The six numbers that residual_deck prints: V(E), V(TIA) and Zt as complex values."""
    text = (Path(folder) / "residual.out").read_text()
    values = [float(line.split("=")[1]) for line in text.splitlines() if "=" in line]
    if len(values) != 6:
        raise RuntimeError(f"{folder}/residual.out: expected six values, found {len(values)}")
    return complex(*values[0:2]), complex(*values[2:4]), -complex(*values[4:6])
