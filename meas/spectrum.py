# ---------------------------------------------------------------------------
# spectrum.py  single-bin DFT and harmonic distortion
# ---------------------------------------------------------------------------
import numpy as np

from .waves import MeasurementError


def resample(t, y, t0, t1, points):
    """Uniform samples of y on [t0, t1) by linear interpolation of a transient."""
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15 or t1 <= t0:
        raise MeasurementError(f"window {t0:g}..{t1:g} s outside the run {t[0]:g}..{t[-1]:g} s")
    grid = t0 + (t1 - t0) * np.arange(points) / points
    return grid, np.interp(grid, t, y)


def tone(t, y, freq, t0, t1, detrend=True, points=4096):
    """Complex amplitude (peak) of y at freq over [t0, t1), an integer number of periods.

    With detrend, a straight line is fitted together with the tone (least squares), so a
    slow drift of the DC level neither leaks into the bin nor takes part of the tone.
    Returns (amplitude, mean) where mean is the window's DC level.
    """
    periods = (t1 - t0) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"window of {periods:g} periods: use a whole number")
    grid, samples = resample(t, y, t0, t1, points)
    mean = float(np.mean(samples))
    phase = 2 * np.pi * freq * (grid - t0)
    if detrend:
        basis = np.column_stack([np.ones_like(grid), (grid - t0) / (t1 - t0),
                                 np.cos(phase), np.sin(phase)])
        coef = np.linalg.lstsq(basis, samples, rcond=None)[0]
        return complex(coef[2], -coef[3]), mean
    return 2.0 * np.mean((samples - mean) * np.exp(-1j * phase)), mean


def harmonics(t, y, freq, t0, t1, orders=(1, 2, 3), points=8192):
    """Peak amplitudes of the given harmonics over a whole number of periods."""
    return {n: abs(tone(t, y, n * freq, t0, t1, detrend=False, points=points)[0])
            for n in orders}


def hd3_dbc(t, y, freq, t0, t1):
    amps = harmonics(t, y, freq, t0, t1)
    if amps[1] <= 0:
        raise MeasurementError("no fundamental")
    return 20 * np.log10(max(amps[3], 1e-30) / amps[1]), amps[1]


def spectrum_dbc(t, y, freq, t0, t1, points=16384):
    """Amplitude spectrum in dB relative to the tone at freq, over a whole number of periods.

    Rectangular window: the tone and its harmonics fall on bins when the window holds a
    whole number of periods. Returns (frequencies, dBc).
    """
    periods = (t1 - t0) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"window of {periods:g} periods: use a whole number")
    _, samples = resample(t, y, t0, t1, points)
    amps = np.abs(np.fft.rfft(samples - np.mean(samples))) * 2 / points
    bins = np.arange(amps.size) / (t1 - t0)
    carrier = amps[int(round(periods))]
    if carrier <= 0:
        raise MeasurementError("no tone")
    return bins, 20 * np.log10(np.maximum(amps, 1e-30) / carrier)


def im3_dbc(t, y, f1, f2, t0, t1, points=16384):
    """Worse third-order product (2 f1 - f2 or 2 f2 - f1) against the weaker tone, in dBc."""
    if not 0 < f1 < f2:
        raise MeasurementError("tones must satisfy 0 < f1 < f2")
    amp = {f: abs(tone(t, y, f, t0, t1, detrend=False, points=points)[0])
           for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)}
    carrier = min(amp[f1], amp[f2])
    if carrier <= 0:
        raise MeasurementError("no tone")
    worst = max(amp[2 * f1 - f2], amp[2 * f2 - f1], 1e-30)
    return float(20 * np.log10(worst / carrier))
