# ---------------------------------------------------------------------------
# test_meas.py  known-answer tests of the measurement code
# ---------------------------------------------------------------------------
import os

import numpy as np
import pytest

from meas.waves import MeasurementError, figure, read_wrdata
from meas.spectrum import hd3_dbc, tone
from meas.timing import crossing, final_value, settle_time
from meas.gain import gain_error, phase_margin, step_error, upper_3db

CASES = os.path.join(os.path.dirname(__file__), "cases")


# wrdata files
def test_read_wrdata_ramp():
    x, v = read_wrdata(os.path.join(CASES, "ramp.wrdata"), ["a", "b"])
    assert x[-1] == pytest.approx(1e-6)
    assert v["a"][-1] == pytest.approx(0.1)
    assert v["b"][-1] == pytest.approx(-0.1)


def test_read_wrdata_missing():
    with pytest.raises(MeasurementError):
        read_wrdata(os.path.join(CASES, "absent.wrdata"), ["a"])


def test_read_wrdata_garbled():
    with pytest.raises(MeasurementError):
        read_wrdata(os.path.join(CASES, "garbled.wrdata"), ["a", "b"])


def test_read_wrdata_wrong_count():
    with pytest.raises(MeasurementError):
        read_wrdata(os.path.join(CASES, "ramp.wrdata"), ["a"])


def test_figure_line():
    assert figure("gain_db", 12.5) == "gain_db = 12.5"
    with pytest.raises(MeasurementError):
        figure("gain_db", float("nan"))


# spectra
def sine(amp1=0.3, amp3=0.003, drift=0.0):
    t = np.linspace(0, 4e-6, 40001)
    y = (amp1 * np.sin(2 * np.pi * 1e6 * t) + amp3 * np.sin(2 * np.pi * 3e6 * t)
         + drift * t / 4e-6)
    return t, y


def test_hd3_known():
    t, y = sine()
    hd3, fund = hd3_dbc(t, y, 1e6, 0, 4e-6)
    assert hd3 == pytest.approx(-40.0, abs=0.05)
    assert fund == pytest.approx(0.3, rel=1e-3)


def test_hd3_not_second():
    t = np.linspace(0, 4e-6, 40001)
    y = 0.3 * np.sin(2 * np.pi * 1e6 * t) + 0.03 * np.sin(2 * np.pi * 2e6 * t)
    assert hd3_dbc(t, y, 1e6, 0, 4e-6)[0] < -100


def test_tone_detrend_removes_drift():
    t, y = sine(amp3=0.0, drift=0.05)
    amp, mean = tone(t, y, 1e6, 0, 2e-6)
    assert abs(amp) == pytest.approx(0.3, rel=2e-3)
    assert mean == pytest.approx(0.0125, rel=0.02)


def test_tone_needs_whole_periods():
    t, y = sine()
    with pytest.raises(MeasurementError):
        tone(t, y, 1e6, 0, 1.5e-6)


def test_tone_window_outside_run():
    t, y = sine()
    with pytest.raises(MeasurementError):
        tone(t, y, 1e6, 3e-6, 5e-6)


# timing
def exponential(tau=1e-7, step=0.5):
    t = np.linspace(0, 2e-6, 20001)
    return t, step * (1 - np.exp(-np.maximum(t - 1e-7, 0) / tau))


def test_settle_time_exponential():
    t, y = exponential()
    # 0.5 * exp(-x/tau) = 0.02 at x = tau * ln(25)
    assert settle_time(t, y, 1e-7, 0.02, 0.5) == pytest.approx(1e-7 * np.log(25), rel=1e-3)


def test_settle_time_not_settled():
    t, y = exponential(tau=1e-5)
    with pytest.raises(MeasurementError):
        settle_time(t, y, 1e-7, 0.02, 0.5)


def test_final_value():
    t, y = exponential()
    assert final_value(t, y, 2e-7) == pytest.approx(0.5, rel=1e-4)


def test_crossing_edges():
    t = np.linspace(0, 1, 1001)
    y = np.sin(2 * np.pi * t)
    assert crossing(t, y, 0.5, rising=True) == pytest.approx(1 / 12, abs=1e-4)
    assert crossing(t, y, 0.5, rising=False) == pytest.approx(5 / 12, abs=1e-4)


