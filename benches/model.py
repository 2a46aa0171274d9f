#!/usr/bin/env python3
"""Model bench: block runs at this corner and sample, the trim search on the loop model, then its SNR,
dynamic range and closed-loop rail share; also the model's run of the burst for the burst bench."""
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import constants
import delay
import modulator
from measure import quantizer
from measure.bridge import residual
from measure.front_end import read_parameters
from measure.response import fit_rational, value_at
from measure.spectrum import dynamic_range, in_band_snr, worst
from measure.tone import code_to_signal, dbfs, rail_share, tone_amplitude
from measure import transimpedance
from measure.transimpedance import fit
from measure.waveform import MeasurementError, read_wrdata, require_operating_point

ROOT = modulator.ROOT
MODEL = ROOT / "model"
NOMINAL_PARAMETERS = MODEL / "nominal_parameters.txt"
LEVELS = constants.LEVELS
STEPS_DB = (0, 6, 12, 18)
PROBE_CODES = (22, 32)
# the step of Cp that measures Cref, as from Cp x 1.0 to x 1.3
CP_STEP = 0.3 * constants.CP
# the bench's Cc unit; the design's Cref and Cf scale with it at the MIM corner
CC_UNIT = 50e-15
# clock edge to valid outputs of the quantizer's latches
QUANTIZER_DELAY = 1e-9
# clocks: the loop model's RST ends at the 30th edge (150 ns), as on the transistor burst
RESET_CLOCKS = 30
SETTLE_CLOCKS = 1024
SNR_CLOCKS = 16384
DR_CLOCKS = 8192
GATING_CLOCKS = 2048
TONE_HZ = constants.CLOCK_HZ * 409 / 16384
SNR_LEVEL_DBFS = -6.0
# low enough that noise, not distortion, sets the floor on the 18 dB step
DR_LEVEL_DBFS = -30.0
CP_SCALES = (0.7, 1.0, 1.3)
SEED = 1
# one simulation at a time: signoff runs two corners or samples side by side
JOBS = 1
# the VGA's fit follows its AC run to here, twice its bandwidth at 0 dB
VGA_FIT_HZ = 400e6
# the bridge deck's DC hold across Cf: open outside trim, and in trim, where Rf is open, 100 Mohm, whose
# corner with Cf lies near 33 kHz, below the sweeps
TRIM_DC_OHM = 1e12
TRIM_HOLD_OHM = 1e8


def trim_span():
    """VREFP - VREFN during the trim search: the transistor trim bench's."""
    # imported here: the trim bench imports this module for the model's search
    import trim
    return trim.TRIM_SPAN


def models(header=None):
    """The corner's models and the cells; header stands for SIGNOFF_HEADER where given."""
    return "\n".join([f".include {header or os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"])


# block decks

def sweep_from_e(name):
    """Control lines: V(E) and the TIA output per V(E) over frequency, with E driven from VREFP."""
    return f"""ac dec 20 100k 1g
let e_re = real(v(elec))
let e_im = imag(v(elec))
let out_re = real(v(xdut.tia) / v(elec))
let out_im = imag(v(xdut.tia) / v(elec))
wrdata {name} e_re e_im out_re out_im"""


def sweep_from_n(name):
    """Control lines: the transimpedance from a current into N over frequency, VREFP's drive off."""
    return f"""alter vrefp acmag=0
alter iin acmag=1
ac dec 20 100k 1g
let z_re = -real(v(xdut.tia))
let z_im = -imag(v(xdut.tia))
wrdata {name} z_re z_im"""


def bridge_deck(code, header=None):
    """V(E) and the TIA output with E driven from VREFP, and the transimpedance from N, over frequency; then
    both again in trim."""
    span = constants.span(6)
    holds = "\n".join(f"vhold{k} xdut.db{k} 0 0" for k in range(7))
    cp_line, cp_step_line = f"{constants.CP:.6e}", f"{constants.CP + CP_STEP:.6e}"
    return f"""bridge residual and transimpedance, code {code}
{models(header)}
.include {ROOT / 'circuits/gouvel.spice'}
{modulator.references(span, refp_ac="ac 1")}
{modulator.element(1.0, motional=False)}
* a choke holds E's DC at VCM and is open at the test frequencies
lhold elec xdut.vcm 1k
{modulator.top("low", "low", 6, code, trim="trim")}
{holds}
vtrim trim 0 0
* In trim Rf is open; this resistor, far above Cf's impedance in the sweeps, holds the TIA's DC level.
rtrim_dc xdut.tia xdut.n {TRIM_DC_OHM:.0e}
iin 0 xdut.n dc 0 ac 0
.nodeset v(xdut.tia)=1.0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let high = v(vdd)
set high = "$&high"
{sweep_from_e("residual.dat")}
* Cp larger by a known step: the change of V(E) gives Cref itself, drawn wiring included
alter cp = {cp_step_line}
ac lin 1 1meg 1meg
let e_re = real(v(elec))
let e_im = imag(v(elec))
wrdata larger_cp.dat e_re e_im
alter cp = {cp_line}
{sweep_from_n("transimpedance.dat")}
* trim: twice the bridge's bias, the trim capacitor grounded, Rf open
alter vtrim dc = $high
alter rtrim_dc = {TRIM_HOLD_OHM:.0e}
alter iin acmag=0
alter vrefp acmag=1
{sweep_from_e("trim_residual.dat")}
{sweep_from_n("trim_transimpedance.dat")}
.endc
.end
"""


