# ---------------------------------------------------------------------------
# test_records.py  known-answer tests of the model-record measures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas.gain import lower_3db
from meas.spectrum import im3_dbc, spectrum_dbc
from meas.waves import MeasurementError


def highpass(corner, f):
    s = 1j * f / corner
    return 20 * np.log10(np.abs(250 * s / (1 + s)))


def test_lower_3db_single_zero():
    f = np.logspace(1, 8, 701)
    assert lower_3db(f, highpass(1e4, f), 1e6) == pytest.approx(1e4, rel=0.01)


def test_lower_3db_tells_corners_apart():
    f = np.logspace(1, 8, 701)
    assert lower_3db(f, highpass(7e5, f), 1e7) == pytest.approx(7e5, rel=0.01)
    assert lower_3db(f, highpass(1e4, f), 1e7) < lower_3db(f, highpass(2e4, f), 1e7)


def test_lower_3db_flat_fails():
    f = np.logspace(1, 8, 71)
    with pytest.raises(MeasurementError):
        lower_3db(f, np.zeros_like(f), 1e6)


def test_lower_3db_garbled_fails():
    f = np.logspace(1, 8, 71)
    with pytest.raises(MeasurementError):
        lower_3db(f[::-1], highpass(1e4, f), 1e6)
    with pytest.raises(MeasurementError):
        lower_3db(f, highpass(1e4, f)[:-1], 1e6)


def two_tone(a1, a2, a_low, a_high):
    t = np.linspace(0, 110e-6, 220001)
    y = (a1 * np.sin(2 * np.pi * 0.9e6 * t) + a2 * np.sin(2 * np.pi * 1.1e6 * t)
         + a_low * np.sin(2 * np.pi * 0.7e6 * t) + a_high * np.sin(2 * np.pi * 1.3e6 * t))
    return t, y


def test_im3_known():
    t, y = two_tone(0.15, 0.15, 0.15e-3, 0.0)
    assert im3_dbc(t, y, 0.9e6, 1.1e6, 10e-6, 110e-6) == pytest.approx(-60, abs=0.1)


def test_im3_worse_product_either_side():
    t, y = two_tone(0.15, 0.15, 0.15e-4, 0.15e-3)
    low_first = im3_dbc(t, y, 0.9e6, 1.1e6, 10e-6, 110e-6)
    t, y = two_tone(0.15, 0.15, 0.15e-3, 0.15e-4)
    high_first = im3_dbc(t, y, 0.9e6, 1.1e6, 10e-6, 110e-6)
    assert low_first == pytest.approx(-60, abs=0.1)
    assert high_first == pytest.approx(-60, abs=0.1)


def test_im3_against_weaker_tone():
    t, y = two_tone(0.3, 0.15, 0.15e-3, 0.0)
    assert im3_dbc(t, y, 0.9e6, 1.1e6, 10e-6, 110e-6) == pytest.approx(-60, abs=0.1)


def test_im3_bad_tones():
    t, y = two_tone(0.15, 0.15, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        im3_dbc(t, y, 1.1e6, 0.9e6, 10e-6, 110e-6)


def test_spectrum_harmonic_level():
    t = np.linspace(0, 70e-6, 140001)
    y = 0.3 * np.sin(2 * np.pi * 1e6 * t) + 0.3e-3 * np.sin(2 * np.pi * 3e6 * t)
    f, dbc = spectrum_dbc(t, y, 1e6, 6e-6, 70e-6)
    assert dbc[np.argmin(np.abs(f - 1e6))] == pytest.approx(0, abs=1e-6)
    assert dbc[np.argmin(np.abs(f - 3e6))] == pytest.approx(-60, abs=0.1)
    assert dbc[np.argmin(np.abs(f - 2e6))] < -100


def test_spectrum_needs_whole_periods():
    t = np.linspace(0, 70e-6, 140001)
    y = np.sin(2 * np.pi * 1e6 * t)
    with pytest.raises(MeasurementError):
        spectrum_dbc(t, y, 1e6, 6e-6, 69.5e-6)
