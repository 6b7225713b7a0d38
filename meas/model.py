# ---------------------------------------------------------------------------
# model.py  model parameters from block simulations
# ---------------------------------------------------------------------------
import math
import re

import numpy as np
from scipy.optimize import brentq

from .waves import MeasurementError

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def log_values(text, names):
    """{name: value} of the lines 'name = number' in an ngspice log; every name must be there.

    A name printed more than once must print the same value each time, so a failed
    meas that kept an older value cannot pass for a new one.
    """
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        found.setdefault(match[1].lower(), []).append(value)
    values = {}
    for name in names:
        seen = found.get(name.lower())
        if not seen:
            raise MeasurementError(f"{name}: not printed")
        if not all(np.isfinite(seen)) or len(set(seen)) > 1:
            raise MeasurementError(f"{name}: {seen} is not one finite value")
        values[name] = seen[0]
    return values


def ladder_ratio(v_in, v_tap, v_out):
    """R2/R1 of a tap from the string's end voltages and the tap's, the string unloaded."""
    ratio = (v_tap - v_out) / (v_in - v_tap)
    if not np.isfinite(ratio) or ratio <= 0 or not min(v_in, v_out) < v_tap < max(v_in, v_out):
        raise MeasurementError(f"tap at {v_tap:g} V is not between the ends "
                               f"{v_in:g} and {v_out:g} V")
    return float(ratio)


def one_pole(freq, gain, fit_freq):
    """DC gain and gain-bandwidth (Hz) of a single-pole fit to a complex open-loop sweep.

    A0 is |A| at the lowest frequency, which must lie on the flat part of the curve.
    The pole is placed so that |A| is exact at fit_freq:
    |A(f)| = A0 / sqrt(1 + (f/fp)^2), GBW = A0*fp.
    """
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.size < 3 or freq.size != gain.size or not np.all(np.isfinite(gain)):
        raise MeasurementError("open-loop sweep and frequencies do not pair up")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must rise")
    if not freq[0] < fit_freq <= freq[-1]:
        raise MeasurementError(f"fit frequency {fit_freq:g} Hz outside the sweep")
    mag = np.abs(gain)
    a0 = float(mag[0])
    if abs(mag[1] / mag[0] - 1) > 1e-3 or abs(np.angle(gain[0])) > 0.05:
        raise MeasurementError("the sweep starts above the dominant pole or with the wrong sign")
    at_fit = float(np.exp(np.interp(np.log(fit_freq), np.log(freq), np.log(mag))))
    if at_fit >= a0:
        raise MeasurementError("no roll-off at the fit frequency")
    pole = fit_freq / math.sqrt((a0 / at_fit) ** 2 - 1)
    return a0, a0 * pole


def cubic_coefficient(hd3_dbc, amplitude):
    """k3 of y = x - k3*x^3 that gives this HD3 at this output amplitude (peak).

    For x = X sin(wt): fundamental X - 3*k3*X^3/4 = Y and third k3*X^3/4 = h*Y,
    so X = Y*(1 + 3h) and k3 = 4h / (Y^2 (1 + 3h)^3).
    """
    if not np.isfinite(hd3_dbc) or hd3_dbc >= 0 or not amplitude > 0:
        raise MeasurementError(f"HD3 {hd3_dbc:g} dBc at {amplitude:g} V is no distortion figure")
    h = 10 ** (hd3_dbc / 20)
    return 4 * h / (amplitude ** 2 * (1 + 3 * h) ** 3)


def transconductance(vd, idiff, span):
    """Gm, input offset and current limit of a differential transconductor from a DC sweep.

    idiff is the OUTP sink current less the OUTN sink current, 2i, so Gm = d(idiff)/d(vd)
    by a straight-line fit over |vd| <= span; the offset is the input that nulls idiff,
    in the sense i = Gm/2 * (vd + vos); the limit is the imax of
    i = imax * tanh(Gm*vd / (2*imax)) that gives the mean |i| at the sweep's two ends.
    """
    vd, idiff = np.asarray(vd, float), np.asarray(idiff, float)
    if vd.size != idiff.size or not np.all(np.isfinite(idiff)):
        raise MeasurementError("sweep and currents do not pair up")
    near = np.abs(vd) <= span
    if np.count_nonzero(near) < 3:
        raise MeasurementError(f"fewer than three points within {span:g} V")
    slope, intercept = np.polyfit(vd[near], idiff[near], 1)
    if slope <= 0:
        raise MeasurementError("transconductance not positive: OUTP must sink for V(INP) > V(INN)")
    ends = [np.argmin(vd), np.argmax(vd)]
    if vd[ends[0]] >= -span or vd[ends[1]] <= span:
        raise MeasurementError("sweep does not reach past the linear span on both sides")
    reach = float(np.mean(np.abs(vd[ends] + intercept / slope)))
    current = float(np.mean(np.abs(idiff[ends])) / 2)
    linear = slope * reach / 2
    if not 0 < current < 0.99 * linear:
        raise MeasurementError("the current does not level off within the sweep")
    limit = brentq(lambda imax: imax * np.tanh(linear / imax) - current, current, 1e3 * linear)
    return float(slope), float(intercept / slope), float(limit)