def setup_text(name):
    """A fixture of the TIA or VGA benches with its include made absolute."""
    text = (ROOT / "benches" / name).read_text()
    return text.replace(".include benches/constants.spice", f".include {ROOT / 'benches/constants.spice'}")


def vga_deck(header=None):
    """The VGA bench's deck, writing the complex gain at each setting."""
    control = (ROOT / "benches/vga_ac.sp").read_text().split(".control", 1)[1]
    magnitude = "  let gain = mag(v(out)/v(in))\n  wrdata vga_ac_{$setting}.dat gain\n"
    if magnitude not in control:
        raise RuntimeError("benches/vga_ac.sp no longer writes its gain as the model bench expects")
    control = control.replace(magnitude, "  let gain_re = real(v(out)/v(in))\n  let gain_im = imag(v(out)/v(in))\n"
                                         "  wrdata vga_ac_{$setting}.dat gain_re gain_im\n")
    return f"""VGA gain and bandwidth at each setting
{models(header)}
{setup_text("vga_setup.spice")}
.control{control}"""


def noise_deck():
    """The TIA noise bench's deck, its options (gmin) and analysis included; KLU stays off for .noise."""
    analysis = (ROOT / "benches/tia_noise.sp").read_text().split("iin 0 n dc 0 ac 1", 1)[1]
    return f"""TIA input current noise
{models()}
{setup_text("tia_setup.spice")}
iin 0 n dc 0 ac 1{analysis}"""


# quantizer staircase: 1 mV a clock within 12 mV of each ideal threshold, larger steps between
RAMP_START = 15e-9
RAMP_FINE = 1e-3
RAMP_WINDOW = 12e-3
RAMP_GAP_CLOCKS = 2
# each level starts this long after a sampling edge, so the input has settled by the next one
RAMP_STEP_DELAY = 0.5e-9
RAMP_STEP_TIME = 0.2e-9
RAMP_MARGIN = 0.2e-9
# near its threshold a comparator's decision may follow the kickback of the ones before; a wider band
# of changing decisions is hysteresis
RAMP_BAND = 8e-3


def ramp_levels():
    """Input level at each clock from RAMP_START: fine windows about the seven ideal thresholds, joined by
    a few coarse steps, rising at every clock."""
    centre = (constants.VQP + constants.VQN) / 2
    fine = round(2 * RAMP_WINDOW / RAMP_FINE)
    levels = []
    for k in range(LEVELS - 1):
        low = centre + (k - 3) * constants.QUANTIZER_LSB - RAMP_WINDOW
        if levels:
            gap = (low - levels[-1]) / (RAMP_GAP_CLOCKS + 1)
            levels += [levels[-1] + gap * (j + 1) for j in range(RAMP_GAP_CLOCKS)]
        else:
            levels += [low - RAMP_WINDOW * (RAMP_GAP_CLOCKS - j) / RAMP_GAP_CLOCKS for j in range(RAMP_GAP_CLOCKS)]
        levels += [low + j * RAMP_FINE for j in range(fine + 1)]
    levels += [levels[-1] + RAMP_WINDOW * (j + 1) / RAMP_GAP_CLOCKS for j in range(RAMP_GAP_CLOCKS)]
    return levels


RAMP_CLOCKS = len(ramp_levels())
RAMP_STOP = RAMP_START + RAMP_CLOCKS * constants.CLOCK_PERIOD


def ramp_source():
    """PWL of the staircase: each level begins just after a rising clock edge (first at 2.5 ns)."""
    levels = ramp_levels()
    first_edge = constants.CLOCK_PERIOD / 2 + math.ceil((RAMP_START - constants.CLOCK_PERIOD / 2) / constants.CLOCK_PERIOD) \
        * constants.CLOCK_PERIOD
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:]):
        start = first_edge + k * constants.CLOCK_PERIOD + RAMP_STEP_DELAY
        points += [(start, levels[k]), (start + RAMP_STEP_TIME, level)]
    return "pwl(" + " ".join(f"{time:.4e} {level:.6f}" for time, level in points) + ")"


