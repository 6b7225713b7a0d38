# ---------------------------------------------------------------------------
# gain.py  gain steps, bandwidth and loop figures
# ---------------------------------------------------------------------------
import numpy as np

from .waves import MeasurementError


def step_error(gains_db, step_db=2.0):
    """Largest |G(k+1) - G(k) - step| over consecutive codes, and the worst step's index."""
    gains = np.asarray(gains_db, dtype=float)
    if gains.size < 2 or not np.all(np.isfinite(gains)):
        raise MeasurementError("need two or more finite gains")
    errors = np.abs(np.diff(gains) - step_db)
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst


def gain_error(gains_db, codes, step_db=2.0):
    """Largest |G(code) - step*code| and the code where it occurs."""
    gains, codes = np.asarray(gains_db, float), np.asarray(codes, float)
    if gains.size != codes.size or gains.size == 0 or not np.all(np.isfinite(gains)):
        raise MeasurementError("gains and codes do not pair up")
    errors = np.abs(gains - step_db * codes)
    worst = int(np.argmax(errors))
    return float(errors[worst]), int(codes[worst])


def upper_3db(freq, mag_db, ref_freq):
    """First frequency above ref_freq where the gain is 3 dB under its value at ref_freq."""
    freq, mag_db = np.asarray(freq, float), np.asarray(mag_db, float)
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must rise")
    ref = float(np.interp(np.log10(ref_freq), np.log10(freq), mag_db))
    above = freq >= ref_freq
    f, m = freq[above], mag_db[above] - (ref - 3.0)
    below = np.nonzero(m < 0)[0]
    if below.size == 0:
        raise MeasurementError("gain never falls 3 dB inside the sweep")
    k = below[0]
    if k == 0:
        return float(f[0])
    lf = np.log10(f[k - 1]) + (0 - m[k - 1]) / (m[k] - m[k - 1]) * (np.log10(f[k]) - np.log10(f[k - 1]))
    return float(10 ** lf)


def lower_3db(freq, mag_db, ref_freq):
    """Highest frequency below ref_freq where the gain is 3 dB under its value at ref_freq."""
    freq, mag_db = np.asarray(freq, float), np.asarray(mag_db, float)
    if freq.size < 2 or freq.size != mag_db.size or not np.all(np.isfinite(mag_db)):
        raise MeasurementError("gains and frequencies do not pair up")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must rise")
    ref = float(np.interp(np.log10(ref_freq), np.log10(freq), mag_db))
    below = freq <= ref_freq
    f, m = freq[below][::-1], mag_db[below][::-1] - (ref - 3.0)
    under = np.nonzero(m < 0)[0]
    if under.size == 0:
        raise MeasurementError("gain never falls 3 dB below the reference frequency")
    k = under[0]
    if k == 0:
        return float(f[0])
    lf = np.log10(f[k - 1]) + (0 - m[k - 1]) / (m[k] - m[k - 1]) * (np.log10(f[k]) - np.log10(f[k - 1]))
    return float(10 ** lf)


def phase_margin(freq, loop, unstable_open=False):
    """Phase margin in degrees of a complex loop gain T(f) of a negative-feedback loop (1 + T).

    T must be positive real at the lowest frequency. Returns (pm_deg, unity_freq); the
    first fall of |T| through 1 counts.

    With unstable_open, T may instead start negative real with |T| > 1: the opened system
    then holds a positive loop of its own, one right-half-plane pole, and the closed loop
    is stable when T at unity gain lies above -180 degrees, its phase unwrapped from
    -180 degrees at the lowest frequency (one counter-clockwise encirclement of -1).
    The margin is then the angle from -180 degrees at the unity crossing.
    """
    freq, loop = np.asarray(freq, float), np.asarray(loop, complex)
    if freq.size < 2 or freq.size != loop.size or not np.all(np.isfinite(loop)):
        raise MeasurementError("loop gain and frequencies do not pair up")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must rise")
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise MeasurementError("loop gain under 1 at the lowest frequency")
    start = 0.0
    if loop[0].real <= 0:
        if not unstable_open:
            raise MeasurementError("loop gain not positive at the lowest frequency: sign of the break")
        start = -180.0
    cross = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if cross.size == 0:
        raise MeasurementError("loop gain never falls to 1")
    k = cross[0]
    share = np.log10(mag[k]) / (np.log10(mag[k]) - np.log10(mag[k + 1]))
    fu = 10 ** (np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k])))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round((phase[0] - start) / 360.0)
    ph = phase[k] + share * (phase[k + 1] - phase[k])
    return float(180.0 + ph), float(fu)
