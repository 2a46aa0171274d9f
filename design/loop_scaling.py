#!/usr/bin/env python3
"""Behavioural loop of the Gouvel modulator, used to choose the loop scaling.

The element, the bridge, the TIA, the VGA, the quantizer and the DAC are written as
their equations and simulated on a 20-step grid per clock. Rm's thermal noise and the
TIA's input noise current are included; devices are otherwise noiseless.
"""
import argparse
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 200e6
SUBSTEPS = 20
BAND_HZ = (3.125e6, 6.875e6)
LEVELS = 8


@dataclass(frozen=True)
class Loop:
    # element (bench Butterworth-Van Dyke model)
    rm: float = 8.2e3
    lm: float = 1.305e-3
    cm: float = 0.776e-12
    cp: float = 1.53e-12
    # bridge
    cref: float = 0.7e-12
    cc_residual: float = 75e-15      # Cp - Cc after trim
    input_extra: float = 0.10e-12    # TIA gate, switch and wiring capacitance on E
    rf: float = 200e3
    cf: float = 50e-15
    tia_pole_hz: float = 60e6        # OTA closed-loop pole beyond Rf Cf
    tia_noise: float = 0.5e-12       # A/rtHz at N, Rf included
    # VGA and quantizer
    vga_gain: float = 2.0
    vga_gbw_hz: float = 400e6        # one-pole VGA: bandwidth is GBW over gain
    quantizer_lsb: float = 0.05
    loop_delay: float = 1.5e-9       # clock edge to DAC step
    # DAC
    span: float = 0.14               # VREFP - VREFN at this TGC step
    rm_noise_on: float = 1.0
    temperature: float = 300.15

    @property
    def c_total(self):
        return self.cp + self.cref + self.input_extra

    def full_scale(self):
        """Source amplitude of 0 dBFS: half the DAC span through Cref against Cp."""
        return self.span / 2 * self.cref / (self.cref + self.cp)

    def feedthrough_per_lsb(self):
        """Positive path: one DAC LSB at E, through the TIA follower and VGA, in quantizer LSBs."""
        return self.span / (LEVELS - 1) * self.cref / self.c_total * self.vga_gain / self.quantizer_lsb


def state_matrices(loop):
    """x = [i_m, q_m, v_e, x_f, v_tia, v_vga]; inputs u = [v_source, i_noise]."""
    leak = 1 - loop.cc_residual / loop.c_total
    w_tia = 2 * math.pi * loop.tia_pole_hz
    w_vga = 2 * math.pi * loop.vga_gbw_hz / loop.vga_gain
    a = np.zeros((6, 6))
    b = np.zeros((6, 2))

    # motional arm
    a[0, 0] = -loop.rm / loop.lm
    a[0, 1] = -1 / (loop.cm * loop.lm)
    a[0, 2] = 1 / loop.lm
    b[0, 0] = -1 / loop.lm
    a[1, 0] = 1

    # node E between DAC steps
    a[2, 0] = -1 / loop.c_total

    # Rf || Cf carries the motional current and the bridge residual
    a[3, 0] = leak / loop.cf
    a[3, 3] = -1 / (loop.rf * loop.cf)
    b[3, 1] = 1 / loop.cf

    # TIA output follows E minus the drop on Zf, with the OTA pole
    a[4, 2] = w_tia
    a[4, 3] = -w_tia
    a[4, 4] = -w_tia

    # VGA
    a[5, 4] = w_vga * loop.vga_gain
    a[5, 5] = -w_vga
    return a, b


def discretize(a, b, step):
    n, m = b.shape
    block = np.zeros((n + m, n + m))
    block[:n, :n] = a
    block[:n, n:] = b
    full = expm(block * step)
    return full[:n, :n], full[:n, n:]


def quantize(voltage, loop):
    thresholds = (np.arange(1, LEVELS) - LEVELS / 2) * loop.quantizer_lsb
    return int(np.searchsorted(thresholds, voltage))