def quantizer_deck():
    outputs = " ".join(f"d{k}" for k in range(7))
    complements = " ".join(f"db{k}" for k in range(7))
    loads = "\n".join(f"cd{k} d{k} 0 10f\ncb{k} db{k} 0 10f" for k in range(7))
    saves = f"vdd clk in_source in vcm {outputs}"
    return f"""quantizer thresholds, one ramp
{models()}
vdd vdd 0 {{vdd}}
vqp vqp_s 0 {constants.VQP}
rqp vqp_s vqp 50
vqn vqn_s 0 {constants.VQN}
rqn vqn_s vqn 50
vclk clk_s 0 pulse(0 {{vdd}} 2.5n 100p 100p 2.4n 5n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 {{vdd}} 11.2n {{vdd}} 11.3n 0)
rrst rst_s rst 100
* ramp through the VGA's output resistance
vin in_source 0 {ramp_source()}
rin in_source in 1k
xq vdd 0 clk in vqp vqn vcm {outputs} {complements} rst gouvel_quantizer
{loads}
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
tran 100p {RAMP_STOP}
wrdata quantizer.dat {saves}
.endc
.end
"""


# VGA offset after RST: the VGA with its input held and the quantizer clocked, RST released between edges;
# one run a step, in one deck
IDLE_RELEASE = 10e-9
IDLE_STOP = 60e-9
# at 18 dB the output is within 0.4 mV of its final level from 40 ns after RST
IDLE_WINDOW = (50e-9, IDLE_STOP)


def idle_deck():
    selects = "\n".join(f"vg{k} g{k} 0 {{vdd}}" if k == 0 else f"vg{k} g{k} 0 0" for k in range(4))
    loads = "\n".join(f"cd{k} d{k} 0 10f\ncb{k} db{k} 0 10f" for k in range(7))
    outputs = " ".join(f"d{k}" for k in range(7))
    complements = " ".join(f"db{k}" for k in range(7))
    runs = []
    for k, step in enumerate(STEPS_DB):
        if k:
            runs.append(f"alter vg{k - 1} dc = 0\nalter vg{k} dc = $high")
        runs.append(f"tran 200p {IDLE_STOP}\nwrdata idle_{step}db.dat vdd clk out vcm")
        if not k:
            runs.append('let high = v(vdd)[0]\nset high = "$&high"')
    runs = "\n".join(runs)
    return f"""VGA output after RST at each step, quantizer clocked
{models()}
.include {ROOT / 'benches/constants.spice'}
* Newton needs more iterations for the pseudo-resistor and hold-node levels, as on the VGA bench
.options itl1=1000
vdd vdd 0 {{vdd}}
vqp vqp_s 0 {constants.VQP}
rqp vqp_s vqp 50
vqn vqn_s 0 {constants.VQN}
rqn vqn_s vqn 50
vclk clk_s 0 pulse(0 {{vdd}} {constants.CLOCK_DELAY} {constants.CLOCK_EDGE} {constants.CLOCK_EDGE} {constants.CLOCK_PERIOD / 2 - constants.CLOCK_EDGE} {constants.CLOCK_PERIOD})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 {{vdd}} {IDLE_RELEASE} {{vdd}} {IDLE_RELEASE + 0.1e-9} 0)
rrst rst_s rst 100
* the TIA output at rest, at the ladder's centre
vin in 0 {(constants.VQP + constants.VQN) / 2}
{selects}
xbias vdd 0 ib_bridge ib_vga 0 gouvel_bias
* the bridge's bias sink needs a load: a PMOS diode like the bridge's own
xmbridge ib_bridge ib_bridge vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvga vdd 0 in out vcm rst 0 g0 g1 g2 g3 ib_vga gouvel_vga
* The hold node H has no DC solution of its own; through 1 Gohm this source only starts it, and RST
* then sets it as in the macro.
vhold hold_s 0 1.0
rhold hold_s xvga.h 1g
xquantizer vdd 0 clk out vqp vqn vcm {outputs} {complements} rst gouvel_quantizer
cw_out out 0 15f
{loads}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk out vcm
{runs}
.endc
.end
"""


# block figures

