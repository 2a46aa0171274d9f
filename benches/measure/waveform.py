"""Reading ngspice wrdata files and sampling logic levels."""
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A bench output is missing, garbled or cannot be measured."""


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the vector names of the header; every name in
    columns must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data under the vector names")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    if names[0].lower() == "time" and len(data) > 1:
        step = np.diff(data[:, 0])
        if np.any(step < 0):
            raise MeasurementError(f"{path}: time decreases")
        # ngspice can accept two timepoints closer than the eight digits that wrdata prints; the
        # earlier of two rows with the same printed time is dropped
        data = data[np.append(step > 0, True)]
    table = {name.lower(): data[:, i] for i, name in enumerate(names)}
    missing = [c for c in columns if c.lower() not in table]
    if missing:
        raise MeasurementError(f"{path}: missing vectors {missing}")
    return table


def sample(time, signal, instants):
    """Linear interpolation of signal at the given instants, all inside the record."""
    instants = np.asarray(instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("sampling instants outside the record")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    return np.interp(instants, time, signal)


def require_operating_point(folder):
    """Fail when ngspice found no DC operating point and fell back to a transient one.

    That fallback leaves slow nodes (pseudo-resistor gates, floating inputs) wherever a
    short transient put them, so every figure of the run would be suspect.
    """
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no simulator log")
    if "Transient op started" in log.read_text(errors="replace"):
        raise MeasurementError("the DC operating point failed and ngspice fell back to a transient one")
