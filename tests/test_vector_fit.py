import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import vector_fit  # noqa: E402

POLES = np.array([-2e6 + 2j * np.pi * 5e6, -2e6 - 2j * np.pi * 5e6, -2 * np.pi * 30e6])


def response(frequencies, poles, residues, constant):
    s = 2j * np.pi * frequencies
    return (residues[None, :] / (s[:, None] - poles[None, :])).sum(axis=1) + constant


def test_known_response_is_recovered():
    frequencies = np.logspace(5, 9, 200)
    residues = np.array([3e6 + 1e6j, 3e6 - 1e6j, 5e7])
    data = response(frequencies, POLES, residues, 0.1)
    poles, fitted_residues, constants = vector_fit.fit(frequencies, data, 3, iterations=10)
    assert np.sort_complex(poles) == pytest.approx(np.sort_complex(POLES), rel=1e-4)
    assert constants[0] == pytest.approx(0.1, abs=1e-6)
    fitted = vector_fit.evaluate(frequencies, poles, fitted_residues, constants)[:, 0]
    assert np.max(np.abs(fitted - data) / np.abs(data)) < 1e-6


def test_state_space_matches_the_fit():
    frequencies = np.logspace(5, 9, 50)
    residues = np.array([3e6 + 1e6j, 3e6 - 1e6j, 5e7])
    data = response(frequencies, POLES, residues, 0.0)
    poles, fitted_residues, constants = vector_fit.fit(frequencies, data, 3, iterations=10)
    a, b, c, d = vector_fit.state_space(poles, fitted_residues, constants)
    s = 2j * np.pi * frequencies[7]
    value = c @ np.linalg.solve(s * np.eye(len(a)) - a, b[:, 0]) + d[0]
    assert value == pytest.approx(data[7], rel=1e-6)


def test_garbled_response_fails():
    frequencies = np.logspace(5, 9, 50)
    with pytest.raises(ValueError):
        vector_fit.fit(frequencies, np.full(50, np.nan + 0j), 4)
    with pytest.raises(ValueError):
        vector_fit.fit(frequencies, np.ones(49), 4)
