# ---------------------------------------------------------------------------
# test_post.py  transient bench post scripts on synthetic runs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas.post import main

F = 1e6


def write(path, t, *columns):
    data = np.column_stack([c for y in columns for c in (t, y)])
    np.savetxt(path, data)


def figures(capsys):
    out = capsys.readouterr().out
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def test_opcheck(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n"
                                      "Note: Dynamic gmin stepping completed\n")
    assert main(["opcheck", str(tmp_path)]) == 0
    (tmp_path / "run.log").write_text("Warning: source stepping failed\n"
                                      "Note: Transient op started\n")
    assert main(["opcheck", str(tmp_path)]) == 1


def test_opcheck_missing_log(tmp_path):
    assert main(["opcheck", str(tmp_path)]) == 1


def test_hd3_known(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    t = np.linspace(0, 8e-6, 16001)
    out = 0.3 * np.sin(2 * np.pi * F * t) + 0.003 * np.sin(6 * np.pi * F * t)
    write(tmp_path / "hd3.wrdata", t, out, out / 250)
    assert main(["hd3", str(tmp_path)]) == 0
    got = figures(capsys)
    assert got["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert got["vout_ppd"] == pytest.approx(0.6, rel=1e-3)


def test_hd3_missing(tmp_path):
    (tmp_path / "run.log").write_text("\n")
    assert main(["hd3", str(tmp_path)]) == 1


def slots(gains_db, dc=(0.0, 0.0)):
    t = np.linspace(0, 20e-6, 40001)
    pins = 1e-3 * np.sin(2 * np.pi * F * t)
    out = np.where(t < 10e-6, 10 ** (gains_db[0] / 20) * pins + dc[0],
                   10 ** (gains_db[1] / 20) * pins + dc[1])
    return t, out, pins


@pytest.mark.parametrize("gains, worst", [((0.1, 24.4), 0.4), ((0.4, 24.1), 0.4)])
def test_function_worst_in_both_orders(tmp_path, capsys, gains, worst):
    t, out, pins = slots(gains, dc=(0.002, -0.05))
    write(tmp_path / "function.wrdata", t, out, pins)
    assert main(["function", str(tmp_path), "--codes", "0", "12",
                 "--windows", "6e-6", "16e-6"]) == 0
    got = figures(capsys)
    assert got["gain_err_db"] == pytest.approx(worst, abs=0.01)
    assert got["gain_c12_db"] == pytest.approx(gains[1], abs=0.01)
    assert got["handover_mv"] == pytest.approx(50, abs=0.5)


def test_function_inverted_gain_sign_is_still_magnitude(tmp_path, capsys):
    t, out, pins = slots((0.0, 24.0))
    write(tmp_path / "function.wrdata", t, -out, pins)
    assert main(["function", str(tmp_path), "--codes", "0", "12",
                 "--windows", "6e-6", "16e-6"]) == 0
    assert figures(capsys)["gain_err_db"] == pytest.approx(0.0, abs=0.01)


def test_function_window_count(tmp_path):
    t, out, pins = slots((0.0, 24.0))
    write(tmp_path / "function.wrdata", t, out, pins)
    assert main(["function", str(tmp_path), "--codes", "0", "12", "--windows", "6e-6"]) == 1


def test_function_garbled(tmp_path):
    (tmp_path / "function.wrdata").write_text("0 1 x\n")
    assert main(["function", str(tmp_path), "--codes", "0", "--windows", "0"]) == 1


def test_settle_known(tmp_path, capsys):
    t = np.linspace(0, 8e-6, 8001)
    final = 0.1
    out = np.where(t < 2e-6, 0.0, final + 0.5 * np.exp(-(t - 2e-6) / 0.5e-6))
    write(tmp_path / "settle.wrdata", t, out, np.full_like(t, 0.0105))
    assert main(["settle", str(tmp_path), "--t0", "2e-6"]) == 0
    got = figures(capsys)
    assert got["settle_us"] == pytest.approx(0.5 * np.log(25), rel=0.01)
    assert got["vin_pins_mv"] == pytest.approx(10.5, rel=1e-3)


def test_settle_never(tmp_path):
    t = np.linspace(0, 8e-6, 8001)
    out = 0.1 * np.sin(2 * np.pi * F * t)
    write(tmp_path / "settle.wrdata", t, out, out)
    assert main(["settle", str(tmp_path), "--t0", "2e-6"]) == 1


def write_startup(path, tau, cm_level=0.0, dm_level=0.0, late=None):
    """VDD ramps to 1.2 V in 10 us (90 % at 9 us); dm decays from 0.5 V with tau onto
    dm_level, cm sits at cm_level from VCM; with late, cm is 0.3 V off until that time."""
    t = np.linspace(0, 30e-6, 6001)
    vdd = np.minimum(t / 10e-6, 1.0) * 1.2
    dm = np.where(t < 9e-6, 0.5, dm_level + (0.5 - dm_level) * np.exp(-(t - 9e-6) / tau))
    cm = np.full_like(t, cm_level)
    if late is not None:
        cm = np.where(t < late, 0.3, cm)
    np.savetxt(path, np.column_stack([t, dm, t, cm, t, vdd]))


@pytest.mark.parametrize("taus", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_startup_worst_in_both_orders(tmp_path, capsys, taus):
    write_startup(tmp_path / "startup0.wrdata", taus[0])
    write_startup(tmp_path / "startup12.wrdata", taus[1])
    assert main(["startup", str(tmp_path)]) == 0
    got = figures(capsys)
    assert got["t_start_us"] == pytest.approx(2.0 * np.log(25), rel=0.01)


def test_startup_missing(tmp_path):
    write_startup(tmp_path / "startup0.wrdata", 1e-6)
    assert main(["startup", str(tmp_path)]) == 1


def test_startup_stuck_away_from_vcm_is_not_zero(tmp_path, capsys):
    # outputs settled on their own final values, but 0.4 V off VCM: the whole 21 us
    write_startup(tmp_path / "startup0.wrdata", 1e-6, cm_level=0.4)
    write_startup(tmp_path / "startup12.wrdata", 1e-6)
    assert main(["startup", str(tmp_path)]) == 0
    got = figures(capsys)
    assert got["t_start_c0_us"] == pytest.approx(21.0, rel=1e-3)
    assert got["t_start_us"] == pytest.approx(21.0, rel=1e-3)
    assert got["vocm_end_c0_mv"] == pytest.approx(400.0, rel=1e-3)


def test_startup_differential_offset_counts(tmp_path, capsys):
    # differential output settles at 30 mV, outside the 20 mV band around zero
    write_startup(tmp_path / "startup0.wrdata", 1e-6)
    write_startup(tmp_path / "startup12.wrdata", 1e-6, dm_level=0.03)
    assert main(["startup", str(tmp_path)]) == 0
    got = figures(capsys)
    assert got["t_start_c12_us"] == pytest.approx(21.0, rel=1e-3)
    assert got["t_start_c0_us"] == pytest.approx(1e6 * 1e-6 * np.log(25), rel=0.01)


@pytest.mark.parametrize("lates", [(15e-6, 12e-6), (12e-6, 15e-6)])
def test_startup_late_common_mode(tmp_path, capsys, lates):
    # common mode 0.3 V off VCM until 15 us: 6 us after VDD reached 90 %
    write_startup(tmp_path / "startup0.wrdata", 1e-6, late=lates[0])
    write_startup(tmp_path / "startup12.wrdata", 1e-6, late=lates[1])
    assert main(["startup", str(tmp_path)]) == 0
    assert figures(capsys)["t_start_us"] == pytest.approx(6.0, abs=0.01)


def test_startup_garbled(tmp_path):
    write_startup(tmp_path / "startup0.wrdata", 1e-6)
    (tmp_path / "startup12.wrdata").write_text("0 1 2\n1 nan\n")
    assert main(["startup", str(tmp_path)]) == 1