def line_capacitance(freq, y21, sections):
    """Resistance and capacitance to ground of an RC line from its low-frequency y21.

    y21 is the current arriving at the far end, held at AC ground, per volt at the near
    end. For a line of equal sections, C/sections at each inner node and half that at the
    far end, y21 = (1 - j*w*k*R*C)/R to first order in w, with k = (n^2 - 1)/(6 n^2).
    """
    y21 = complex(y21)
    if not freq > 0 or sections < 1 or not np.isfinite(y21) or y21.real <= 0:
        raise MeasurementError(f"no line admittance: {y21} at {freq} Hz")
    resistance = 1 / y21.real
    k = (sections ** 2 - 1) / (6 * sections ** 2)
    if abs(y21.imag) * resistance > 0.05:
        raise MeasurementError("frequency too high for the first-order line formula")
    capacitance = -y21.imag / (2 * math.pi * freq * k) if k else 0.0
    if capacitance < 0:
        raise MeasurementError("line capacitance negative: sign of the current")
    return resistance, capacitance


def input_capacitances(freq, current, v_in, v_out):
    """Capacitance of an op-amp input to ground and to the opposite output, by least squares.

    current = j*w*(cin*v_in + cf*(v_in - v_out)) over the given points, all complex.
    """
    freq = np.asarray(freq, float)
    current, v_in, v_out = (np.asarray(x, complex) for x in (current, v_in, v_out))
    if freq.size < 2 or not freq.size == current.size == v_in.size == v_out.size:
        raise MeasurementError("need two or more points of equal length")
    z = current / (2j * np.pi * freq * v_in)
    u = 1 - v_out / v_in
    basis = np.vstack([np.column_stack([np.ones_like(freq), u.real]),
                       np.column_stack([np.zeros_like(freq), u.imag])])
    target = np.concatenate([z.real, z.imag])
    (cin, cf), *_ = np.linalg.lstsq(basis, target, rcond=None)
    if not np.all(np.isfinite([cin, cf])) or cf <= 0:
        raise MeasurementError(f"no lead capacitance found (cin {cin:g}, cf {cf:g})")
    return float(cin), float(cf)


def switch_resistance(resistance, string, ratio):
    """Tap switch Ron from the DC resistance seen at a virtual ground, less R1 || R2 of the tap."""
    r1 = string / (1 + ratio)
    ron = resistance - r1 * (string - r1) / string
    if not np.isfinite(ron) or ron <= 0:
        raise MeasurementError(f"{resistance:g} ohm at the virtual ground leaves no room "
                               "for the switch")
    return float(ron)


def band_edges(freq, mag_db, reference_db):
    """Lower and upper frequencies where a band-pass response falls 3 dB under reference_db.

    The search starts from the response's peak and takes the nearest crossing on each
    side, interpolated on a log frequency axis.
    """
    freq, mag_db = np.asarray(freq, float), np.asarray(mag_db, float)
    if freq.size < 3 or freq.size != mag_db.size or np.any(np.diff(freq) <= 0):
        raise MeasurementError("sweep and frequencies do not pair up")
    level = reference_db - 3
    peak = int(np.argmax(mag_db))
    low = np.nonzero(mag_db[:peak] < level)[0]
    high = np.nonzero(mag_db[peak:] < level)[0]
    if mag_db[peak] < level or low.size == 0 or high.size == 0:
        raise MeasurementError("the response does not fall 3 dB on both sides")
    k, j = low[-1], peak + high[0]
    lower = np.interp(level, mag_db[k:k + 2], np.log10(freq[k:k + 2]))
    upper = np.interp(-level, -mag_db[j - 1:j + 1], np.log10(freq[j - 1:j + 1]))
    return float(10 ** lower), float(10 ** upper)


def swing(t, y, t0):
    """Peak swing of a clipped differential output: half its peak-to-peak from t0 on.

    The two peaks must agree within 10 %, or the output is not clipping about its
    common mode.
    """
    t, y = np.asarray(t, float), np.asarray(y, float)
    after = t >= t0
    if np.count_nonzero(after) < 10:
        raise MeasurementError("too few points after t0")
    high, low = float(np.max(y[after])), float(np.min(y[after]))
    if not high > 0 > low or abs(high + low) > 0.1 * (high - low):
        raise MeasurementError(f"output from {low:g} to {high:g} V is not a symmetric clip")
    return (high - low) / 2
