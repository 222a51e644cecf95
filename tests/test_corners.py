"""Corner table tests"""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from doc import corners  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# Worst of a minimum, a maximum and a window, in both orders
@pytest.mark.parametrize("values", [[15.2, 13.9], [13.9, 15.2]])
def test_worst_of_minimum(values):
    assert corners.worst(values, 10.0, None) == 13.9


@pytest.mark.parametrize("values", [[-17.7, -12.9], [-12.9, -17.7]])
def test_worst_of_maximum(values):
    assert corners.worst(values, None, -8.0) == -12.9


@pytest.mark.parametrize("values", [[0.336, 0.369], [0.369, 0.336]])
def test_worst_of_window(values):
    assert corners.worst(values, 0.30, 0.37) == 0.369


def test_worst_past_limit():
    assert corners.worst([0.31, 0.38], 0.30, 0.37) == 0.38


# Table from the case files
def test_table():
    values = corners.read_values(os.path.join(CASES, "corners_values.csv"))
    rows = corners.read_rows(os.path.join(CASES, "corners_rows.toml"), CASES)
    text = corners.table(values, rows)
    print(text)
    assert "| s21_high | >= 10.0 dB | 15.2 |  | 13.9 |" in text
    assert "| s11 | <= -8.0 dB | -12.9 |  | -12.3 |" in text
    assert "| mode_ratio | 0.3 to 0.37  | 0.369 |  | 0.301 |" in text
    assert "sample" not in text


# Settings of an `at` row count at their corner, in both orders; samples stay out
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_at_settings_join_their_corner(order):
    pairs = [("tt lsup=0.5n", [1.0015]), ("tt lsup=2n", [0.9990])]
    by_where = dict(pairs[i] for i in order)
    by_where["tt sample 3"] = [0.5]
    by_where["ss_cold lsup=2n"] = [0.7]
    found = corners.at_corner(by_where, "tt")
    assert sorted(found) == [0.9990, 1.0015]
    assert corners.worst(found, 1.0, None) == 0.9990
    assert corners.at_corner(by_where, "ss_hot") == []


# Garbled and missing inputs fail
def test_garbled_value(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\ns21_high,tt,abc,dB,layout\n")
    with pytest.raises(ValueError):
        corners.read_values(str(bad))


def test_short_line(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\ns21_high,tt\n")
    with pytest.raises(ValueError):
        corners.read_values(str(bad))


def test_missing_file_exits_nonzero(tmp_path):
    script = os.path.join(os.path.dirname(CASES), "..", "doc", "corners.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "none.csv"),
                             os.path.join(CASES, "corners_rows.toml")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "corners:" in result.stderr