def bridge_sweeps(folder):
    """V(E)/V(VREFP) at 1 MHz, the output per V(E) and the transimpedance over frequency, outside trim and
    in trim."""
    e = read_wrdata(folder / "residual.dat", ["frequency", "e_re", "e_im", "out_re", "out_im"])
    z = read_wrdata(folder / "transimpedance.dat", ["frequency", "z_re", "z_im"])
    larger = read_wrdata(folder / "larger_cp.dat", ["frequency", "e_re", "e_im"])
    trim_e = read_wrdata(folder / "trim_residual.dat", ["frequency", "e_re", "e_im", "out_re", "out_im"])
    trim_z = read_wrdata(folder / "trim_transimpedance.dat", ["frequency", "z_re", "z_im"])
    at = int(np.argmin(np.abs(e["frequency"] - 1e6)))
    trim_at = int(np.argmin(np.abs(trim_e["frequency"] - 1e6)))
    if any(abs(f / 1e6 - 1) > 0.01 for f in (e["frequency"][at], larger["frequency"][0], trim_e["frequency"][trim_at])):
        raise MeasurementError(f"{folder}: the sweeps have no point at 1 MHz")
    return dict(ve=complex(e["e_re"][at], e["e_im"][at]), frequency=e["frequency"],
                ve_larger_cp=complex(larger["e_re"][0], larger["e_im"][0]),
                follower=e["out_re"] + 1j * e["out_im"], transimpedance_frequency=z["frequency"],
                transimpedance=z["z_re"] + 1j * z["z_im"],
                trim_ve=complex(trim_e["e_re"][trim_at], trim_e["e_im"][trim_at]),
                trim_frequency=trim_e["frequency"], trim_follower=trim_e["out_re"] + 1j * trim_e["out_im"],
                trim_transimpedance_frequency=trim_z["frequency"],
                trim_transimpedance=trim_z["z_re"] + 1j * trim_z["z_im"])


def bridge_residual(sweeps):
    """Cp - Cc at 1 MHz as the burst bench measures it (measure.bridge)."""
    at = int(np.argmin(np.abs(sweeps["frequency"] - 1e6)))
    frequency, zt = sweeps["transimpedance_frequency"], sweeps["transimpedance"]
    z_1mhz = complex(value_at(frequency, zt.real, 1e6), value_at(frequency, zt.imag, 1e6))
    return residual(sweeps["ve"], sweeps["follower"][at] * sweeps["ve"], z_1mhz, 1e6)


def vga_figures(folder):
    """Gain, zero and three poles at each setting, fitted to the VGA bench's AC run up to VGA_FIT_HZ."""
    require_operating_point(folder)
    figures, worst = {}, 0.0
    for k, label in enumerate(("g0", "g1", "g2", "g3")):
        table = read_wrdata(folder / f"vga_ac_{label}.dat", ["frequency", "gain_re", "gain_im"])
        gain, numerator, denominator, error = fit_rational(table["frequency"], table["gain_re"] + 1j * table["gain_im"],
                                                           VGA_FIT_HZ, zeros=1, poles=3)
        figures.update({f"vga_gain{k}": gain, f"vga_zero{k}": numerator[0], f"vga_first{k}": denominator[0],
                        f"vga_second{k}": denominator[1], f"vga_third{k}": denominator[2]})
        worst = max(worst, error)
    return figures, worst


def idle_offset(folder, step_db):
    """VGA output minus VCM at the clock edges of IDLE_WINDOW, at one step."""
    wave = read_wrdata(folder / f"idle_{step_db}db.dat", ["time", "vdd", "clk", "out", "vcm"])
    time = wave["time"]
    edges = quantizer.clock_edges(time, wave["clk"], float(np.median(wave["vdd"])) / 2, *IDLE_WINDOW)
    return float(np.mean(np.interp(edges, time, wave["out"] - wave["vcm"])))


def noise_figure(folder):
    require_operating_point(folder)
    table = read_wrdata(folder / "tia_noise.dat", ["frequency", "inoise_spectrum"])
    noise = value_at(table["frequency"], table["inoise_spectrum"], 5e6)
    if noise <= 0:
        raise MeasurementError("the noise analysis gave no noise")
    return noise


