# ---------------------------------------------------------------------------
# test_model_va.py  known answers of the compiled Verilog-A model
# ---------------------------------------------------------------------------
import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# near-ideal blocks, so each test sees only the quantity it checks
BASE = {"rt1": 20e3, "rt2": 40e3, "ron1": 1e-3, "ron2": 1e-3,
        "a0_1": 1e7, "a0_2": 1e7, "gbw1": 1e13, "gbw2": 1e13, "a3_1": 0, "a3_2": 0,
        "vos1": 0, "vos2": 0, "cf1": 0, "cf2": 0, "cvg1": 0, "cvg2": 0, "gvg1": 0, "gvg2": 0,
        "gm1": 0.69e-3, "gm2": 0.345e-3, "imax1": 1, "imax2": 1, "vosgm1": 0, "vosgm2": 0,
        "cgm": 0, "r3s": 8.6e6, "r3f": 80e3, "c3": 0, "c0": 20e-12,
        "vswing1": 10, "vswing2": 10, "rout": 0.1, "vcm_share": 1 / 3, "rvcm": 1e3,
        "gleak": 1e-13}
G24 = 10 ** (24 / 20)
OMEGA0_SLOW = 1 / (2 * 8.6e6 * 20e-12)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is needed for the model tests"
    path = tmp_path_factory.mktemp("osdi") / "driftcancel.osdi"
    done = subprocess.run([openvaf, str(ROOT / "model" / "driftcancel.va"), "-o", str(path)],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and path.exists(), done.stdout + done.stderr
    return path


def simulate(osdi, folder, params, analysis, code=24, fast=False, vd=0.0):
    """The model between ideal sources at VCM +- vd/2; returns the ngspice log."""
    assert shutil.which("ngspice"), "ngspice is needed for the model tests"
    items = " ".join(f"{name}={value:.12g}" for name, value in {**BASE, **params}.items())
    pins = "\n".join(f"vg{k} GAIN{k} 0 " + ("1.2" if (code >> k) & 1 else "0")
                     for k in range(4, -1, -1))
    deck = f"""model known answer
vdd  VDD  0 1.2
vinp INP  0 dc {0.4 + vd / 2:.12g} ac 0.5
vinn INN  0 dc {0.4 - vd / 2:.12g} ac 0.5 180
{pins}
vfast FAST 0 {"1.2" if fast else "0"}
vhold HOLD 0 0
ndut VDD 0 INP INN OUTP OUTN VCM GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 FAST HOLD pga_model {items}
.model pga_model driftcancel
.control
pre_osdi {osdi}
set numdgt=12
{analysis}
.endc
.end
"""
    (folder / "model.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "error" not in log.lower(), log[-2000:]
    return log


def value(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert len(found) == 1, f"{name}: {found}"
    return float(found[0])


def sweep(folder):
    data = np.loadtxt(folder / "sweep.wrdata", ndmin=2)
    return data[:, 0], 20 * np.log10(data[:, 1])


SWEEP = """ac dec 100 10 10meg
let mag = abs((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
wrdata sweep.wrdata mag"""


def loop_gain(gm, rt, ratio):
    return gm * rt * ratio / (1 + ratio)


def test_dc_gain_divided_by_loop_gain(osdi, tmp_path):
    log = simulate(osdi, tmp_path, {}, "op\nlet vout = v(OUTP) - v(OUTN)\nprint vout", vd=1e-3)
    t1, t2 = loop_gain(0.69e-3, 20e3, G24), loop_gain(0.345e-3, 40e3, G24)
    assert value(log, "vout") == pytest.approx(1e-3 * G24 ** 2 / ((1 + t1) * (1 + t2)), rel=2e-3)


@pytest.mark.parametrize("vos", [1e-3, -1e-3])
def test_opamp_offset_divided_not_amplified(osdi, tmp_path, vos):
    # stage-1 op-amp offset: (1 + G)/(1 + T) at its output, then G/(1 + T) through stage 2
    log = simulate(osdi, tmp_path, {"vos1": vos}, "op\nlet vout = v(OUTP) - v(OUTN)\nprint vout")
    t1, t2 = loop_gain(0.69e-3, 20e3, G24), loop_gain(0.345e-3, 40e3, G24)
    expected = vos * (1 + G24) / (1 + t1) * G24 / (1 + t2)
    assert value(log, "vout") == pytest.approx(expected, rel=2e-3)


def corner_hz(omega0, loop):
    """-3 dB point under the passband of G(1 + s/w0)/(1 + T + s/w0)."""
    return omega0 * math.sqrt((1 + loop) ** 2 - 2) / (2 * math.pi)


@pytest.mark.parametrize("fast", [False, True])
def test_highpass_corner(osdi, tmp_path, fast):
    # code 12: stage 1 at 24 dB with its loop, stage 2 at 0 dB with its loop opened
    simulate(osdi, tmp_path, {"gm2": 1e-12}, SWEEP, code=12, fast=fast)
    freq, mag = sweep(tmp_path)
    r3 = 8.6e6 * 80e3 / (8.6e6 + 80e3) if fast else 8.6e6
    expected = corner_hz(1 / (2 * r3 * 20e-12), loop_gain(0.69e-3, 20e3, G24))
    level = mag[-1] - 3
    got = 10 ** np.interp(level, mag, np.log10(freq))
    assert got == pytest.approx(expected, rel=0.01)
    assert mag[0] == pytest.approx(mag[-1] - 20 * np.log10(1 + loop_gain(0.69e-3, 20e3, G24)),
                                   abs=0.05)


@pytest.mark.parametrize("a0, gbw", [(100.0, 1e13), (1e6, 50e6)])
def test_gain_at_1mhz_finite_opamp(osdi, tmp_path, a0, gbw):
    log = simulate(osdi, tmp_path, {"a0_1": a0, "a0_2": a0, "gbw1": gbw, "gbw2": gbw,
                                    "gm1": 1e-12, "gm2": 1e-12},
                   "ac lin 1 1meg 1meg\nlet g = abs((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))\n"
                   "let g_db = db(g)\nprint g_db")
    opamp = a0 / (1 + 1j * 1e6 * a0 / gbw)
    stage = G24 / (1 + (1 + G24) / opamp)
    assert value(log, "g_db") == pytest.approx(20 * np.log10(abs(stage) ** 2), abs=0.01)
