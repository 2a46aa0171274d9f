"""Rational fit of sampled frequency responses with shared poles (vector fitting)."""
import numpy as np


def _starting_poles(frequencies, order):
    omega = 2 * np.pi * np.logspace(np.log10(frequencies[0]), np.log10(frequencies[-1]), order // 2)
    poles = []
    for w in omega:
        poles += [complex(-w / 100, w), complex(-w / 100, -w)]
    if order % 2:
        poles.append(complex(-2 * np.pi * frequencies[-1], 0))
    return np.array(poles)


def _basis(s, poles):
    """Real basis: one column per real pole, two per complex pair (poles listed pair by pair)."""
    columns, kinds = [], []
    k = 0
    while k < len(poles):
        p = poles[k]
        if abs(p.imag) > 0:
            columns += [1 / (s - p) + 1 / (s - p.conjugate()), 1j / (s - p) - 1j / (s - p.conjugate())]
            kinds += ["re", "im"]
            k += 2
        else:
            columns.append(1 / (s - p.real))
            kinds.append("real")
            k += 1
    return np.column_stack(columns), kinds


def _relocate(poles, sigma_coefficients, kinds):
    n = len(kinds)
    a = np.zeros((n, n))
    b = np.zeros(n)
    k = 0
    while k < n:
        p = poles[k]
        if kinds[k] == "real":
            a[k, k] = p.real
            b[k] = 1
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[k:k + 2] = [2, 0]
            k += 2
    new = np.linalg.eigvals(a - np.outer(b, sigma_coefficients))
    new = np.where(new.real > 0, -new.real + 1j * new.imag, new)
    return _ordered(new)


def _ordered(poles):
    """Real poles first, then complex poles as (p, conj p) pairs."""
    real = sorted(p.real for p in poles if abs(p.imag) < 1e-6 * max(abs(p), 1))
    upper = sorted((p for p in poles if p.imag >= 1e-6 * max(abs(p), 1)), key=lambda p: p.imag)
    out = [complex(r, 0) for r in real]
    for p in upper:
        out += [p, p.conjugate()]
    return np.array(out)


def fit(frequencies, responses, order, iterations=10, weights=None):
    """Fit responses (points x outputs) at frequencies in Hz; returns poles, residues (outputs x poles), constants."""
    frequencies = np.asarray(frequencies, dtype=float)
    responses = np.asarray(responses, dtype=complex)
    if responses.ndim == 1:
        responses = responses[:, None]
    points, outputs = responses.shape
    if points != len(frequencies) or points < 2 * order or not np.all(np.isfinite(responses)):
        raise ValueError("the fit needs one finite response row per frequency, at least two per pole")
    if weights is None:
        # relative weighting, floored so that the far tail of a response does not rule the fit
        weights = 1 / np.maximum(np.abs(responses), 1e-3 * np.abs(responses).max(axis=0))
    s = 2j * np.pi * frequencies
    poles = _starting_poles(frequencies, order)
    for _ in range(iterations):
        phi, kinds = _basis(s, poles)
        n = phi.shape[1]
        rows = []
        rhs = []
        for m in range(outputs):
            w = weights[:, m:m + 1]
            block = np.zeros((points, outputs * (n + 1) + n), dtype=complex)
            block[:, m * (n + 1):m * (n + 1) + n] = phi * w
            block[:, m * (n + 1) + n] = w[:, 0]
            block[:, outputs * (n + 1):] = -phi * responses[:, m:m + 1] * w
            rows.append(block)
            rhs.append(responses[:, m] * w[:, 0])
        matrix = np.vstack(rows)
        vector = np.concatenate(rhs)
        matrix = np.vstack([matrix.real, matrix.imag])
        vector = np.concatenate([vector.real, vector.imag])
        scale = np.linalg.norm(matrix, axis=0)
        scale[scale == 0] = 1
        solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
        solution /= scale
        poles = _relocate(poles, solution[outputs * (n + 1):], kinds)
    return poles, *residues(frequencies, responses, poles, weights)


def residues(frequencies, responses, poles, weights):
    """Residues and constants for fixed poles, by weighted least squares."""
    s = 2j * np.pi * np.asarray(frequencies)
    phi, kinds = _basis(s, poles)
    n = phi.shape[1]
    outputs = responses.shape[1]
    result = np.zeros((outputs, len(poles)), dtype=complex)
    constants = np.zeros(outputs)
    for m in range(outputs):
        w = weights[:, m]
        matrix = np.column_stack([phi, np.ones(len(s))]) * w[:, None]
        matrix = np.vstack([matrix.real, matrix.imag])
        vector = responses[:, m] * w
        vector = np.concatenate([vector.real, vector.imag])
        scale = np.linalg.norm(matrix, axis=0)
        scale[scale == 0] = 1
        solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
        solution /= scale
        k = 0
        while k < n:
            if kinds[k] == "real":
                result[m, k] = solution[k]
                k += 1
            else:
                r = complex(solution[k], solution[k + 1])
                result[m, k], result[m, k + 1] = r, r.conjugate()
                k += 2
        constants[m] = solution[n]
    return result, constants


def evaluate(frequencies, poles, residue_rows, constants):
    s = 2j * np.pi * np.asarray(frequencies)[:, None]
    return np.stack([(r[None, :] / (s - poles[None, :])).sum(axis=1) + c for r, c in zip(residue_rows, constants)],
                    axis=1)


def state_space(poles, residue_rows, constants):
    """Real A, B (states x inputs), C and D of y = sum of inputs through their fitted responses."""
    n = len(poles)
    inputs = residue_rows.shape[0]
    a = np.zeros((n, n))
    b = np.zeros((n, inputs))
    c = np.zeros(n)
    k = 0
    while k < n:
        p = poles[k]
        if abs(p.imag) == 0:
            a[k, k] = p.real
            b[k] = residue_rows[:, k].real
            c[k] = 1
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[p.real, -p.imag], [p.imag, p.real]]
            b[k] = residue_rows[:, k].real
            b[k + 1] = residue_rows[:, k].imag
            c[k] = 2
            k += 2
    return a, b, c, np.asarray(constants, dtype=float)
