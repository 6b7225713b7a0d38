# ---------------------------------------------------------------------------
# test_model.py  known-answer tests of the model parameter extraction
# ---------------------------------------------------------------------------
import os

import numpy as np
import pytest

from meas.model import (band_edges, cubic_coefficient, input_capacitances, ladder_ratio,
                        line_capacitance, log_values, one_pole, swing, switch_resistance,
                        transconductance)
from meas.spectrum import hd3_dbc
from meas.waves import MeasurementError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# log values
def test_log_values_known():
    values = log_values(case("model_values.log"), ["vg1p_0", "is1p_0", "rvg1"])
    assert values == {"vg1p_0": 0.4, "is1p_0": 5e-6, "rvg1": pytest.approx(1456.4361748)}


def test_log_values_missing():
    with pytest.raises(MeasurementError):
        log_values(case("model_values.log"), ["vg1p_1"])


def test_log_values_garbled():
    with pytest.raises(MeasurementError):
        log_values(case("model_values_garbled.log"), ["is1p_0"])


def test_log_values_changed_value():
    # a failed meas keeps its old value: two different prints must not pass
    with pytest.raises(MeasurementError):
        log_values(case("model_values_garbled.log"), ["rvg1"])


# ladder
def test_ladder_ratio_known():
    # R1 = 1, R2 = 3 between 1.0 V and 0.0 V: tap at 0.75 V
    assert ladder_ratio(1.0, 0.75, 0.0) == pytest.approx(3.0)
    assert ladder_ratio(0.0, 0.25, 1.0) == pytest.approx(3.0)


def test_ladder_ratio_outside():
    with pytest.raises(MeasurementError):
        ladder_ratio(1.0, 1.2, 0.0)


def test_switch_resistance_known():
    # 20 k string, ratio 15: R1 = 1.25 k, R2 = 18.75 k, R1 || R2 = 1171.875 ohm
    assert switch_resistance(1171.875 + 340.0, 20e3, 15.0) == pytest.approx(340.0)
    with pytest.raises(MeasurementError):
        switch_resistance(1000.0, 20e3, 15.0)


# op-amp
def test_one_pole_known():
    freq, wave = read_wrdata(os.path.join(CASES, "model_opamp_ac.wrdata"), ["re", "im"])
    a0, gbw = one_pole(freq, wave["re"] + 1j * wave["im"], 1e6)
    assert a0 == pytest.approx(1000, rel=1e-6)
    assert gbw == pytest.approx(300e6, rel=1e-3)


def test_one_pole_inverted():
    freq, wave = read_wrdata(os.path.join(CASES, "model_opamp_ac.wrdata"), ["re", "im"])
    with pytest.raises(MeasurementError):
        one_pole(freq, -(wave["re"] + 1j * wave["im"]), 1e6)


def test_one_pole_outside_sweep():
    freq, wave = read_wrdata(os.path.join(CASES, "model_opamp_ac.wrdata"), ["re", "im"])
    with pytest.raises(MeasurementError):
        one_pole(freq, wave["re"] + 1j * wave["im"], 1e10)


def test_cubic_coefficient_round_trip():
    # y = x - k3*x^3 with k3 = 0.1 /V^2 and X = 0.3 V, through the project's HD3 code
    t = np.linspace(0, 4e-6, 20001)
    x = 0.3 * np.sin(2 * np.pi * 1e6 * t)
    hd3, fundamental = hd3_dbc(t, x - 0.1 * x ** 3, 1e6, 0, 4e-6)
    assert cubic_coefficient(hd3, fundamental) == pytest.approx(0.1, rel=1e-3)


def test_cubic_coefficient_invalid():
    with pytest.raises(MeasurementError):
        cubic_coefficient(10.0, 0.3)
    with pytest.raises(MeasurementError):
        cubic_coefficient(-50.0, 0.0)


def test_swing_known():
    t = np.linspace(0, 3e-6, 3001)
    y = np.clip(5 * np.sin(2 * np.pi * 1e6 * t), -0.7, 0.7)
    assert swing(t, y, 2e-6) == pytest.approx(0.7)


