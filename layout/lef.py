#!/usr/bin/env python3
# LEF abstract of a drawn cell
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# Routing layers: the kit's technology LEF names and their GDS layers
METALS = {name: kit.LAYERS[name][0] for name in
          ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}

# Pin direction and use; any other pin is INOUT SIGNAL
DIRECTIONS = {"EN": "INPUT", "ENB": "INPUT", "FC": "INPUT", "FCB": "INPUT", "MODE_Q": "INPUT",
              "BIAS_OK": "OUTPUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


class AbstractError(Exception):
    pass


def um(value):
    """A length in dbu as LEF microns."""
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def read_cell(gds, name):
    """The layout of a GDS and its cell NAME (the cell lives only as long as its layout)."""
    if not os.path.isfile(gds):
        raise AbstractError(f"no GDS {gds}")
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(name)
    if cell is None:
        raise AbstractError(f"{gds} has no cell {name}")
    if ly.dbu != 0.001:
        raise AbstractError(f"{gds}: database unit {ly.dbu} um, not 0.001")
    return ly, cell


def subckt_ports(spice, name):
    """The ports of .subckt NAME, in order, continuation lines joined."""
    if not os.path.isfile(spice):
        raise AbstractError(f"no schematic {spice}")
    with open(spice) as f:
        text = f.read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise AbstractError(f"{spice} has no .subckt {name}")


def region(cell, number, datatype, recursive=False):
    ly = cell.layout()
    index = ly.find_layer(number, datatype)
    if index is None:
        return db.Region()
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def ports(cell):
    """{name: [(metal, polygon)]}: the top cell's pin shapes, each named by the text on it."""
    ly = cell.layout()
    found = {}
    for metal, number in METALS.items():
        index = ly.find_layer(number, kit.TEXT_DATATYPE)
        texts = []
        if index is not None:
            texts = [(s.text_string, s.text_pos) for s in cell.shapes(index).each() if s.is_text()]
        used = set()

        # Name each pin shape by the texts inside it
        for polygon in region(cell, number, kit.PIN_DATATYPE).each():
            inside = [k for k, (_, point) in enumerate(texts) if polygon.inside(point)]
            names = {texts[k][0] for k in inside}
            where = f"{metal} pin shape at ({um(polygon.bbox().left)}, {um(polygon.bbox().bottom)})"
            if not names:
                raise AbstractError(f"{cell.name}: {where} has no label")
            if len(names) > 1:
                raise AbstractError(f"{cell.name}: {where} has labels {' '.join(sorted(names))}")
            used.update(inside)
            found.setdefault(names.pop(), []).append((metal, polygon))

        # Refuse a label with no pin shape under it
        for k, (name, point) in enumerate(texts):
            if k not in used:
                raise AbstractError(f"{cell.name}: label {name} on {metal} at ({um(point.x)}, "
                                    f"{um(point.y)}) has no pin shape")
    return found


def geometry(polygon, indent):
    if polygon.is_box():
        b = polygon.bbox()
        return f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"
    points = " ".join(f"{um(p.x)} {um(p.y)}" for p in polygon.each_point_hull())
    return f"{indent}POLYGON {points} ;"


def abstract(gds, spice, name):
    """The LEF text of cell NAME."""
    layout, cell = read_cell(gds, name)
    pins = ports(cell)
    order = subckt_ports(spice, name)

    # Match the labels to the schematic's ports
    missing = [p for p in order if p not in pins]
    if missing:
        raise AbstractError(f"{name}: port {' '.join(missing)} of {spice} has no label in {gds}")
    inner = sorted(p for p in pins if p not in order)
    if inner:
        print(f"lef: {name}: {' '.join(inner)} labelled but no port of {spice}; their metal goes "
              "under OBS", flush=True)

    box = cell.bbox()
    lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             "  SYMMETRY X Y ;"]

    # Write one PIN a port, one PORT a pin shape
    for pin in order:
        lines += [f"  PIN {pin}",
                  f"    DIRECTION {DIRECTIONS.get(pin, 'INOUT')} ;",
                  f"    USE {USES.get(pin, 'SIGNAL')} ;"]
        for metal, polygon in pins[pin]:
            lines += ["    PORT", f"      LAYER {metal} ;", geometry(polygon, "        "), "    END"]
        lines.append(f"  END {pin}")

    # Cover all other metal, in and under the top cell, by OBS
    lines.append("  OBS")
    for metal, number in METALS.items():
        shapes = [polygon for pin in order for layer, polygon in pins[pin] if layer == metal]
        rest = region(cell, number, 0, recursive=True) - db.Region(shapes)
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        pieces = rest.merged().decompose_convex_to_region(db.Polygon.PO_any)
        for piece in sorted(pieces.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
            lines.append(geometry(piece, "      "))
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEF abstract of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("lef")
    parser.add_argument("--cell", help="top cell (default: the GDS file's name)")
    args = parser.parse_args(argv)
    name = args.cell or os.path.splitext(os.path.basename(args.gds))[0]
    try:
        text = abstract(args.gds, args.schematic, name)
    except AbstractError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.lef) or ".", exist_ok=True)
    with open(args.lef, "w") as f:
        f.write(text)
    print(f"lef: wrote {args.lef}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
