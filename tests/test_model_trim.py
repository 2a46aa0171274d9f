from pathlib import Path

import numpy as np
import pytest

import model
from measure import transimpedance
from measure.waveform import MeasurementError

FREQUENCY = np.logspace(5, 9, 81)
CF = 50e-15
STEP = 50e-15
CREF = 0.7e-12
LOOP = dict(rf=100e3, dc_gain=80.0, bandwidth=0.95e9, pole=0.5e9, node=1.5e-12, input_pole=2e9,
            residual_zero=1.2e-12, step=STEP, node_capacitance=2.4e-12)
TRIM = dict(rf=1e8, dc_gain=140.0, bandwidth=1.5e9, pole=0.7e9, node=1.8e-12, input_pole=1.8e9,
            residual_zero=1.25e-12, step=48e-15, node_capacitance=2.43e-12)


def write(path, names, columns):
    rows = "\n".join(" ".join(f"{v:.12e}" for v in row) for row in np.column_stack(columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def sweeps(folder, code, a):
    """The follower and transimpedance files of one mode at one code, from the model's own equations."""
    node = a["node"] + code * STEP
    z = transimpedance.transimpedance(FREQUENCY, a["rf"], CF, node, a["dc_gain"], a["bandwidth"], a["pole"])
    out = transimpedance.follower(FREQUENCY, a["rf"], CF, node, a["dc_gain"], a["bandwidth"], a["pole"],
                                  a["residual_zero"] - code * a["step"], a["input_pole"])
    ve = np.full(FREQUENCY.size, CREF / a["node_capacitance"])
    return out, z, ve


def bridge_folder(root, code, trim=TRIM):
    folder = Path(root) / f"code{code}"
    folder.mkdir()
    for prefix, a in (("", LOOP), ("trim_", trim)):
        out, z, ve = sweeps(folder, code, a)
        write(folder / f"{prefix}residual.dat", ["frequency", "e_re", "e_im", "out_re", "out_im"],
              [FREQUENCY, ve, 0 * ve, out.real, out.imag])
        write(folder / f"{prefix}transimpedance.dat", ["frequency", "z_re", "z_im"], [FREQUENCY, z.real, z.imag])
    larger = CREF / (LOOP["node_capacitance"] + model.CP_STEP)
    write(folder / "larger_cp.dat", ["frequency", "e_re", "e_im"], [[1e6], [larger], [0.0]])
    return folder


def test_trim_figures_from_the_trim_sweeps(tmp_path):
    folders = [bridge_folder(tmp_path, code) for code in model.PROBE_CODES]
    table, errors = model.bridge_parameters(folders)
    assert table["trim_cc_step"] == pytest.approx(48e-15, rel=0.03)
    assert table["cc_step"] == pytest.approx(50e-15, rel=0.03)
    # the settled flip, Cp - Cc = Cf, lies where the sweeps put it
    flip = (table["trim_residual_zero"] - table["cf"]) / table["trim_cc_step"]
    assert flip == pytest.approx((1.25e-12 - CF) / 48e-15, abs=0.2)
    assert table["trim_node_capacitance"] == pytest.approx(2.43e-12, rel=1e-3)
    assert table["node_capacitance"] == pytest.approx(2.4e-12, rel=1e-3)
    assert table["tia_trim_bandwidth"] > table["tia_bandwidth"]
    assert errors["trim_fit"] < 0.05


def test_trim_residual_rising_with_the_code_fails(tmp_path):
    rising = dict(TRIM, step=-48e-15)
    folders = [bridge_folder(tmp_path, code, rising) for code in model.PROBE_CODES]
    with pytest.raises(MeasurementError):
        model.bridge_parameters(folders)


def test_missing_trim_sweep_fails(tmp_path):
    folders = [bridge_folder(tmp_path, code) for code in model.PROBE_CODES]
    (folders[1] / "trim_transimpedance.dat").unlink()
    with pytest.raises(MeasurementError):
        model.bridge_parameters(folders)


def test_garbled_trim_sweep_fails(tmp_path):
    folders = [bridge_folder(tmp_path, code) for code in model.PROBE_CODES]
    path = folders[0] / "trim_residual.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasurementError):
        model.bridge_parameters(folders)
