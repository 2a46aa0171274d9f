#!/usr/bin/env python3
"""Calibrated loop calculation of the Gouvel modulator: stability table, bursts and SNR (design run)."""
import argparse
import json
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm

import vector_fit
from corner import ALL_CORNERS, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import constants  # noqa: E402
from measure.tone import largest_line, rail_share, tone_amplitude  # noqa: E402

BOLTZMANN = 1.380649e-23
CALIBRATION = ROOT / "build/calibration"
PARAMETERS = ROOT / "design/loop_parameters.json"
FIT_BAND_HZ = (3e5, 2e9)
# the fit must follow every transfer within 1% below 300 MHz; the order rises until it does
FIT_ORDERS = (14, 16, 18)
FIT_ERROR = 0.01
SUBSTEPS = 20
LEVELS = constants.LEVELS
T = constants.CLOCK_PERIOD
INCOMMENSURATE_TONE_HZ = constants.CLOCK_HZ * 409 / 16384


@dataclass
class Loop:
    """One corner, TGC step, Cp and residual: the fitted transfers to the quantizer input and the rest."""
    corner: str
    step_db: int
    cp_scale: float
    residual_ff: float
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    d: np.ndarray
    delay: float
    tia_noise: float
    offsets: np.ndarray = field(default_factory=lambda: np.zeros(LEVELS - 1))
    dac_scale: float = 1.0

    @property
    def span(self):
        return constants.span(self.step_db) * self.dac_scale

    @property
    def temperature(self):
        return ALL_CORNERS[self.corner]["temp"] + 273.15

    def full_scale(self):
        """Source amplitude of 0 dBFS: half the DAC span through Cref against Cp, nominal values."""
        return self.span / 2 * constants.CREF / (constants.CREF + constants.CP)

    def dac_column(self):
        """Input column of one code step: the measured transfer is for all seven DAC outputs moving together."""
        return self.b[:, 0] * self.span / (LEVELS - 1), self.d[0] * self.span / (LEVELS - 1)


def transfer_file(corner, cp_scale, residual_ff, step_db, variant=""):
    return CALIBRATION / variant / corner / f"cp{cp_scale}_res{residual_ff:.0f}_{step_db}db.csv"


