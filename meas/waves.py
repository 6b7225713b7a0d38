# ---------------------------------------------------------------------------
# waves.py  reading ngspice wrdata files
# ---------------------------------------------------------------------------
import os

import numpy as np


class MeasurementError(RuntimeError):
    """A bench result that cannot be measured: the run must fail."""


def read_wrdata(path, names, min_rows=2):
    """Read a wrdata file written as `wrdata FILE v1 v2 ...` with one x column per vector.

    Returns the common x axis and a dict name -> y column. ngspice writes the x axis
    before every vector, so a file for n vectors has 2n columns.
    """
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise MeasurementError(f"{path}: unreadable ({err})") from err
    if data.shape[0] < min_rows or data.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: expected {2 * len(names)} columns and at least {min_rows} rows, "
            f"got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    x = data[:, 0]
    for k in range(1, len(names)):
        if not np.allclose(data[:, 2 * k], x, rtol=0, atol=1e-15 + 1e-9 * np.abs(x).max()):
            raise MeasurementError(f"{path}: x axes of the vectors differ")
    if np.any(np.diff(x) < 0):
        raise MeasurementError(f"{path}: x axis not monotonic")
    return x, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def figure(name, value, digits=6):
    """One figure line as the sign-off tool reads it."""
    if value is None or not np.isfinite(value):
        raise MeasurementError(f"{name}: no finite value")
    return f"{name} = {value:.{digits}g}"
