import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.offset import falling_edge, window_mean, worst
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
POST = Path(__file__).resolve().parents[1] / "benches" / "offset_post.py"


def test_falling_edge_interpolates_half_level():
    time = np.array([0, 150e-9, 151e-9, 300e-9])
    level = np.array([1.8, 1.8, 0.0, 0.0])
    assert falling_edge(time, level) == pytest.approx(150.5e-9, abs=1e-13)


def test_rising_line_is_refused():
    time = np.array([0, 150e-9, 151e-9, 300e-9])
    with pytest.raises(MeasurementError):
        falling_edge(time, np.array([0.0, 0.0, 1.8, 1.8]))


def test_line_that_never_falls_is_refused():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        falling_edge(time, np.full_like(time, 1.8))


def test_mean_removes_whole_periods_of_ringing():
    time = np.linspace(0, 4e-6, 40001)
    signal = 3e-3 + 20e-3 * np.sin(2 * np.pi * 5e6 * time)
    assert window_mean(time, signal, 1e-6, 2e-6) == pytest.approx(3e-3, abs=1e-6)


def test_mean_of_ramp_is_its_midpoint():
    time = np.array([0.0, 10e-6])
    signal = np.array([0.0, 10e-3])
    assert window_mean(time, signal, 2e-6, 4e-6) == pytest.approx(3e-3, rel=1e-9)


def test_window_outside_record_is_refused():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasurementError):
        window_mean(time, np.zeros_like(time), 9e-6, 11e-6)
    with pytest.raises(MeasurementError):
        window_mean(time, np.zeros_like(time), 4e-6, 4e-6)


def test_worst_keeps_sign_in_both_orders():
    assert worst(3.0, -5.0) == -5.0
    assert worst(-5.0, 3.0) == -5.0
    assert worst(-2.0, 4.0) == 4.0
    assert worst(4.0, -2.0) == 4.0


def run_post(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "offset.dat")
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env["PYTHONPATH"] = str(POST.parent)
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=env)


def test_post_on_known_line(tmp_path):
    result = run_post(tmp_path, "offset_line.dat")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["offset_rst_mv"]) == pytest.approx(2.0, abs=1e-3)
    assert float(figures["offset_hold_mv"]) == pytest.approx(-3.0, abs=1e-3)
    assert float(figures["offset_mv"]) == pytest.approx(-3.0, abs=1e-3)


def test_post_fails_on_garbled_record(tmp_path):
    result = run_post(tmp_path, "offset_garbled.dat")
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_post_fails_without_record(tmp_path):
    result = run_post(tmp_path, None)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
