# ---------------------------------------------------------------------------
# test_loops.py  double injection and the op-amp copy with its CMFB opened
# ---------------------------------------------------------------------------
import os

import numpy as np
import pytest

from meas.loops import double_injection, loop_gain, open_cmfb, subckt
from meas.waves import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def return_ratios(t, ratio):
    """Tv and Ti of a break with true loop gain t and driver-to-load impedance ratio."""
    return t * (1 + ratio) + ratio, t * (1 + 1 / ratio) + 1 / ratio


def test_double_injection_known():
    t = np.array([120 - 30j, 2.5 - 1.5j, -0.4 - 0.9j])
    tv, ti = return_ratios(t, np.array([0.3 + 0.1j, 2.0, 0.05 - 0.2j]))
    assert np.allclose(double_injection(tv, ti), t, rtol=1e-12)
    # a load much stiffer than the driver: Tv alone is far off, the pair is right
    tv, ti = return_ratios(t, 10.0)
    assert not np.allclose(tv, t, rtol=0.5)
    assert np.allclose(double_injection(tv, ti), t, rtol=1e-12)


def test_double_injection_bad_input():
    with pytest.raises(MeasurementError):
        double_injection(np.ones(3), np.ones(2))
    with pytest.raises(MeasurementError):
        double_injection(np.array([1.0, np.nan]), np.ones(2))


def test_open_cmfb_moves_the_right_gates():
    text, moved = open_cmfb(read("cmfb_opamp.spice"))
    assert moved == {"sense": 2, "sinks": 2}
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    assert lines[".subckt"][1] == "pga_opamp_cmx"
    assert lines["X1"][2] == "snsg" and lines["X2"][2] == "snsg"
    assert lines["X6"][2] == "vcmcg" and lines["X7"][2] == "vcmcg"
    # the mirror input and the reference side stay
    assert lines["X4"][2] == "vcmc" and lines["X5"][2] == "vcmc" and lines["X3"][2] == "VCM"
    assert lines["X8"][2] == "vbn"
    # wiring capacitance stays on the driver nets
    assert lines["Cw1"][1:3] == ["VSS", "sns"] and lines["Cw2"][1:3] == ["VSS", "vcmc"]
    # series source from driver to gates, current into the gates, inside the copy
    assert lines["vks"][1:3] == ["sns", "snsg"] and lines["iks"][1:3] == ["0", "snsg"]
    assert lines["vkc"][1:3] == ["vcmc", "vcmcg"] and lines["ikc"][1:3] == ["0", "vcmcg"]
    assert text.rstrip().splitlines()[-1].startswith(".ends")
    assert "subckt other" not in text


def test_open_cmfb_nothing_to_move():
    with pytest.raises(MeasurementError):
        open_cmfb(read("cmfb_opamp_no_sinks.spice"))


def test_subckt_missing_or_twice():
    with pytest.raises(MeasurementError):
        subckt(read("cmfb_opamp.spice"), "pga_gm")
    with pytest.raises(MeasurementError):
        subckt(read("cmfb_opamp.spice") * 2, "pga_opamp")
    with pytest.raises(MeasurementError):
        subckt(".subckt pga_opamp A B\nR1 A B 1k\n", "pga_opamp")


def write_ratio(path, freq, ratio):
    rows = np.column_stack([freq, ratio.real, freq, ratio.imag])
    np.savetxt(path, rows)


def test_loop_gain_from_files(tmp_path):
    freq = np.logspace(3, 9, 25)
    t = 500 / (1 + 1j * freq / 1e5) / (1 + 1j * freq / 1e8)
    tv, ti = return_ratios(t, 0.7 + 0.2j)
    write_ratio(tmp_path / "cm_v.wrdata", freq, tv)
    write_ratio(tmp_path / "cm_i.wrdata", freq, ti)
    f, got = loop_gain(str(tmp_path), "cm")
    assert np.allclose(f, freq) and np.allclose(got, t, rtol=1e-6)


def test_loop_gain_missing_or_garbled(tmp_path):
    freq = np.logspace(3, 9, 25)
    write_ratio(tmp_path / "cm_v.wrdata", freq, np.ones(25) + 0j)
    with pytest.raises(MeasurementError):
        loop_gain(str(tmp_path), "cm")
    (tmp_path / "cm_i.wrdata").write_text("1e3 2.0 1e3\n")
    with pytest.raises(MeasurementError):
        loop_gain(str(tmp_path), "cm")
    write_ratio(tmp_path / "cm_i.wrdata", freq * 1.01, np.ones(25) + 0j)
    with pytest.raises(MeasurementError):
        loop_gain(str(tmp_path), "cm")