# gains
def test_step_error_both_orders():
    gains = [0.0, 2.0, 4.25, 6.25, 8.0]
    assert step_error(gains) == (pytest.approx(0.25), 1)
    assert step_error(gains[::-1], step_db=-2.0)[0] == pytest.approx(0.25)
    assert step_error([0.0, 1.6, 3.6]) == (pytest.approx(0.4), 0)
    assert step_error([0.0, 2.0, 3.6]) == (pytest.approx(0.4), 1)


def test_step_error_garbled():
    with pytest.raises(MeasurementError):
        step_error([0.0, float("nan")])


def test_gain_error_worst_code():
    assert gain_error([0.1, 11.7, 48.2], [0, 6, 24]) == (pytest.approx(0.3), 6)
    assert gain_error([48.2, 11.9, 0.4], [24, 6, 0]) == (pytest.approx(0.4), 0)
    with pytest.raises(MeasurementError):
        gain_error([0.1, 2.0], [0])


def test_upper_3db_single_pole():
    f = np.logspace(3, 9, 601)
    mag = 20 * np.log10(np.abs(100 / (1 + 1j * f / 1e7)))
    assert upper_3db(f, mag, 1e3) == pytest.approx(1e7, rel=0.01)


def test_upper_3db_never():
    f = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError):
        upper_3db(f, np.zeros_like(f), 1e3)


def loop(p2=1e7):
    f = np.logspace(3, 10, 2001)
    s = 2j * np.pi * f
    return f, 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_two_poles():
    f, t = loop()
    pm, fu = phase_margin(f, t)
    expected = 180 - np.degrees(np.arctan(fu / 1e4) + np.arctan(fu / 1e7))
    assert pm == pytest.approx(expected, abs=0.1)
    assert pm == pytest.approx(51.9, abs=0.2)
    assert fu == pytest.approx(7.86e6, rel=0.01)


def test_phase_margin_lower_with_closer_pole():
    assert phase_margin(*loop(3e6))[0] < phase_margin(*loop(3e7))[0]


def test_phase_margin_wrong_sign():
    f, t = loop()
    with pytest.raises(MeasurementError):
        phase_margin(f, -t)


def open_unstable_loop(p2=1e7):
    """T = -K/(1 - s/p1) / (1 + s/p2): an opened system with one right-half-plane pole."""
    f = np.logspace(3, 10, 2001)
    s = 2j * np.pi * f
    return f, -100 / ((1 - s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_open_unstable_known():
    f, t = open_unstable_loop()
    pm, fu = phase_margin(f, t, unstable_open=True)
    # phase of T: -180 + atan(f/p1) - atan(f/p2)
    expected = np.degrees(np.arctan(fu / 1e5) - np.arctan(fu / 1e7))
    assert pm == pytest.approx(expected, abs=0.1)
    assert pm == pytest.approx(51.1, abs=0.3)
    assert fu == pytest.approx(7.86e6, rel=0.01)


def test_phase_margin_open_unstable_either_side_of_180():
    # a small imaginary part at the lowest frequency puts its phase on either side of 180
    f, t = open_unstable_loop()
    t = t.copy()
    t[0] = t[0].real - 0.5j
    low = phase_margin(f, t, unstable_open=True)[0]
    t[0] = t[0].real + 0.5j
    high = phase_margin(f, t, unstable_open=True)[0]
    assert low == pytest.approx(high, abs=0.01)
    assert low == pytest.approx(51.1, abs=0.3)


def test_phase_margin_open_unstable_lower_with_closer_pole():
    near = phase_margin(*open_unstable_loop(1e7), unstable_open=True)[0]
    far = phase_margin(*open_unstable_loop(4e7), unstable_open=True)[0]
    assert near < far


def test_phase_margin_open_unstable_refused_by_default():
    f, t = open_unstable_loop()
    with pytest.raises(MeasurementError):
        phase_margin(f, t)


def test_phase_margin_open_unstable_under_one():
    f, t = open_unstable_loop()
    with pytest.raises(MeasurementError):
        phase_margin(f, t / 200, unstable_open=True)


def test_wrdata_single_point(tmp_path):
    path = tmp_path / "one.wrdata"
    path.write_text("1e6 2.5 1e6 -3\n")
    with pytest.raises(MeasurementError):
        read_wrdata(str(path), ["a", "b"])
    x, w = read_wrdata(str(path), ["a", "b"], min_rows=1)
    assert x[0] == 1e6 and w["a"][0] == 2.5 and w["b"][0] == -3
