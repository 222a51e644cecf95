# Kit access for the layout script
import os
import sys

import klayout.db as db

# Kit rules drawn to by construction (checked by the kit's DRC deck)
LU_B_TIE_UM = 20.0            # LU.b: N+ outside a well within 20 um of a substrate tie
M1_WIDE_UM = 0.30             # M1.e: Metal1 wider than this ...
M1_WIDE_SPACE_UM = 0.22       # ... is spaced by this over a parallel run above 1 um
MX_WIDE_UM = 0.39             # Mn.e: Metal2 to Metal5 wider than this ...
MX_WIDE_SPACE_UM = 0.24       # ... is spaced by this over a parallel run above 1 um
HUGE_WIDE_UM = 10.0           # M1.f, Mn.f: width and run both past 10 um ...
HUGE_WIDE_SPACE_UM = 0.60     # ... need this space
TM2_WIDE_UM = 5.0             # TM2.bR: TopMetal2 wider than 5 um over a run above 50 um ...
TM2_WIDE_SPACE_UM = 5.0       # ... needs 5 um

# GDS layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25


def load():
    """Load the kit's PCell library (SG13_dev) into this Python."""
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
    os.environ.setdefault("KLAYOUT_PATH", tech)
    sys.path[:0] = [os.path.join(tech, "python"),
                    os.path.join(tech, "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev did not load")


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def pcell(ly, name, **params):
    """One of the kit's PCells, parameters as strings ('2u')."""
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} {params} was not made")
    return cell


def layer(ly, name, datatype=None):
    number, dt = LAYERS[name]
    return ly.layer(number, dt if datatype is None else datatype)


def um(x):
    return int(round(x * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(db.CellInstArray(child.cell_index(),
                                 db.Trans(rotation, mirror, um(x), um(y))))


def port(cell, name, metal, x1, y1, x2, y2):
    """A port: a pin shape and a text label on a metal, in the top cell."""
    ly = cell.layout()
    cell.shapes(layer(ly, metal)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    cell.shapes(layer(ly, metal, PIN_DATATYPE)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    cell.shapes(layer(ly, metal, TEXT_DATATYPE)).insert(
        db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))
