# ---------------------------------------------------------------------------
# test_logic.py  result parsing of the sequencer testbenches
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def bench(name):
    return logic.parse_bench(logic.read_log(CASES / name))


def test_bench_pass():
    failures, cases = bench("logic_bench_pass.log")
    assert failures == 0
    assert len(cases) == 12
    assert ("random", 174791, 0) in cases


def test_bench_fault_counted():
    failures, cases = bench("logic_bench_fault.log")
    assert failures == 2055
    assert dict((name, failed) for name, _, failed in cases)["fast_window"] == 12


@pytest.mark.parametrize("name", ["logic_bench_abandoned.log", "logic_bench_garbled.log",
                                  "logic_bench_mismatch.log", "logic_reset_pass.log"])
def test_bench_unusable(name):
    with pytest.raises(logic.ResultError):
        bench(name)


def test_bench_missing():
    with pytest.raises(logic.ResultError):
        bench("logic_bench_none.log")


def test_reset_pass_and_unknown():
    assert logic.parse_reset(logic.read_log(CASES / "logic_reset_pass.log")) == 0
    assert logic.parse_reset(logic.read_log(CASES / "logic_reset_unknown.log")) == 897


@pytest.mark.parametrize("name", ["logic_reset_empty.log", "logic_bench_pass.log"])
def test_reset_unusable(name):
    with pytest.raises(logic.ResultError):
        logic.parse_reset(logic.read_log(CASES / name))


def test_no_figure_without_rtl(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic.py", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""


def test_no_figure_without_icarus(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic.py", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""
