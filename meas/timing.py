# ---------------------------------------------------------------------------
# timing.py  settling and start-up times from transients
# ---------------------------------------------------------------------------
import numpy as np

from .waves import MeasurementError


def settle_time(t, y, t0, tol, final, unsettled="fail"):
    """Time after t0 from which |y - final| stays within tol up to the end of the run.

    Returns 0 when y is within tol from t0 on. When y is outside tol at the end, the run
    fails, or with unsettled="whole" the figure is the whole time from t0 to the end.
    """
    if tol <= 0:
        raise MeasurementError("tolerance must be positive")
    after = t >= t0
    if not np.any(after):
        raise MeasurementError(f"t0 = {t0:g} s after the end of the run")
    if unsettled not in ("fail", "whole"):
        raise MeasurementError(f"unsettled={unsettled!r}: fail or whole")
    ta, err = t[after], np.abs(y[after] - final) > tol
    if err[-1]:
        if unsettled == "whole":
            return float(ta[-1] - t0)
        raise MeasurementError("not settled at the end of the run")
    if not np.any(err):
        return 0.0
    last = np.nonzero(err)[0][-1]
    # crossing back into the band, interpolated between the last sample outside and the next
    y0, y1 = abs(y[after][last] - final), abs(y[after][last + 1] - final)
    share = (y0 - tol) / (y0 - y1) if y0 != y1 else 1.0
    return float(ta[last] + share * (ta[last + 1] - ta[last]) - t0)


def final_value(t, y, span):
    """Mean of y over the last span seconds of the run."""
    if span <= 0 or t[-1] - t[0] < span:
        raise MeasurementError("span longer than the run")
    keep = t >= t[-1] - span
    return float(np.sum((y[keep][1:] + y[keep][:-1]) * np.diff(t[keep])) / 2 / (t[keep][-1] - t[keep][0]))


def crossing(t, y, level, rising=True):
    """First time y crosses level in the given direction (linear interpolation)."""
    sign = 1 if rising else -1
    above = sign * (y - level) >= 0
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    if hits.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    k = hits[0]
    return float(t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k]))
