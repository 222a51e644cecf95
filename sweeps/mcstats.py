#!/usr/bin/env python3
"""Mismatch statistics"""
import csv
import math
import sys
import tomllib


def read_values(path):
    """{row: {where: [value, ...]}} from the values.csv that `signoff run` writes."""
    values = {}
    with open(path, newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise ValueError(f"{path}: header {header} is not row,where,value,...")
        for n, line in enumerate(reader, start=2):
            if len(line) != len(header):
                raise ValueError(f"{path}:{n}: {len(line)} fields, header has {len(header)}")
            row, where, value = line[:3]
            try:
                x = float(value)
            except ValueError:
                raise ValueError(f"{path}:{n}: value {value!r} is not a number") from None
            if not math.isfinite(x):
                raise ValueError(f"{path}:{n}: value {value!r} is not finite")
            values.setdefault(row, {}).setdefault(where, []).append(x)
    return values


def read_samples(path):
    """{row: [value, ...]} over the lines whose 'where' names a sample."""
    samples = {}
    for row, places in read_values(path).items():
        for where, found in places.items():
            if "sample" in where:
                samples.setdefault(row, []).extend(found)
    return samples


def stats(values):
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in values) / (n - 1)) if n > 1 else 0.0
    return n, min(values), max(values), mean, sigma


def misses(values, low, high):
    return sum(1 for x in values if (low is not None and x < low) or (high is not None and x > high))


def table(samples, rows):
    lines = ["| row | samples | least | greatest | mean | sigma | limit | missed |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in rows:
        name = spec["name"]
        if name not in samples:
            raise ValueError(f"row {name}: no samples in the values")
        n, low, high, mean, sigma = stats(samples[name])
        lo, hi = spec.get("min"), spec.get("max")
        limit = " to ".join(str(x) for x in (lo, hi) if x is not None)
        if lo is None:
            limit = f"at most {hi}"
        elif hi is None:
            limit = f"at least {lo}"
        unit = spec.get("unit", "")
        lines.append(f"| {name} ({unit}) | {n} | {low:.4g} | {high:.4g} | {mean:.4g} | {sigma:.3g} | "
                     f"{limit} | {misses(samples[name], lo, hi)} |".replace(" ()", ""))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 sweeps/mcstats.py VALUES_CSV CONFIG_TOML", file=sys.stderr)
        return 1
    try:
        samples = read_samples(argv[1])
        with open(argv[2], "rb") as f:
            rows = [r for r in tomllib.load(f).get("spec", []) if r.get("samples")]
        if not rows:
            raise ValueError(f"{argv[2]}: no sampled rows")
        print(table(samples, rows))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as e:
        print(f"mcstats: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