def simulate(loop, source, clocks, seed=1):
    """Run the loop for a number of clocks; source(t) is the acoustic source in volts."""
    step = 1 / CLOCK_HZ / SUBSTEPS
    a, b = state_matrices(loop)
    ad, bd = discretize(a, b, step)
    delay_steps = int(round(loop.loop_delay / step))
    rng = np.random.default_rng(seed)
    steps = clocks * SUBSTEPS
    times = np.arange(steps) * step
    rm_noise = rng.standard_normal(steps) * math.sqrt(4 * BOLTZMANN * loop.temperature * loop.rm / (2 * step)) \
        * loop.rm_noise_on
    tia_noise = rng.standard_normal(steps) * loop.tia_noise / math.sqrt(2 * step)
    drive = np.stack([source(times) + rm_noise, tia_noise], axis=1)
    jump_e = loop.cref / loop.c_total
    jump_f = loop.cc_residual / loop.cf

    state = np.zeros(6)
    code = LEVELS // 2
    pending = None
    codes = np.empty(clocks, dtype=int)
    dac_unit = loop.span / (LEVELS - 1)
    for k in range(steps):
        if k % SUBSTEPS == 0:
            new_code = quantize(state[5], loop)
            codes[k // SUBSTEPS] = new_code
            pending = (k + delay_steps, new_code)
        if pending is not None and k == pending[0]:
            step_e = jump_e * dac_unit * (pending[1] - code)
            state[2] += step_e
            state[3] += jump_f * step_e
            code = pending[1]
            pending = None
        state = ad @ state + bd @ drive[k]
    return codes


def code_signal(codes):
    return (2 * codes - (LEVELS - 1)) / (LEVELS - 1)


def in_band_snr(codes, tone_hz):
    """In-band SNR in dB from a Blackman-Harris spectrum of the code."""
    y = code_signal(codes)
    y = y - y.mean()
    n = len(y)
    window = np.blackman(n)
    spectrum = np.abs(np.fft.rfft(y * window)) ** 2
    freqs = np.fft.rfftfreq(n, 1 / CLOCK_HZ)
    band = (freqs >= BAND_HZ[0]) & (freqs <= BAND_HZ[1])
    tone_bin = int(round(tone_hz / CLOCK_HZ * n))
    signal = np.zeros_like(band)
    signal[max(tone_bin - 4, 0):tone_bin + 5] = True
    noise = spectrum[band & ~signal].sum()
    return 10 * math.log10(spectrum[signal].sum() / noise)


def tone_dbfs(codes, tone_hz, last):
    """Amplitude of the tone fitted over the last samples, in dBFS."""
    y = code_signal(codes[-last:])
    t = np.arange(last) / CLOCK_HZ
    basis = np.column_stack([np.cos(2 * np.pi * tone_hz * t), np.sin(2 * np.pi * tone_hz * t), np.ones(last)])
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return 20 * math.log10(math.hypot(coefficients[0], coefficients[1]))


def sine(amplitude, frequency, start=0.0, stop=math.inf):
    def source(t):
        gate = (t >= start) & (t < stop)
        return amplitude * np.sin(2 * np.pi * frequency * (t - start)) * gate
    return source


# corners: Rf and MIM move with the kit's res and cap corners; the element is the bench's
CORNERS = {
    "tt": dict(),
    "ss_cold": dict(rf_scale=1.11, cap_scale=1.16, tia_scale=0.7, vga_scale=0.7, temperature=253.15, delay_scale=1.4),
    "ff_hot": dict(rf_scale=0.87, cap_scale=0.86, tia_scale=1.2, vga_scale=1.2, temperature=358.15, delay_scale=0.8),
}


def at_corner(loop, corner, cp_scale=1.0):
    c = CORNERS[corner]
    cap = c.get("cap_scale", 1.0)
    return replace(
        loop,
        cp=loop.cp * cp_scale,
        cref=loop.cref * cap,
        cf=loop.cf * cap,
        rf=loop.rf * c.get("rf_scale", 1.0),
        tia_pole_hz=loop.tia_pole_hz * c.get("tia_scale", 1.0),
        vga_gbw_hz=loop.vga_gbw_hz * c.get("vga_scale", 1.0),
        loop_delay=loop.loop_delay * c.get("delay_scale", 1.0),
        temperature=c.get("temperature", loop.temperature),
    )


def tgc_step(loop, step, s0):
    """TGC step k: VGA gain 2^k, DAC span S0 / 2^k."""
    return replace(loop, vga_gain=2.0 ** step, span=s0 / 2 ** step)


def burst_figure(loop):
    """The transistor burst: 1.5 us at -6 dBFS and 5 MHz, tone fitted over the last 0.6 us."""
    clocks = int(1.5e-6 * CLOCK_HZ)
    codes = simulate(loop, sine(loop.full_scale() / 2, 5e6), clocks)
    return tone_dbfs(codes, 5e6, int(0.6e-6 * CLOCK_HZ))


def snr_figure(loop, tone_hz, record=16384, seed=1):
    settle = 2000
    codes = simulate(loop, sine(loop.full_scale() / 2, tone_hz), record + settle, seed)
    return in_band_snr(codes[settle:], tone_hz)


# a tone near 5 MHz that is no simple fraction of the clock (409 is prime)
INCOMMENSURATE_TONE_HZ = CLOCK_HZ * 409 / 16384


def rail_share(loop, tone_hz, clocks=8000, seed=2):
    """Share of clocks at the end codes, and SNR, for a -6 dBFS tone: a runaway loop sits at the rails."""
    codes = simulate(loop, sine(loop.full_scale() / 2, tone_hz), clocks, seed)[2000:]
    return np.mean((codes == 0) | (codes == LEVELS - 1)), in_band_snr(codes, tone_hz)


def settings_table(base, s0):
    """Every TGC step at every corner and Cp scale, with the incommensurate tone."""
    print(f"{'step':>4} {'corner':>8} {'Cp':>4} {'feed/LSB':>8} {'rails %':>7} {'SNR dB':>6}")
    for step in range(4):
        for corner in CORNERS:
            for cp_scale in (0.7, 1.0, 1.3):
                loop = at_corner(tgc_step(base, step, s0), corner, cp_scale)
                rails, snr = rail_share(loop, INCOMMENSURATE_TONE_HZ)
                print(f"{step:4d} {corner:>8} {cp_scale:4.1f} {loop.feedthrough_per_lsb():8.2f} "
                      f"{100 * rails:7.2f} {snr:6.1f}")


def noise_breakdown(base, s0):
    """SNR at typical with each noise source alone, incommensurate tone."""
    loop = at_corner(tgc_step(base, 1, s0), "tt")
    cases = {
        "all": loop,
        "quantization only": replace(loop, rm_noise_on=0.0, tia_noise=0.0),
        "Rm only removed": replace(loop, rm_noise_on=0.0),
        "TIA only removed": replace(loop, tia_noise=0.0),
    }
    for name, case in cases.items():
        print(f"{name:>20}: {snr_figure(case, INCOMMENSURATE_TONE_HZ):5.1f} dB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--s0", type=float, nargs="*", default=[0.28, 0.32, 0.36])
    parser.add_argument("--cref", type=float, nargs="*", default=[0.7e-12, 1.4e-12])
    parser.add_argument("--rf", type=float, default=200e3)
    parser.add_argument("--quick", action="store_true", help="typical corner only")
    parser.add_argument("--vga-gbw", type=float, default=400e6)
    parser.add_argument("--settings", action="store_true", help="every TGC step, corner and Cp scale")
    parser.add_argument("--breakdown", action="store_true", help="SNR with each noise source removed")
    args = parser.parse_args()
    if args.settings or args.breakdown:
        base = Loop(cref=args.cref[0], rf=args.rf, vga_gbw_hz=args.vga_gbw)
        if args.breakdown:
            noise_breakdown(base, args.s0[0])
        if args.settings:
            settings_table(base, args.s0[0])
        return
    corners = ["tt"] if args.quick else list(CORNERS)

    print(f"{'Cref pF':>7} {'S0 V':>5} {'corner':>8} {'feed/LSB':>8} {'burst dBFS':>10} "
          f"{'SNR 5 MHz':>9} {'SNR 4.99 MHz':>12}")
    for cref in args.cref:
        for s0 in args.s0:
            base = Loop(cref=cref, rf=args.rf, vga_gbw_hz=args.vga_gbw)
            for corner in corners:
                loop = at_corner(tgc_step(base, 1, s0), corner)
                worst_feed = at_corner(tgc_step(base, 1, s0), corner, cp_scale=0.7).feedthrough_per_lsb()
                print(f"{cref * 1e12:7.2f} {s0:5.2f} {corner:>8} {worst_feed:8.2f} {burst_figure(loop):10.2f} "
                      f"{snr_figure(loop, 5e6):9.1f} {snr_figure(loop, INCOMMENSURATE_TONE_HZ):12.1f}")


if __name__ == "__main__":
    main()
