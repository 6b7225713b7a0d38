# ---------------------------------------------------------------------------
# test_readme_table.py  hold-time table and marker replacement
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from readme_table import TableError, hold_times, replace_between  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_hold_time_is_the_shorter_figure():
    table = hold_times(os.path.join(CASES, "hold_values.csv"))
    assert table["tt"] == (402.5, 4.99, 4.99)
    assert table["fast_hot"] == (2.1, 4.5, 2.1)
    assert table["slow_cold"] == (30.0, 4.99, 4.99)


def test_hold_garbled_value_fails():
    with pytest.raises(TableError):
        hold_times(os.path.join(CASES, "hold_values_garbled.csv"))


def test_hold_corner_with_one_row_fails():
    with pytest.raises(TableError):
        hold_times(os.path.join(CASES, "hold_values_half.csv"))


def test_hold_missing_file_fails():
    with pytest.raises(OSError):
        hold_times(os.path.join(CASES, "no_such_values.csv"))


def test_replace_between_markers():
    text = "a\n<!-- hold begin -->\nold\n<!-- hold end -->\nb\n"
    assert replace_between(text, "hold", "new") == "a\n<!-- hold begin -->\nnew\n<!-- hold end -->\nb\n"


def test_replace_between_missing_marker_fails():
    with pytest.raises(TableError):
        replace_between("a\n<!-- hold begin -->\n", "hold", "new")
