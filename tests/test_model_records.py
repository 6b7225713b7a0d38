# ---------------------------------------------------------------------------
# test_model_records.py  transistor HD3 read for the model records
# ---------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

from meas.waves import MeasurementError  # noqa: E402
from model_records import RecordError, fault_figures, transistor_hd3  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_transistor_hd3_known():
    found = transistor_hd3(os.path.join(CASES, "hd3_values.csv"))
    assert found == {"tt": -73.1, "slow_cold": -70.8, "fast_hot": -76.7}


def test_transistor_hd3_garbled():
    with pytest.raises(RecordError):
        transistor_hd3(os.path.join(CASES, "hd3_values_garbled.csv"))


def test_transistor_hd3_no_row():
    with pytest.raises(RecordError):
        transistor_hd3(os.path.join(CASES, "record_run", "spec", "values.csv"))


def test_transistor_hd3_missing(tmp_path):
    with pytest.raises(OSError):
        transistor_hd3(str(tmp_path / "values.csv"))


def test_fault_figures_known():
    found = fault_figures(os.path.join(CASES, "model_clean.log"),
                          os.path.join(CASES, "model_fault.log"))
    assert found["loop_gain1"] == (16.983, 8.594)
    assert found["model_fhp_slow_khz"] == (11.911, 6.42)


def test_fault_figures_missing_figure(tmp_path):
    log = tmp_path / "fault.log"
    log.write_text("gm1_ms = 0.35\n")
    with pytest.raises(MeasurementError):
        fault_figures(os.path.join(CASES, "model_clean.log"), str(log))
