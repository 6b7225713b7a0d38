# ---------------------------------------------------------------------------
# test_record_doc.py  records of signoff sim runs
# ---------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import record_doc  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(tmp_path, folder, status=1, log=None):
    out = tmp_path / "record.md"
    log = log or CASES / folder / "run.log"
    code = record_doc.main(["--config", str(CASES / "record_config.toml"), "--title", "Trial",
                            "--command", "make trial", "--date", "2026-01-01",
                            "--out", str(out), f"{CASES / folder}:{status}:{log}"])
    return code, out.read_text() if out.exists() else ""


def test_figures_by_corner(tmp_path):
    code, text = run(tmp_path, "record_run")
    assert code == 0
    header = next(line for line in text.splitlines() if line.startswith("| Row | Limit"))
    columns = [cell.strip() for cell in header.strip("|").split("|")]
    row = next(line for line in text.splitlines() if line.startswith("| opamp_pm |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[columns.index("sf")] == "79.95"
    assert cells[columns.index("fast_hot_low")] == "46.5"
    assert cells[columns.index("Limit")] == "at least 50"
    bias = next(line for line in text.splitlines() if line.startswith("| bias_accuracy |"))
    assert "at most 5" in bias and "2.182" in bias


def test_corners_listed_only_when_used(tmp_path):
    _, text = run(tmp_path, "record_run")
    assert "| fast_hot_low | ff | 1.08 | 85 | bcs | bcs |" in text
    assert "| sf | sf | 1.2 | 27 | typical | typical |" in text
    assert "unused" not in text


def test_status_and_failures(tmp_path):
    _, text = run(tmp_path, "record_run", status=1)
    assert "exit status 1" in text
    assert "row opamp_pm, missed on the schematic" in text
    assert "missed on the schematic |" in text
    _, clean = run(tmp_path, "record_run", status=0)
    assert "every row met" in clean


def test_garbled_value_fails(tmp_path):
    code, _ = run(tmp_path, "record_garbled")
    assert code == 1


def test_missing_inputs_fail(tmp_path):
    assert run(tmp_path, "no_such_run")[0] == 1
    assert run(tmp_path, "record_run", log=tmp_path / "absent.log")[0] == 1
    out = tmp_path / "bad.md"
    assert record_doc.main(["--config", str(CASES / "record_config.toml"), "--title", "T",
                            "--command", "c", "--out", str(out),
                            f"{CASES / 'record_run'}:x:log"]) == 1
