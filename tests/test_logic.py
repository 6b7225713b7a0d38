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


def reset(name):
    return logic.parse_reset(logic.read_log(CASES / name))


# testbench
def test_bench_pass():
    failures, cases = bench("logic_bench_pass.log")
    assert failures == 0
    assert [name for name, _, _ in cases] == list(logic.BENCH_CASES)
    assert ("handover_skew", 76272, 0) in cases
    assert ("random", 127385, 0) in cases


def test_bench_fault_counted():
    failures, cases = bench("logic_bench_fault.log")
    assert failures == 5137
    failed = dict((name, failed) for name, _, failed in cases)
    assert failed["fast_window"] == 12
    assert failed["random"] == 3284
    assert failed["reset_codes"] == 0


@pytest.mark.parametrize("name", ["logic_bench_abandoned.log", "logic_bench_garbled.log",
                                  "logic_bench_mismatch.log", "logic_reset_pass.log"])
def test_bench_unusable(name):
    with pytest.raises(logic.ResultError):
        bench(name)


@pytest.mark.parametrize("name", ["logic_bench_old_cases.log", "logic_bench_no_skew.log"])
def test_bench_without_every_case(name):
    with pytest.raises(logic.ResultError, match="want"):
        bench(name)


def test_bench_cases_in_order():
    text = logic.read_log(CASES / "logic_bench_pass.log").splitlines()
    first = next(i for i, line in enumerate(text) if line.startswith("case release "))
    text[first], text[first + 1] = text[first + 1], text[first]
    with pytest.raises(logic.ResultError):
        logic.parse_bench("\n".join(text))


def test_bench_missing():
    with pytest.raises(logic.ResultError):
        bench("logic_bench_none.log")


# reset test
def test_reset_pass_and_unknown():
    assert reset("logic_reset_pass.log") == 0
    assert reset("logic_reset_unknown.log") == 928


@pytest.mark.parametrize("name", ["logic_reset_empty.log", "logic_reset_mismatch.log",
                                  "logic_reset_no_phases.log", "logic_reset_no_release.log",
                                  "logic_bench_pass.log"])
def test_reset_unusable(name):
    with pytest.raises(logic.ResultError):
        reset(name)


def test_reset_unknown_counted_per_phase():
    text = logic.read_log(CASES / "logic_reset_unknown.log")
    text = text.replace("x_outputs = 928", "x_outputs = 184")
    with pytest.raises(logic.ResultError, match="unknowns add up"):
        logic.parse_reset(text)


# bench without its tools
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