def quantizer_figures(folder):
    """Seven thresholds about VCM, with this sample's comparator offsets, and the mean of the quantizer
    input less the source at the clock edges (the comparators' kickback through the 1 kohm)."""
    wave = read_wrdata(folder / "quantizer.dat",
                       ["time", "vdd", "clk", "in_source", "in", "vcm"] + [f"d{k}" for k in range(7)])
    time = wave["time"]
    vdd = float(np.median(wave["vdd"]))
    edges = quantizer.clock_edges(time, wave["clk"], vdd / 2, start=RAMP_START)
    vcm = quantizer.average(time, wave["vcm"], RAMP_START, RAMP_STOP - constants.CLOCK_PERIOD)
    try:
        found = [quantizer.threshold_band(time, wave["in_source"], wave[f"d{k}"], edges, vdd / 2, RAMP_MARGIN,
                                          RAMP_BAND) for k in range(7)]
    except ValueError as error:
        raise MeasurementError(f"quantizer staircase: {error}") from None
    levels = [level - vcm for level, _ in found]
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"thresholds out of order: {levels}")
    kickback = float(np.mean(np.interp(edges, time, wave["in"] - wave["in_source"])))
    table = {f"threshold{k}": level for k, level in enumerate(levels)}
    return table, kickback, max(width for _, width in found)


def block_runs(folder):
    """Every block simulation of the model at this corner and sample; returns the parameter table."""
    folder = Path(folder)
    work = {name: folder / name for name in ("bridge_a", "bridge_b", "vga", "noise", "quantizer", "delay", "idle")}
    for path in work.values():
        path.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    decks = [(work["bridge_a"], "bridge.sp", bridge_deck(PROBE_CODES[0])),
             (work["bridge_b"], "bridge.sp", bridge_deck(PROBE_CODES[1])),
             (work["quantizer"], "quantizer.sp", quantizer_deck()),
             (work["delay"], "delay.sp", delay.deck(header, netlist)),
             (work["vga"], "run.sp", vga_deck()),
             (work["noise"], "run.sp", noise_deck()),
             (work["idle"], "run.sp", idle_deck())]
    with ThreadPoolExecutor(JOBS) as pool:
        for job in [pool.submit(modulator.run_ngspice, *deck) for deck in decks]:
            job.result()

    bridge, bridge_errors = bridge_parameters([work["bridge_a"], work["bridge_b"]])
    delays = delay.measure(work["delay"])
    thresholds, kickback, band = quantizer_figures(work["quantizer"])
    vga, vga_error = vga_figures(work["vga"])
    # the model's thresholds hold the kickback through 1 kohm; the VGA's offset is taken beyond it
    require_operating_point(work["idle"])
    offsets = {f"vga_offset{k}": idle_offset(work["idle"], step) - kickback for k, step in enumerate(STEPS_DB)}
    corner = constants.CORNERS.get(os.environ.get("SIGNOFF_CORNER", "tt"), constants.CORNERS["tt"])
    table = {
        "element_branches": 1, "element_rm0": constants.RM, "element_lm0": constants.LM, "element_cm0": constants.CM,
        "element_cp": constants.CP, "temperature": float(os.environ.get("SIGNOFF_TEMP", corner["temp"])) + 273.15,
        **bridge,
        "tia_noise": noise_figure(work["noise"]),
        **vga, **offsets, **thresholds,
        "quantizer_delay": QUANTIZER_DELAY,
        **{f"dac_span{k}": constants.span(step) for k, step in enumerate(STEPS_DB)},
        "dac_span_trim": trim_span(),
        "dac_delay": delays["delay_ns"] * 1e-9,
    }
    return table, dict(**bridge_errors, vga=vga_error, kickback=kickback, band=band)


