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
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "nBuLay": (32, 0), "EXTBlock": (111, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# Cuts: size and array pitch
CUTS = {"Cont": (0.16, 0.36), "Via1": (0.19, 0.48), "Via2": (0.19, 0.48), "Via3": (0.19, 0.48),
        "Via4": (0.19, 0.48)}

# MOS PCell at L = 0.13 um: source/drain strip pitch, first strip and first gate from its origin
FINGER_PITCH = 0.51
STRIP_X0 = 0.15
GATE_X0 = 0.405

STDCELL_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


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


def snap(x, grid=0.005):
    """x on the drawing grid (5 nm, or a coarser one)."""
    return round(round(x / grid) * grid, 3)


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


def shape_boxes(cell, name):
    """Sorted boxes (dbu) of one layer in a cell and its children, texts left out."""
    ly = cell.layout()
    boxes = set()
    it = cell.begin_shapes_rec(layer(ly, name))
    while not it.at_end():
        if not it.shape().is_text():
            b = it.shape().bbox().transformed(it.trans())
            boxes.add((b.left, b.bottom, b.right, b.top))
        it.next()
    return sorted(boxes)


def columns(cell, name):
    """The x spans (um) of a layer's shapes in a PCell: its strips on Metal1, gates on GatPoly."""
    return sorted({(b[0] / 1000, b[2] / 1000) for b in shape_boxes(cell, name)})


def strip_x(x0, k):
    """Centre of strip k of an L = 0.13 um MOS PCell placed at x0."""
    return x0 + STRIP_X0 + FINGER_PITCH * k


def gate_x(x0, k):
    """Centre of gate k of an L = 0.13 um MOS PCell placed at x0."""
    return x0 + GATE_X0 + FINGER_PITCH * k


# Cuts and vias

def cut(cell, name, x, y):
    """One contact or via centred at (x, y), no metal."""
    half = CUTS[name][0] / 2
    box(cell, name, x - half, y - half, x + half, y + half)


def cut_array(cell, name, x1, y1, x2, y2, inset=0.05):
    """Fill a box with contacts or vias, centred, inset from its edges."""
    size, pitch = CUTS[name]
    x1, y1, x2, y2 = x1 + inset, y1 + inset, x2 - inset, y2 - inset
    nx = max(1, int((x2 - x1 - size) // pitch) + 1)
    ny = max(1, int((y2 - y1 - size) // pitch) + 1)
    sx = (x1 + x2 - (nx - 1) * pitch - size) / 2
    sy = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * pitch, sy + j * pitch
            box(cell, name, x, y, x + size, y + size)


def via1(cell, x, y):
    """Via1 with its Metal1 (end caps in y) and Metal2 (end caps in x) enclosures."""
    cut(cell, "Via1", x, y)
    box(cell, "Metal1", x - 0.105, y - 0.155, x + 0.105, y + 0.155)
    box(cell, "Metal2", x - 0.155, y - 0.13, x + 0.155, y + 0.13)


def via2(cell, x, y):
    """Via2 with its Metal2 (end caps in x) and Metal3 (end caps in y) enclosures."""
    cut(cell, "Via2", x, y)
    box(cell, "Metal2", x - 0.155, y - 0.13, x + 0.155, y + 0.13)
    box(cell, "Metal3", x - 0.15, y - 0.155, x + 0.15, y + 0.155)


def stack13(cell, x, y):
    """A lone stack from Metal1 to Metal3, its Metal2 large enough on its own."""
    via1(cell, x, y)
    via2(cell, x, y)
    box(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via_stack(ly, bottom, top, **counts):
    """The kit's via stack; its counts must be integers, so not through pcell."""
    params = {"b_layer": bottom, "t_layer": top}
    params.update(counts)
    return ly.create_cell("via_stack", "SG13_dev", params)


# Device wiring

def strip_pad(cell, x, y, vias=1):
    """Via1s up a source/drain strip from (x, y), 0.41 apart, on a widened Metal1 pad."""
    top = y + 0.41 * (vias - 1)
    box(cell, "Metal1", x - 0.125, y - 0.145, x + 0.125, top + 0.145)
    for index in range(vias):
        cut(cell, "Via1", x, y + 0.41 * index)


def gate_strap(cell, gates, y1, y2, bar=True):
    """Poly strap from y1 to y2 across gate centres, a contact on each, and a Metal1 bar.

    Returns the strap's x span.
    """
    x1, x2 = gates[0] - 0.165, gates[-1] + 0.165
    box(cell, "GatPoly", x1, y1, x2, y2)
    for g in gates:
        cut(cell, "Cont", g, (y1 + y2) / 2)
    if bar:
        box(cell, "Metal1", x1, y1 + 0.05, x2, y2 - 0.05)
    return x1, x2


def stdcell(ly, name):
    """A kit standard cell read from its GDS, without its labels."""
    source = db.Layout()
    source.read(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELL_GDS))
    if ly.has_cell(name):
        return ly.cell(name)
    cell = ly.create_cell(name)
    cell.copy_tree(source.cell(name))
    # Drop its texts: two instances would otherwise give two nets the same names
    for index in ly.layer_indexes():
        texts = [s for s in cell.shapes(index).each() if s.is_text()]
        for s in texts:
            cell.shapes(index).erase(s)
    return cell
