# ---------------------------------------------------------------------------
# test_model_records.py  transistor HD3 read for the model records
# ---------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from model_records import RecordError, transistor_hd3  # noqa: E402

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