def bridge_parameters(folders):
    """Bridge and TIA figures outside trim and in trim, from the bridge runs at PROBE_CODES in folders, and
    the largest errors of their fits."""
    sweeps = {code: bridge_sweeps(Path(folder)) for code, folder in zip(PROBE_CODES, folders)}
    # the MIM corner scales Cref, Cf and the Cc unit alike; the unit comes from the bridge model's residual line
    unit = -(bridge_residual(sweeps[PROBE_CODES[1]]) - bridge_residual(sweeps[PROBE_CODES[0]])) \
        / (PROBE_CODES[1] - PROBE_CODES[0])
    if not 0.5 * CC_UNIT < unit < 1.5 * CC_UNIT:
        raise MeasurementError(f"Cc step {unit * 1e15:.1f} fF is far from the {CC_UNIT * 1e15:.0f} fF unit")
    mim = unit / CC_UNIT
    cf = constants.CF * mim
    first = sweeps[PROBE_CODES[0]]
    # V(E) = Cref v / C_E at both values of Cp
    cref = CP_STEP / (1 / first["ve_larger_cp"] - 1 / first["ve"]).real
    if not 0.5 * constants.CREF < cref < 1.5 * constants.CREF:
        raise MeasurementError(f"Cref {cref * 1e12:.3f} pF is far from the design's {constants.CREF * 1e12:.2f} pF")
    tia, fit_error = fit([(code, s["transimpedance_frequency"], s["transimpedance"]) for code, s in sweeps.items()],
                         cf, unit)
    input_pole, found, follower_error = transimpedance.fit_follower(
        [(code, s["frequency"], s["follower"]) for code, s in sweeps.items()], tia, cf, unit)
    residuals = dict(zip(sweeps, found))
    cc_step = (residuals[PROBE_CODES[0]] - residuals[PROBE_CODES[1]]) / (PROBE_CODES[1] - PROBE_CODES[0])
    # Trim: the trim capacitor on N and twice the bias, so the TIA's inputs load E and N otherwise; the
    # same fits with the same Cf and Cc unit. Rf's place holds the deck's DC resistor, which the model's
    # trim leaves out.
    trim_tia, trim_fit_error = fit([(code, s["trim_transimpedance_frequency"], s["trim_transimpedance"])
                                    for code, s in sweeps.items()], cf, unit)
    trim_input_pole, trim_found, trim_follower_error = transimpedance.fit_follower(
        [(code, s["trim_frequency"], s["trim_follower"]) for code, s in sweeps.items()], trim_tia, cf, unit)
    trim_cc_step = (trim_found[0] - trim_found[1]) / (PROBE_CODES[1] - PROBE_CODES[0])
    if not 0.5 * unit < trim_cc_step < 1.5 * unit:
        raise MeasurementError(f"Cc step in trim {trim_cc_step * 1e15:.1f} fF is far from {unit * 1e15:.1f} fF")
    table = {
        "cref": cref, "node_capacitance": cref / first["ve"].real,
        "residual_zero": residuals[PROBE_CODES[0]] + PROBE_CODES[0] * cc_step, "cc_step": cc_step,
        "cf": cf, **tia, "tia_node_step": unit, "tia_input_pole": input_pole,
        "trim_node_capacitance": cref / first["trim_ve"].real,
        "trim_residual_zero": trim_found[0] + PROBE_CODES[0] * trim_cc_step, "trim_cc_step": trim_cc_step,
        "tia_trim_gain": trim_tia["tia_gain"], "tia_trim_bandwidth": trim_tia["tia_bandwidth"],
        "tia_trim_pole": trim_tia["tia_pole"], "tia_trim_input_pole": trim_input_pole,
        "tia_trim_node_zero": trim_tia["tia_node_zero"],
    }
    return table, dict(fit=fit_error, follower=follower_error, trim_fit=trim_fit_error,
                       trim_follower=trim_follower_error, trim_hold=trim_tia["rf"])


def trim_block_runs(folder, header=None):
    """The block runs that the trim search on the model needs: the bridge at both probe codes, outside trim
    and in trim, and the VGA. The search runs noiseless and decides on the difference of two reads about
    the level that the VGA's correction took, so the other figures keep their values in
    model/nominal_parameters.txt (ideal thresholds, no VGA offset, the design's DAC delay). header stands
    for SIGNOFF_HEADER where given. Returns the parameter table and the fits' largest errors."""
    folder = Path(folder)
    work = {name: folder / name for name in ("bridge_a", "bridge_b", "vga")}
    for path in work.values():
        path.mkdir(parents=True, exist_ok=True)
    modulator.run_ngspice(work["bridge_a"], "bridge.sp", bridge_deck(PROBE_CODES[0], header))
    modulator.run_ngspice(work["bridge_b"], "bridge.sp", bridge_deck(PROBE_CODES[1], header))
    modulator.run_ngspice(work["vga"], "run.sp", vga_deck(header))
    bridge, errors = bridge_parameters([work["bridge_a"], work["bridge_b"]])
    vga, vga_error = vga_figures(work["vga"])
    table = read_parameters(NOMINAL_PARAMETERS)
    table.update(bridge)
    table.update(vga)
    table["dac_span_trim"] = trim_span()
    return table, dict(**errors, vga=vga_error)


def write_parameters(path, table):
    lines = ["# loop model parameters, written by benches/model.py from the block runs of one corner and sample"]
    lines += [f"{name} {value:.6e}" for name, value in table.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# the loop model in Icarus

def compile_model(folder, bench, source=MODEL):
    """Compile the model with one of its benches into folder, from source (a copy of model/ for a design
    run's variant); returns the vvp file."""
    sources = sorted(str(p) for p in Path(source).glob("gouvel_*_model.sv")) + [str(Path(source) / f"{bench}.sv")]
    if bench == "gouvel_trim_bench":
        sources += [str(ROOT / "rtl" / name) for name in
                    ("gouvel_tgc_decode.sv", "gouvel_trim_sequencer.sv", "gouvel_control.sv")]
    output = Path(folder) / f"{bench}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench}: {result.stderr.strip()}")
    return output


def run_vvp(program, arguments, log):
    result = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"the loop model failed; see {log}")
    return result.stdout


