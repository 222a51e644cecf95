#!/usr/bin/env python3
# Layout pictures
import argparse
import glob
import os

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MAX_HEIGHT = 2000
LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TEXT_DATATYPE = 25

# Port labels in pixels: character width, line pitch, leader run beyond the cell, border
CHAR = 8
LINE = 14
GAP = 14
PAD = 10


def top_labels(cell):
    """(name, point in um) of every text on a text datatype in the cell itself, not its children."""
    ly = cell.layout()
    labels = []
    for index in ly.layer_indexes():
        if ly.get_info(index).datatype == TEXT_DATATYPE:
            labels += [(s.text_string, s.text_pos.to_dtype(ly.dbu))
                       for s in cell.shapes(index).each() if s.is_text()]
    return sorted(labels, key=lambda label: (label[1].y, label[0]))


def spread(wanted, pitch, low, high):
    """Heights as near the wanted ones (sorted) as a fixed pitch and the limits allow."""
    heights = []
    for y in wanted:
        heights.append(max(y, low, heights[-1] + pitch if heights else low))
    for k in range(len(heights) - 1, -1, -1):
        ceiling = high if k == len(heights) - 1 else heights[k + 1] - pitch
        heights[k] = min(heights[k], ceiling)
    return heights


def label(view, name, pin, at, align):
    note = lay.Annotation()
    note.p1, note.p2 = pin, at
    note.fmt = name
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    note.main_position = lay.Annotation.PositionP2
    note.main_xalign = align
    note.main_yalign = lay.Annotation.AlignCenter
    view.insert_annotation(note)


def render(gds, png, labels=True):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LYP))
    view.max_hier()
    cell = view.active_cellview().cell
    box = cell.dbbox()

    # Split the top cell's port labels between the left and right margins
    sides = {"left": [], "right": []}
    for name, point in top_labels(cell) if labels else []:
        sides["left" if point.x < box.center().x else "right"].append((name, point))
    margins = {side: max([len(name) for name, _ in items], default=-1) * CHAR + GAP + PAD
               for side, items in sides.items()}

    # Keep the cell's aspect ratio at a fixed width, with room for the labels
    scale = (WIDTH - margins["left"] - margins["right"]) / box.width()
    height = box.height() * scale + 2 * PAD
    if height > MAX_HEIGHT:
        scale = (MAX_HEIGHT - 2 * PAD) / box.height()
    rows = max(len(items) for items in sides.values())
    height = int(max(100, box.height() * scale + 2 * PAD, rows * LINE + 2 * PAD))
    left = box.left - (margins["left"] + (WIDTH - margins["left"] - margins["right"]
                                          - box.width() * scale) / 2) / scale
    bottom = box.center().y - height / 2 / scale
    view.zoom_box(db.DBox(left, bottom, left + WIDTH / scale, bottom + height / scale))

    # Stack each margin's labels one line apart, each with a leader to its pin
    for side, items in sides.items():
        heights = spread([point.y for _, point in items], LINE / scale,
                         bottom + (PAD + LINE / 2) / scale, bottom + (height - PAD - LINE / 2) / scale)
        x = box.left - GAP / scale if side == "left" else box.right + GAP / scale
        align = lay.Annotation.AlignRight if side == "left" else lay.Annotation.AlignLeft
        for (name, point), y in zip(items, heights):
            label(view, name, point, db.DPoint(x, y), align)

    view.save_image(png, WIDTH, height)
    return box


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gdsdir")
    parser.add_argument("outdir")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--no-labels", action="store_true", help="leave the port labels out")
    args = parser.parse_args()
    os.makedirs(args.outdir, exist_ok=True)
    cells = args.cells or sorted(os.path.splitext(os.path.basename(p))[0]
                                 for p in glob.glob(os.path.join(args.gdsdir, "*.gds")))

    # Render each cell's GDS
    for name in cells:
        png = os.path.join(args.outdir, f"layout_{name}.png")
        box = render(os.path.join(args.gdsdir, f"{name}.gds"), png, labels=not args.no_labels)
        print(f"png: {png} ({box.width():.1f} x {box.height():.1f} um, "
              f"{os.path.getsize(png) // 1024} kB)", flush=True)


if __name__ == "__main__":
    main()
