"""Mismatch statistics tests"""
import os

import pytest

from sweeps import mcstats

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_known_statistics():
    samples = mcstats.read_samples(os.path.join(CASES, "mc_values.csv"))
    assert samples["gain"] == [10.0, 14.0, 12.0]
    n, low, high, mean, sigma = mcstats.stats(samples["gain"])
    assert (n, low, high, mean) == (3, 10.0, 14.0, 12.0)
    assert sigma == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[0.29, 0.35, 0.38], [0.38, 0.35, 0.29]])
def test_misses_both_sides_both_orders(values):
    assert mcstats.misses(values, 0.30, 0.37) == 2
    assert mcstats.misses(values, None, 0.37) == 1
    assert mcstats.misses(values, 0.30, None) == 1


def test_table_rows(capsys):
    assert mcstats.main(["mcstats", os.path.join(CASES, "mc_values.csv"),
                         os.path.join(CASES, "mc_rows.toml")]) == 0
    out = capsys.readouterr().out
    assert "| gain (dB) | 3 | 10 | 14 | 12 | 2 | at least 11.0 | 1 |" in out
    assert "| ratio | 3 | 0.29 | 0.38 | 0.34 |" in out and "| 0.3 to 0.37 | 2 |" in out


def test_missing_file_fails(tmp_path):
    assert mcstats.main(["mcstats", str(tmp_path / "none.csv"), os.path.join(CASES, "mc_rows.toml")]) == 1


def test_garbled_value_fails(tmp_path):
    p = tmp_path / "v.csv"
    p.write_text("row,where,value,unit,netlist\ngain,tt sample 1,twelve,dB,extracted\n")
    assert mcstats.main(["mcstats", str(p), os.path.join(CASES, "mc_rows.toml")]) == 1


def test_short_line_fails(tmp_path):
    p = tmp_path / "v.csv"
    p.write_text("row,where,value,unit,netlist\ngain,tt sample 1\n")
    assert mcstats.main(["mcstats", str(p), os.path.join(CASES, "mc_rows.toml")]) == 1


def test_row_without_samples_fails(tmp_path):
    p = tmp_path / "v.csv"
    p.write_text("row,where,value,unit,netlist\ngain,tt sample 1,12,dB,extracted\n")
    assert mcstats.main(["mcstats", str(p), os.path.join(CASES, "mc_rows.toml")]) == 1
