"""Shared test fixtures"""
import klayout.db as db
import pytest

from layout import kit


@pytest.fixture
def tiny_gds(tmp_path):
    """Draw lef_tiny: four ports, a wire off the RF pin and one in a child cell moved by (1, 1)."""
    def draw(unlabelled=None, label_only=None):
        ly = kit.new_layout()
        top = ly.create_cell("lef_tiny")
        wire = ly.create_cell("wire")
        kit.box(wire, "Metal1", 5, 0, 6, 4)
        kit.place(top, wire, 1, 1)
        kit.box(top, "TopMetal1", 2, 2, 8, 4)
        for name, metal, corners in [("EN", "Metal2", (0, 0, 1, 0.5)), ("RF", "TopMetal1", (2, 2, 4, 4)),
                                     ("VDD", "Metal1", (0, 9, 3, 10)), ("VSS", "Metal1", (-1, -1, 3, -0.5))]:
            if name == unlabelled:
                kit.box(top, metal, *corners)
                top.shapes(kit.layer(ly, metal, kit.PIN_DATATYPE)).insert(
                    db.Box(*(kit.um(c) for c in corners)))
            elif name == label_only:
                kit.box(top, metal, *corners)
                top.shapes(kit.layer(ly, metal, kit.TEXT_DATATYPE)).insert(
                    db.Text(name, db.Trans(kit.um(corners[0]), kit.um(corners[1]))))
            else:
                kit.port(top, name, metal, *corners)
        path = tmp_path / "lef_tiny.gds"
        ly.write(str(path))
        return path
    return draw