def test_swing_lopsided():
    t = np.linspace(0, 3e-6, 3001)
    y = np.clip(5 * np.sin(2 * np.pi * 1e6 * t), -0.3, 0.7)
    with pytest.raises(MeasurementError):
        swing(t, y, 2e-6)


def test_input_capacitances_known():
    freq = np.logspace(6, 8, 21)
    gain = 1000 / (1 + 1j * freq / 3e5)
    v_in = np.full(freq.size, 0.5 + 0j)
    v_out = -gain * 0.5
    current = 2j * np.pi * freq * (160e-15 * v_in + 100e-15 * (v_in - v_out))
    cin, cf = input_capacitances(freq, current, v_in, v_out)
    assert cin == pytest.approx(160e-15, rel=1e-6)
    assert cf == pytest.approx(100e-15, rel=1e-6)


def test_input_capacitances_mismatched():
    with pytest.raises(MeasurementError):
        input_capacitances([1e6, 2e6], [1j, 1j, 1j], [1, 1], [0, 0])


# offset loop
def test_transconductance_known():
    vd, wave = read_wrdata(os.path.join(CASES, "model_gm_dc.wrdata"), ["idiff"])
    gm, vos, limit = transconductance(vd, wave["idiff"], 0.004)
    assert gm == pytest.approx(0.69e-3, rel=2e-3)
    assert vos == pytest.approx(1e-3, rel=2e-3)
    assert limit == pytest.approx(40e-6, rel=1e-2)


def test_transconductance_wrong_sign():
    vd, wave = read_wrdata(os.path.join(CASES, "model_gm_dc.wrdata"), ["idiff"])
    with pytest.raises(MeasurementError):
        transconductance(vd, -wave["idiff"], 0.004)


def test_transconductance_short_sweep():
    vd, wave = read_wrdata(os.path.join(CASES, "model_gm_dc.wrdata"), ["idiff"])
    keep = np.abs(vd) <= 0.003
    with pytest.raises(MeasurementError):
        transconductance(vd[keep], wave["idiff"][keep], 0.004)


def ladder_y21(resistance, capacitance, sections, freq):
    """Transfer admittance of a lumped RC line, far end at AC ground."""
    w = 2 * np.pi * freq
    chain = np.eye(2, dtype=complex)
    for k in range(sections):
        if k:
            chain = chain @ np.array([[1, 0], [1j * w * capacitance / sections, 1]])
        chain = chain @ np.array([[1, resistance / sections], [0, 1]])
    return 1 / chain[0, 1]


def test_line_capacitance_known():
    y21 = ladder_y21(8.6e6, 0.26e-12, 8, 1e3)
    resistance, capacitance = line_capacitance(1e3, y21, 8)
    assert resistance == pytest.approx(8.6e6, rel=1e-4)
    assert capacitance == pytest.approx(0.26e-12, rel=1e-3)


def test_line_capacitance_sign():
    with pytest.raises(MeasurementError):
        line_capacitance(1e3, np.conj(ladder_y21(8.6e6, 0.26e-12, 8, 1e3)), 8)


def test_line_capacitance_too_fast():
    with pytest.raises(MeasurementError):
        line_capacitance(1e6, ladder_y21(8.6e6, 0.26e-12, 8, 1e6), 8)


# response
def test_band_edges_known():
    freq = np.logspace(1, 9, 321)
    s = 2j * np.pi * freq
    response = s / (s + 2 * np.pi * 1e4) / (1 + s / (2 * np.pi * 1e7)) * 250
    mag = 20 * np.log10(np.abs(response))
    lower, upper = band_edges(freq, mag, 20 * np.log10(250))
    assert lower == pytest.approx(1e4, rel=0.01)
    assert upper == pytest.approx(1e7, rel=0.01)


def test_band_edges_open():
    freq = np.logspace(1, 9, 81)
    with pytest.raises(MeasurementError):
        band_edges(freq, np.zeros(freq.size), 0.0)
