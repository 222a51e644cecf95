#!/usr/bin/env python3
"""Corner table of a sign-off run"""
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sweeps.mcstats import read_values  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


# Read the rows of a configuration and its included files
def read_rows(path, root):
    with open(path, "rb") as f:
        config = tomllib.load(f)
    rows = []
    for name in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        rows += read_rows(os.path.join(root, name), root)
    return rows + config.get("spec", [])


# Pick the value nearest its limit, or furthest past it
def worst(values, low, high):
    def margin(x):
        return min(x - low if low is not None else math.inf, high - x if high is not None else math.inf)
    return min(values, key=margin)


# Values of one corner, with each of a row's `at` settings there ("tt lsup=2n"); samples are other rows'
def at_corner(by_where, corner):
    return [value for where, found in by_where.items()
            if where == corner or (where.startswith(corner + " ") and "sample" not in where)
            for value in found]


def table(values, rows):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for spec in rows:
        if spec.get("samples") or spec["name"] not in values:
            continue
        low, high = spec.get("min"), spec.get("max")
        limit = (f"{low} to {high}" if low is not None and high is not None
                 else f">= {low}" if low is not None else f"<= {high}")
        unit = spec.get("unit", "")
        cells = []
        for corner in CORNERS:
            found = at_corner(values[spec["name"]], corner)
            cells.append(f"{worst(found, low, high):.5g}" if found else "")
        lines.append(f"| {spec['name']} | {limit} {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 doc/corners.py VALUES_CSV CONFIG_TOML", file=sys.stderr)
        return 1
    try:
        values = read_values(argv[1])
        rows = read_rows(argv[2], os.getcwd())
        if not rows:
            raise ValueError(f"{argv[2]}: no rows")
        print(table(values, rows))
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as e:
        print(f"corners: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
