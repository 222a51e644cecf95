#!/usr/bin/env python3
# Layout pictures
import argparse
import glob
import os

import klayout.lay as lay

WIDTH = 800
LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LYP))
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio at a fixed width
    box = view.active_cellview().cell.dbbox()
    height = max(100, min(2000, int(WIDTH * box.height() / box.width()) + 20))
    view.save_image(png, WIDTH, height)
    return box


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gdsdir")
    parser.add_argument("outdir")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    os.makedirs(args.outdir, exist_ok=True)
    cells = args.cells or sorted(os.path.splitext(os.path.basename(p))[0]
                                 for p in glob.glob(os.path.join(args.gdsdir, "*.gds")))

    # Render each cell's GDS
    for name in cells:
        png = os.path.join(args.outdir, f"layout_{name}.png")
        box = render(os.path.join(args.gdsdir, f"{name}.gds"), png)
        print(f"png: {png} ({box.width():.1f} x {box.height():.1f} um, "
              f"{os.path.getsize(png) // 1024} kB)", flush=True)


if __name__ == "__main__":
    main()
