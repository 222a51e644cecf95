"""LEF abstract tests"""
import os

from layout import lef

SPICE = os.path.join(os.path.dirname(__file__), "cases", "lef_tiny.spice")


def write(gds, tmp_path, capsys):
    out = tmp_path / "lef_tiny.lef"
    status = lef.main([str(gds), SPICE, str(out)])
    text = out.read_text() if out.exists() else ""
    return status, text, capsys.readouterr().err


def pin(text, name):
    return text[text.index(f"  PIN {name}\n"):text.index(f"  END {name}\n")]


def test_size_origin_and_pins(tiny_gds, tmp_path, capsys):
    print("lef: tiny cell, pins and size", flush=True)
    status, text, _ = write(tiny_gds(), tmp_path, capsys)
    assert status == 0
    assert "  CLASS BLOCK ;" in text
    assert "  ORIGIN 1 1 ;" in text and "  SIZE 9 BY 11 ;" in text
    en = pin(text, "EN")
    assert "DIRECTION INPUT ;" in en and "USE SIGNAL ;" in en
    assert "LAYER Metal2 ;\n        RECT 0 0 1 0.5 ;" in en
    assert "USE POWER ;" in pin(text, "VDD") and "USE GROUND ;" in pin(text, "VSS")
    assert "DIRECTION INOUT ;" in pin(text, "RF")
    assert "RECT 2 2 4 4 ;" in pin(text, "RF")
    assert text.index("PIN EN") < text.index("PIN RF") < text.index("PIN VDD") < text.index("PIN VSS")


def test_other_metal_under_obs(tiny_gds, tmp_path, capsys):
    print("lef: tiny cell, obstructions", flush=True)
    status, text, _ = write(tiny_gds(), tmp_path, capsys)
    assert status == 0
    obs = text[text.index("  OBS\n"):text.index("END lef_tiny")]
    assert "    LAYER Metal1 ;\n      RECT 6 1 7 5 ;" in obs
    assert "    LAYER TopMetal1 ;\n      RECT 4 2 8 4 ;" in obs
    assert "Metal2" not in obs and obs.count("RECT") == 2


def test_pin_with_no_label_fails(tiny_gds, tmp_path, capsys):
    print("lef: a pin shape with no label", flush=True)
    status, text, err = write(tiny_gds(unlabelled="RF"), tmp_path, capsys)
    assert status == 1 and text == ""
    assert "lef: lef_tiny: TopMetal1 pin shape at (2, 2) has no label" in err


def test_label_with_no_pin_fails(tiny_gds, tmp_path, capsys):
    print("lef: a label with no pin shape", flush=True)
    status, _, err = write(tiny_gds(label_only="VDD"), tmp_path, capsys)
    assert status == 1
    assert "label VDD on Metal1 at (0, 9) has no pin shape" in err


def test_port_missing_from_layout_fails(tiny_gds, tmp_path, capsys):
    print("lef: a schematic port with no label", flush=True)
    spice = tmp_path / "lef_tiny.spice"
    spice.write_text(".subckt lef_tiny EN RF VDD VSS\n+ MODE_Q w=1u\n.ends lef_tiny\n")
    assert lef.main([str(tiny_gds()), str(spice), str(tmp_path / "o.lef")]) == 1
    assert f"lef: lef_tiny: port MODE_Q of {spice} has no label" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    print("lef: a missing GDS", flush=True)
    status, _, err = write(tmp_path / "none" / "lef_tiny.gds", tmp_path, capsys)
    assert status == 1
    assert f"lef: no GDS {tmp_path / 'none' / 'lef_tiny.gds'}" in err
