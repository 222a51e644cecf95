#!/usr/bin/env python3
# Draw the leaf blocks
import argparse
import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELLS = ["lna_core", "bias_gen", "fast_charge", "power_down", "lna_die"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir")
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args()
    kit.load()
    os.makedirs(args.outdir, exist_ok=True)

    # Draw each cell into its own GDS
    for name in args.cells:
        if name not in CELLS:
            sys.exit(f"draw: no cell {name}")
        print(f"draw: {name}", flush=True)
        ly = kit.new_layout()
        top = importlib.import_module(name).draw(ly)
        if top.name != name:
            sys.exit(f"draw: {name} drew a top cell named {top.name}")
        path = os.path.join(args.outdir, f"{name}.gds")
        ly.write(path)
        print(f"draw: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
