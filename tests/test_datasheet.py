# Datasheet generator
import pytest

from doc import datasheet


def test_net_caps_known_answer(tmp_path):
    print("datasheet: net capacitance with f, p and bare units")
    path = tmp_path / "die.spice"
    path.write_text(".subckt die A B VSS\nC0 A VSS 1.5f\nC1 A B 2e-15\nC2 B VSS 0.001p\nX1 A B nfet\n.ends\n")
    caps = datasheet.net_caps(str(path))
    assert caps["a"] == pytest.approx(3.5e-15)
    assert caps["b"] == pytest.approx(3.0e-15)
    assert caps["vss"] == pytest.approx(2.5e-15)


def test_net_caps_garbled_or_missing(tmp_path):
    print("datasheet: a garbled capacitor or a missing netlist fails")
    path = tmp_path / "die.spice"
    path.write_text("C0 A VSS 1.5q\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.net_caps(str(path))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.net_caps(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_either_order(order):
    print("datasheet: the tightest row, rows in both orders")
    rows = [{"name": "gain", "min": 6.0}, {"name": "match", "max": -8.0}][::order]
    values = {"gain": {"tt": [9.0], "ss_cold": [6.3]}, "match": {"tt": [-9.0], "ff_cold": [-8.5]}}
    name, value, where, margin = datasheet.least_margin(values, rows)
    assert (name, value, where) == ("gain", 6.3, "ss_cold")
    assert margin == pytest.approx(0.3)


def test_least_margin_needs_a_row():
    print("datasheet: no row of the run fails")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_margin({"other": {"tt": [1.0]}}, [{"name": "gain", "min": 6.0}])


def test_missing_run_fails(tmp_path):
    print("datasheet: a run folder without reports fails")
    assert datasheet.main([str(tmp_path), "abc1234", "abc1234", "--out", str(tmp_path / "d.md")]) == 1
    assert not (tmp_path / "d.md").exists()


def test_mc_tables_known_answer():
    print("datasheet: both mismatch tables, spread and three-sigma power")
    tables = datasheet.mc_tables("tests/cases/mc_doc.md")
    assert tables["merged"]["mode_ratio"][3] == "0.3259"
    assert tables["fingers"]["s21_low"][3] == "5.9"
    assert datasheet.spread(tables["merged"]["core_high"]) == "3.0%"
    assert datasheet.spread(tables["fingers"]["core_low"]) == "4.0%"
    assert "9.60 mW at three sigma" in datasheet.spread_power(tables["merged"]["power_high_dc0"])
    assert "9.85 mW at three sigma" in datasheet.spread_power(tables["fingers"]["power_high_dc0"])


def test_mc_tables_garbled_or_missing(tmp_path):
    print("datasheet: a missing table, a missing row or a garbled row fails")
    text = open("tests/cases/mc_doc.md").read()
    for bad in (text.split("## Finger by finger")[0],
                text.replace("| core_low (mA) | 100 | 1.2 | 1.45 | 1.33 | 0.0532 | at least 0.0 | 0 |\n", ""),
                text.replace("| 0.3259 | 0.3576 |", "| 0.3259 |")):
        path = tmp_path / "mc.md"
        path.write_text(bad)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.mc_tables(str(path))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mc_tables(str(tmp_path / "none.md"))


def test_run_commit_from_header(tmp_path):
    print("datasheet: a sweep table's commit, and a header without one fails")
    assert datasheet.run_commit("tests/cases/mc_doc.md") == "abc1234"
    path = tmp_path / "mc.md"
    path.write_text("# Mismatch\n\nWritten by `make mc` on commit 0e8b2fb-dirty, on the extracted die.\n")
    assert datasheet.run_commit(str(path)) == "0e8b2fb-dirty"
    path.write_text("# Mismatch\n\nWritten by `make mc`, on the extracted die.\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_commit(str(path))