def read_transfer(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run design/loop_calibration.py for that corner first")
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 9:
        raise SystemExit(f"{path}: expected nine columns")
    return raw[:, 0], raw[:, 1::2] + 1j * raw[:, 2::2]


def parameters(corner):
    """Block figures of the corner that the AC runs do not give: loop delay and TIA noise."""
    table = json.loads(PARAMETERS.read_text())
    return table["delay_ns"][corner] * 1e-9, table["tia_noise_pa"][corner] * 1e-12


def comparator_offsets(corner, seed=7):
    """Seven thresholds' offsets in volts, drawn from the comparator bench's mean and sigma at the corner."""
    row = json.loads(PARAMETERS.read_text())["comparator_offset_mv"][corner]
    return 1e-3 * (row["mean"] + row["sigma"] * np.random.default_rng(seed).standard_normal(LEVELS - 1))


def calibrated(corner, step_db=6, cp_scale=1.0, residual_ff=75.0, variant=""):
    frequency, responses = read_transfer(transfer_file(corner, cp_scale, residual_ff, step_db, variant))
    responses = responses[:, :3]
    keep = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    band = frequency[keep] < 300e6
    for order in FIT_ORDERS:
        poles, residues, constants_ = vector_fit.fit(frequency[keep], responses[keep], order, iterations=20)
        fitted = vector_fit.evaluate(frequency[keep], poles, residues, constants_)
        error = np.max(np.abs(fitted[band] - responses[keep][band]) / np.abs(responses[keep][band]))
        if error <= FIT_ERROR:
            break
    else:
        raise SystemExit(f"{corner} {step_db} dB Cp x{cp_scale} {residual_ff} fF: fit error {error:.3f}")
    a, b, c, d = vector_fit.state_space(poles, residues, constants_)
    delay, tia_noise = parameters(corner)
    return Loop(corner, step_db, cp_scale, residual_ff, a, b, c, d, delay, tia_noise)


def integral(a, b, duration):
    """exp(A t) over 0..duration, and its integral times b."""
    n, m = b.shape
    block = np.zeros((n + m, n + m))
    block[:n, :n] = a
    block[:n, n:] = b
    full = expm(block * duration)
    return full[:n, :n], full[:n, n:]


def discrete(loop, gain=1.0):
    """Clock-rate model with the DAC step td after each sample: x+ = Phi x + Ga c[n-1] + Gb c[n]."""
    column, direct = loop.dac_column()
    column = column[:, None]
    late, after_delay = integral(loop.a, column, T - loop.delay)
    _, before_delay = integral(loop.a, column, loop.delay)
    phi = expm(loop.a * T)
    g = gain / constants.QUANTIZER_LSB
    return phi, late @ before_delay[:, 0], after_delay[:, 0], loop.c, direct, g


def open_loop(loop, frequencies, gain=1.0):
    """Loop gain L from the code back to the code; the loop is unstable where it encircles +1."""
    phi, ga, gb, c, direct, g = discrete(loop, gain)
    identity = np.eye(len(phi))
    out = []
    for f in frequencies:
        z = np.exp(2j * np.pi * f * T)
        x = np.linalg.solve(z * identity - phi, ga / z + gb)
        out.append(g * (c @ x + direct / z))
    return np.array(out)


def closed_loop_poles(loop, gain=1.0):
    phi, ga, gb, c, direct, g = discrete(loop, gain)
    n = len(phi)
    m = np.zeros((n + 1, n + 1))
    m[:n, :n] = phi + g * np.outer(gb, c)
    m[:n, n] = ga + g * gb * direct
    m[n, :n] = g * c
    m[n, n] = g * direct
    return np.linalg.eigvals(m)


def stability(loop):
    """Largest pole radius at the loop's gain and at twice it, gain margin at 8 to 12 MHz, NTF peak out of band."""
    frequencies = np.linspace(0.05e6, constants.CLOCK_HZ / 2, 4000)
    loop_gain = open_loop(loop, frequencies)
    ntf = np.abs(1 / (1 - loop_gain))
    outside = (frequencies < constants.BAND_HZ[0]) | (frequencies > constants.BAND_HZ[1])
    above = frequencies > constants.BAND_HZ[1]
    crossings = [k for k in np.nonzero(above)[0][:-1]
                 if np.sign(loop_gain[k].imag) != np.sign(loop_gain[k + 1].imag) and loop_gain[k].real > 0]
    if crossings:
        worst = max(crossings, key=lambda k: loop_gain[k].real)
        margin, margin_mhz = -20 * math.log10(loop_gain[worst].real), frequencies[worst] / 1e6
    else:
        margin, margin_mhz = math.inf, math.nan
    return dict(radius=ringing_radius(loop), radius_double=ringing_radius(loop, 2.0), margin_db=margin,
                margin_mhz=margin_mhz, ntf_peak_db=20 * math.log10(ntf[outside].max()),
                peak_mhz=frequencies[outside][ntf[outside].argmax()] / 1e6)


def ringing_radius(loop, gain=1.0):
    """Largest radius of the closed-loop poles above 1 MHz; the slow coupling poles sit near z = 1 at any gain."""
    poles = closed_loop_poles(loop, gain)
    fast = np.abs(np.angle(poles)) > 2 * np.pi * 1e6 * T
    return max(abs(poles[fast]))


def simulate(loop, source, clocks, seed=1, rm_noise=True, tia_noise=True):
    """Time-domain loop with the 3-bit quantizer, its offsets and the DAC delay on a fine grid."""
    step = T / SUBSTEPS
    column, direct = loop.dac_column()
    inputs = np.column_stack([column, loop.b[:, 1], loop.b[:, 2]])
    phi, gamma = integral(loop.a, inputs, step)
    delay_steps = int(round(loop.delay / step))
    rng = np.random.default_rng(seed)
    steps = clocks * SUBSTEPS
    times = np.arange(steps) * step
    rm = math.sqrt(4 * BOLTZMANN * loop.temperature * constants.RM / (2 * step)) * rm_noise
    drive_source = source(times) + rng.standard_normal(steps) * rm
    drive_noise = rng.standard_normal(steps) * loop.tia_noise / math.sqrt(2 * step) * tia_noise
    thresholds = (np.arange(1, LEVELS) - LEVELS / 2) * constants.QUANTIZER_LSB + loop.offsets
    centre = (LEVELS - 1) / 2
    state = np.zeros(len(phi))
    code = LEVELS // 2
    applied = code
    codes = np.empty(clocks, dtype=int)
    for k in range(steps):
        if k % SUBSTEPS == 0:
            y = loop.c @ state + direct * (applied - centre)
            code = int(np.searchsorted(np.sort(thresholds), y))
            codes[k // SUBSTEPS] = code
        if k % SUBSTEPS == delay_steps:
            applied = code
        u = np.array([applied - centre, drive_source[k], drive_noise[k]])
        state = phi @ state + gamma @ u
    return codes


def code_signal(codes):
    return (2 * codes - (LEVELS - 1)) / (LEVELS - 1)


def in_band_snr(codes, tone_hz):
    """In-band SNR in dB from a Blackman window spectrum of the code."""
    y = code_signal(codes)
    y = y - y.mean()
    n = len(y)
    spectrum = np.abs(np.fft.rfft(y * np.blackman(n))) ** 2
    frequencies = np.fft.rfftfreq(n, T)
    band = (frequencies >= constants.BAND_HZ[0]) & (frequencies <= constants.BAND_HZ[1])
    tone_bin = int(round(tone_hz * T * n))
    signal = np.zeros_like(band)
    signal[max(tone_bin - 4, 0):tone_bin + 5] = True
    return 10 * math.log10(spectrum[signal].sum() / spectrum[band & ~signal].sum())


def sine(amplitude, frequency, start=0.0):
    def source(t):
        return amplitude * np.sin(2 * np.pi * frequency * (t - start)) * (t >= start)
    return source


def burst(loop, level_dbfs=-6.0):
    """The transistor burst: 1.5 us at 5 MHz from reset; tone, largest other line and rail share."""
    start = 0.2e-6
    clocks = int((start + 1.5e-6) / T)
    codes = simulate(loop, sine(loop.full_scale() * 10 ** (level_dbfs / 20), 5e6, start), clocks)
    last = code_signal(codes[-int(0.6e-6 / T):])
    tone = tone_amplitude(last, constants.CLOCK_HZ, 5e6)
    line_hz, line = largest_line(last, constants.CLOCK_HZ, 5e6, 25e6)
    return dict(tone_dbfs=20 * math.log10(tone), line_dbfs=20 * math.log10(max(line, 1e-6)),
                line_mhz=line_hz / 1e6, rail_pct=100 * rail_share(codes[int(start / T):], LEVELS))


def snr(loop, clocks=16384, settle=2000, seed=1, level_dbfs=-6.0, offsets=True):
    """In-band SNR of the 4.993 MHz tone over 16384 clocks, with the comparator offsets of the corner."""
    if offsets:
        loop = replace(loop, offsets=comparator_offsets(loop.corner))
    codes = simulate(loop, sine(loop.full_scale() * 10 ** (level_dbfs / 20), INCOMMENSURATE_TONE_HZ),
                     clocks + settle, seed)
    return in_band_snr(codes[settle:], INCOMMENSURATE_TONE_HZ), 100 * np.mean((codes == 0) | (codes == LEVELS - 1))


def stability_table(corners, steps=(0, 6, 12, 18), cp_scales=(0.7, 1.0, 1.3), residuals=(0.0, 75.0, 150.0), variant=""):
    print(f"{'corner':>8} {'step':>4} {'Cp':>4} {'res fF':>6} {'|pole|':>7} {'|pole| x2':>9} {'GM dB':>6} "
          f"{'at MHz':>6} {'NTF pk dB':>9} {'at MHz':>6}")
    for corner in corners:
        for step in steps:
            for cp in cp_scales:
                for residual in residuals:
                    s = stability(calibrated(corner, step, cp, residual, variant=variant))
                    print(f"{corner:>8} {step:4d} {cp:4.1f} {residual:6.0f} {s['radius']:7.3f} {s['radius_double']:9.3f} "
                          f"{s['margin_db']:6.1f} {s['margin_mhz']:6.1f} {s['ntf_peak_db']:9.1f} {s['peak_mhz']:6.1f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", choices=sorted(ALL_CORNERS))
    parser.add_argument("--table", action="store_true", help="pole and margin table at every step, Cp and residual")
    parser.add_argument("--burst", nargs="*", type=int, help="bursts at these steps, Cp 1.0, with --residual")
    parser.add_argument("--residual", type=float, default=75.0, help="fF")
    parser.add_argument("--snr", action="store_true", help="SNR at -6 dBFS, 4.993 MHz, 6 dB step, Cp 1.0")
    parser.add_argument("--steps", type=int, nargs="*", default=[0, 6, 12, 18])
    parser.add_argument("--cp", type=float, nargs="*", default=[0.7, 1.0, 1.3])
    parser.add_argument("--residuals", type=float, nargs="*", default=[0.0, 75.0, 150.0], help="fF")
    parser.add_argument("--variant", default="", help="a trial bridge of design/loop_calibration.py --variant")
    args = parser.parse_args()
    if args.table:
        stability_table(args.corners, args.steps, args.cp, args.residuals, args.variant)
    for corner in args.corners:
        for step in args.burst or []:
            loop = calibrated(corner, step, 1.0, args.residual, variant=args.variant)
            figures = burst(loop)
            print(f"burst {corner} {step} dB, {args.residual:.0f} fF: tone {figures['tone_dbfs']:.2f} dBFS, "
                  f"largest other line {figures['line_dbfs']:.1f} dBFS at {figures['line_mhz']:.1f} MHz, "
                  f"rails {figures['rail_pct']:.1f}%")
        if args.snr:
            value, rails = snr(calibrated(corner, 6, 1.0, args.residual, variant=args.variant))
            print(f"snr {corner}: {value:.1f} dB, rails {rails:.1f}%")


if __name__ == "__main__":
    main()
