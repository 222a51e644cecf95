"""Pin table tests"""
from doc import pins


def test_table_sorted_with_centres_and_size(tiny_gds, capsys):
    print("pins: tiny cell table", flush=True)
    assert pins.main([str(tiny_gds()), "lef_tiny"]) == 0
    out = capsys.readouterr().out
    lines = out[out.index("| pin |"):].splitlines()
    assert lines[0] == "| pin | metal | x (um) | y (um) | width x height (um) |"
    assert lines[2:6] == ["| EN | Metal2 | 1.5 | 1.25 | 1 x 0.5 |",
                          "| RF | TopMetal1 | 4 | 4 | 2 x 2 |",
                          "| VDD | Metal1 | 2.5 | 10.5 | 3 x 1 |",
                          "| VSS | Metal1 | 2 | 0.25 | 4 x 0.5 |"]
    assert "9 um wide and 11 um high, 99.0 um²" in lines[7]


def test_pin_with_no_label_fails(tiny_gds, capsys):
    print("pins: a pin shape with no label", flush=True)
    assert pins.main([str(tiny_gds(unlabelled="EN")), "lef_tiny"]) == 1
    assert "pins: lef_tiny: Metal2 pin shape at (0, 0) has no label" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    print("pins: a missing GDS", flush=True)
    assert pins.main([str(tmp_path / "none.gds"), "lef_tiny"]) == 1
    assert "pins: no GDS" in capsys.readouterr().err