def trim_code(folder, program, parameters, cp_scale):
    """Cc code from the control logic's trim search on the model, noiseless as the transistor trim."""
    log = Path(folder) / f"trim_cp{cp_scale}.log"
    output = run_vvp(program, [f"+parameters={parameters}", f"+cp_scale={cp_scale}", "+noiseless", "+trim_references"],
                     log)
    for line in output.splitlines():
        if line.startswith("cc_code = "):
            return int(line.split("=")[1])
    raise MeasurementError(f"{log}: the trim search printed no code")


def full_scale(step_db):
    """Source amplitude of 0 dBFS: half the DAC span through Cref against Cp, nominal values."""
    return constants.span(step_db) / 2 * constants.CREF / (constants.CREF + constants.CP)


def loop_codes(folder, program, parameters, name, step_db, code, clocks, level_dbfs, tone_hz, cp_scale=1.0,
               tone_start=0.0, seed=SEED, noiseless=False):
    """Closed-loop run: edge times (s) and codes, one a clock after RST."""
    output = Path(folder) / f"{name}.txt"
    arguments = [f"+parameters={parameters}", f"+clocks={clocks}", f"+reset_clocks={RESET_CLOCKS}",
                 f"+step={STEPS_DB.index(step_db)}", f"+cc_code={code}", f"+codes={output}", f"+cp_scale={cp_scale}",
                 f"+tone_amplitude={full_scale(step_db) * 10 ** (level_dbfs / 20):.6e}",
                 f"+tone_frequency={tone_hz:.6e}", f"+tone_start={tone_start:.6e}", f"+seed={seed}"]
    run_vvp(program, arguments + (["+noiseless"] if noiseless else []), Path(folder) / f"{name}.log")
    try:
        data = np.loadtxt(output, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{output}: unparsed ({error})") from None
    if data.shape != (clocks, 2):
        raise MeasurementError(f"{output}: expected {clocks} codes")
    return data[:, 0] * 1e-9, data[:, 1].astype(int)


def snr_of(codes):
    return in_band_snr(code_to_signal(codes[SETTLE_CLOCKS:], LEVELS), constants.CLOCK_HZ, TONE_HZ, constants.BAND_HZ)


def model_burst_tone(folder, code, step_db, level_dbfs, tone_hz, burst_start, burst_length, fit_length):
    """The model's 5 MHz code amplitude (dBFS) on the transistor burst's stimulus, for the burst bench.

    Runs the block simulations of this corner and sample in folder/model, then the model from RST
    (released at 150 ns) with the burst starting at burst_start, and fits the tone over the last
    fit_length of the burst, on the same clock edges as the transistor bench.
    """
    work = Path(folder) / "model"
    work.mkdir(parents=True, exist_ok=True)
    table, _ = block_runs(work)
    parameters = work / "parameters.txt"
    write_parameters(parameters, table)
    program = compile_model(work, "gouvel_loop_bench")
    codes = burst_codes(work, program, parameters, "burst", step_db, code, level_dbfs, tone_hz, burst_start,
                        burst_length, fit_length)
    return dbfs(tone_amplitude(code_to_signal(codes, LEVELS), constants.CLOCK_HZ, tone_hz))


def burst_codes(folder, program, parameters, name, step_db, code, level_dbfs, tone_hz, burst_start, burst_length,
                fit_length, seed=SEED, noiseless=False):
    """The model's codes over the last fit_length of a burst, RST released at 150 ns as on the transistors."""
    stop = burst_start + burst_length
    clocks = int(math.floor((stop - modulator.FIRST_EDGE) / constants.CLOCK_PERIOD)) - RESET_CLOCKS
    times, codes = loop_codes(folder, program, parameters, name, step_db, code, clocks, level_dbfs, tone_hz,
                              tone_start=burst_start, seed=seed, noiseless=noiseless)
    return codes[times >= stop - fit_length]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        table, fit_error = block_runs(folder)
        parameters = folder / "parameters.txt"
        write_parameters(parameters, table)
        trim_program = compile_model(folder, "gouvel_trim_bench")
        loop_program = compile_model(folder, "gouvel_loop_bench")
        with ThreadPoolExecutor(JOBS) as pool:
            found = {cp: pool.submit(trim_code, folder, trim_program, parameters, cp) for cp in CP_SCALES}
            codes = {cp: job.result() for cp, job in found.items()}
            snr_job = pool.submit(loop_codes, folder, loop_program, parameters, "snr", 6, codes[1.0],
                                  SETTLE_CLOCKS + SNR_CLOCKS, SNR_LEVEL_DBFS, TONE_HZ)
            dr_job = pool.submit(loop_codes, folder, loop_program, parameters, "dynamic_range", 18, codes[1.0],
                                 SETTLE_CLOCKS + DR_CLOCKS, DR_LEVEL_DBFS, TONE_HZ)
            # the 6 dB run at Cp 1.0 has the SNR run's stimulus, code and seed, so its codes are that run's first
            gating = {(step, cp): pool.submit(loop_codes, folder, loop_program, parameters,
                                              f"gating_{step}db_cp{cp}", step, codes[cp], GATING_CLOCKS,
                                              SNR_LEVEL_DBFS, TONE_HZ, cp)
                      for step in STEPS_DB for cp in CP_SCALES if (step, cp) != (6, 1.0)}
            snr_codes = snr_job.result()[1]
            snr = snr_of(snr_codes)
            dr_snr = snr_of(dr_job.result()[1])
            rails = {(step, cp): 100 * rail_share(snr_codes[:GATING_CLOCKS] if (step, cp) == (6, 1.0)
                                                  else gating[step, cp].result()[1], LEVELS)
                     for step in STEPS_DB for cp in CP_SCALES}
        dr = dynamic_range(20 * math.log10(constants.span(0) / constants.span(18)), DR_LEVEL_DBFS, dr_snr)
        (worst_step, worst_cp), worst_rails = worst(rails)
    except (MeasurementError, RuntimeError, ValueError) as error:
        sys.exit(f"model: {error}")
    for cp, code in codes.items():
        print(f"cc_code_cp{cp * 10:.0f} = {code}")
    print(f"cc_residual_ff = {(table['residual_zero'] - codes[1.0] * table['cc_step']) * 1e15:.1f}")
    print(f"rf_kohm = {table['rf'] / 1e3:.2f}")
    print(f"tia_gain = {table['tia_gain']:.1f}")
    print(f"tia_bandwidth_mhz = {table['tia_bandwidth'] / 1e6:.1f}")
    print(f"tia_pole_mhz = {table['tia_pole'] / 1e6:.1f}")
    print(f"tia_input_pole_mhz = {table['tia_input_pole'] / 1e6:.1f}")
    print(f"tia_node_zero_ff = {table['tia_node_zero'] * 1e15:.1f}")
    print(f"tia_fit_error_pct = {100 * fit_error['fit']:.2f}")
    print(f"follower_error_pct = {100 * fit_error['follower']:.2f}")
    print(f"trim_residual_zero_pf = {table['trim_residual_zero'] * 1e12:.4f}")
    print(f"trim_cc_step_ff = {table['trim_cc_step'] * 1e15:.2f}")
    print(f"tia_trim_gain = {table['tia_trim_gain']:.1f}")
    print(f"tia_trim_bandwidth_mhz = {table['tia_trim_bandwidth'] / 1e6:.1f}")
    print(f"tia_trim_pole_mhz = {table['tia_trim_pole'] / 1e6:.1f}")
    print(f"tia_trim_input_pole_mhz = {table['tia_trim_input_pole'] / 1e6:.1f}")
    print(f"tia_trim_fit_error_pct = {100 * fit_error['trim_fit']:.2f}")
    print(f"trim_follower_error_pct = {100 * fit_error['trim_follower']:.2f}")
    print(f"cref_pf = {table['cref'] * 1e12:.4f}")
    print(f"node_capacitance_pf = {table['node_capacitance'] * 1e12:.4f}")
    print(f"vga_fit_error_pct = {100 * fit_error['vga']:.2f}")
    print(f"kickback_mv = {1e3 * fit_error['kickback']:.2f}")
    print(f"threshold_band_mv = {1e3 * fit_error['band']:.1f}")
    for k, step in enumerate(STEPS_DB):
        print(f"vga_offset_{step}db_mv = {1e3 * table[f'vga_offset{k}']:.2f}")
    print(f"tia_noise_pa_rthz = {table['tia_noise'] * 1e12:.3f}")
    print(f"dac_delay_ns = {table['dac_delay'] * 1e9:.3f}")
    print(f"threshold_error_mv = {1e3 * max(abs(table[f'threshold{k}'] - (k - 3) * constants.QUANTIZER_LSB) for k in range(7)):.2f}")
    print(f"snr_db = {snr:.2f}")
    print(f"dr_db = {dr:.2f}")
    print(f"dr_level_snr_db = {dr_snr:.2f}")
    print(f"rail_pct = {worst_rails:.2f}")
    print(f"rail_worst_step_db = {worst_step}")
    print(f"rail_worst_cp = {worst_cp}")


if __name__ == "__main__":
    main()
