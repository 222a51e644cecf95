#!/usr/bin/env python3
"""Pin table of a drawn cell"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from layout.lef import AbstractError, ports, read_cell, um  # noqa: E402


def table(gds, name):
    """The markdown pin table of cell NAME, centres from its lower-left corner."""
    layout, cell = read_cell(gds, name)
    box = cell.bbox()
    rows = []
    for pin, shapes in ports(cell).items():
        for metal, polygon in shapes:
            b = polygon.bbox()
            x, y = (b.left + b.right) / 2 - box.left, (b.bottom + b.top) / 2 - box.bottom
            rows.append((pin, x, y, f"| {pin} | {metal} | {um(x)} | {um(y)} | "
                                    f"{um(b.width())} x {um(b.height())} |"))
    lines = ["| pin | metal | x (um) | y (um) | width x height (um) |", "|---|---|---|---|---|"]
    lines += [row[-1] for row in sorted(rows)]
    area = box.width() * box.height() / 1e6
    lines += ["", f"The cell {name} is {um(box.width())} um wide and {um(box.height())} um high, "
                  f"{area:.1f} um² ({area / 1e6:.4f} mm²). Each pin's centre is measured from the "
                  "cell's lower-left corner."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pin table of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        print(table(args.gds, args.cell))
    except AbstractError as error:
        print(f"pins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
