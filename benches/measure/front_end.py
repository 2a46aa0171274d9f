"""The loop model's front end in the frequency domain: element, bridge, TIA and VGA, from its parameter
table, for comparison with AC runs of the whole modulator."""
import math
from pathlib import Path

import numpy as np

from .response import rational
from .transimpedance import follower, transimpedance
from .waveform import MeasurementError

# columns of a transfer table: mean DAC output, acoustic source and current into N to the quantizer
# input, and mean DAC output to E
COLUMNS = ("dac", "source", "current", "element")


def read_parameters(path):
    """The model's parameter file: one name and value a line, # for comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            name, value = words
            table[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: expected a name and a number") from None
    return table


def transfers(table, frequency, code, step, cp_scale=1.0, extra=0.0):
    """Model transfers at each frequency as columns in the order of COLUMNS.

    code is the Cc code, step the TGC setting 0..3, and extra a capacitance from N to ground (the
    calibration's fine residual adjustment): N then holds it against E's level, which lowers Cp - Cc by
    extra and adds it to the capacitance at N.
    """
    try:
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * math.pi * frequency
        arm = table["element_rm0"] + s * table["element_lm0"] + 1 / (s * table["element_cm0"])
        node = table["node_capacitance"] + (cp_scale - 1) * table["element_cp"]
        residual = table["residual_zero"] - code * table["cc_step"] + (cp_scale - 1) * table["element_cp"] - extra
        n_node = table["tia_node_zero"] + code * table["tia_node_step"] + extra
        tia = (table["rf"], table["cf"], n_node, table["tia_gain"], table["tia_bandwidth"], table["tia_pole"])
        vga = rational(frequency, table[f"vga_gain{step}"], [table[f"vga_zero{step}"]],
                       [table[f"vga_{order}{step}"] for order in ("first", "second", "third")])
        cref = table["cref"]
    except KeyError as missing:
        raise MeasurementError(f"the parameter table has no {missing}") from None
    if int(table.get("element_branches", 1)) != 1:
        raise MeasurementError("the comparison covers one motional arm")
    output_per_e = follower(frequency, *tia, residual, table["tia_input_pole"])
    output_per_current = -transimpedance(frequency, *tia)
    admittance = 1 / (s * arm)
    # E against the arm: V(E) (C_E + 1 / (s Z_m)) = Cref v_d + v_s / (s Z_m); the arm's current enters N
    e_per_dac = cref / (node + admittance)
    e_per_source = admittance / (node + admittance)
    dac = vga * (output_per_e * e_per_dac + output_per_current * e_per_dac / arm)
    source = vga * (output_per_e * e_per_source + output_per_current * (e_per_source - 1) / arm)
    return np.column_stack([dac, source, vga * output_per_current, e_per_dac])


def distance(frequency, model, measured, low, high):
    """Largest |model - measured| / |measured| between low and high, each column; and where it lies."""
    frequency = np.asarray(frequency, dtype=float)
    model, measured = np.asarray(model), np.asarray(measured)
    if model.shape != measured.shape or model.shape[0] != frequency.size:
        raise MeasurementError("model and measurement must share the frequency axis and the columns")
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 2 or np.any(measured[keep] == 0) or not np.all(np.isfinite(measured[keep])):
        raise MeasurementError("the band holds fewer than two usable points")
    error = np.abs(model[keep] - measured[keep]) / np.abs(measured[keep])
    if error.ndim == 1:
        error = error[:, None]
    worst = error.argmax(axis=0)
    return error.max(axis=0), frequency[keep][worst]
