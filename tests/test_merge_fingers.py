"""Finger merge tests"""
import os

import pytest

from layout import merge_fingers

CASE = os.path.join(os.path.dirname(__file__), "cases", "merge_fingers_in.spice")


def merged_lines(tmp_path):
    out = tmp_path / "out.spice"
    assert merge_fingers.main(["merge_fingers", CASE, str(out)]) == 0
    return out.read_text().splitlines()


def test_fingers_both_ways_merge_with_summed_areas(tmp_path):
    lines = merged_lines(tmp_path)
    first = [line for line in lines if line.startswith("X0 ")]
    assert len(first) == 1
    fields = dict(item.split("=") for item in first[0].split()[6:])
    assert first[0].split()[1:6] == ["D", "G", "S", "VSS", "sg13_lv_nmos"]
    assert fields["ng"] == "3" and float(fields["w"]) == pytest.approx(6e-6)
    # X1 is drawn source-for-drain: its as (0.4p) counts on D, its ad (0.6p) on S
    assert float(fields["ad"]) == pytest.approx(1.2e-12)
    assert float(fields["as"]) == pytest.approx(1.4e-12)
    assert float(fields["pd"]) == pytest.approx(7.2e-6)
    assert float(fields["ps"]) == pytest.approx(8.4e-6)


def test_other_width_dummy_and_other_lines(tmp_path):
    lines = merged_lines(tmp_path)
    assert not any(line.startswith(("X1 ", "X2 ", "X3 ")) for line in lines)
    assert any(line.startswith("X4 ") and " ng=1 " in line for line in lines)
    assert "X5 D VSS S VSS rppd l=10u w=1u b=0" in lines
    assert "Cw0 D G 1.5e-15" in lines


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers", str(tmp_path / "none.spice"), str(tmp_path / "o")]) == 1


def test_garbled_transistor_fails(tmp_path):
    p = tmp_path / "in.spice"
    p.write_text(".subckt a D G S B\nX0 D G S B sg13_lv_nmos ad=0.4p pd=2.4u w=2u l=0.13u\n.ends a\n")
    assert merge_fingers.main(["merge_fingers", str(p), str(tmp_path / "o")]) == 1


def test_bad_number_fails(tmp_path):
    p = tmp_path / "in.spice"
    p.write_text(".subckt a D G S B\nX0 D G S B sg13_lv_nmos ad=big as=0.4p pd=2.4u ps=2.4u w=2u l=0.13u\n"
                 ".ends a\n")
    assert merge_fingers.main(["merge_fingers", str(p), str(tmp_path / "o")]) == 1
