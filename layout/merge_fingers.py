#!/usr/bin/env python3
"""Merge of parallel fingers in an extracted netlist"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(f"value {text!r} is not a number")
    return float(m.group(1)) * SCALE[m.group(2)]


def parse_mos(line):
    """(name, d, g, s, b, model, {param: text}) of a transistor line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise ValueError(f"transistor {fields[0]}: field {item!r} is not name=value")
        k, v = item.split("=", 1)
        params[k.lower()] = v
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise ValueError(f"transistor {fields[0]}: no {key}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise ValueError(f"transistor {fields[0]}: already has ng or m")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(lines):
    out, groups, order = [], {}, []
    for n, line in enumerate(lines, start=1):
        try:
            mos = parse_mos(line)
        except ValueError as e:
            raise ValueError(f"line {n}: {e}") from None
        if mos is None:
            out.append(("line", line))
            continue
        name, d, g, s, b, model, p = mos

        # Drop shorted dummies
        if d == g == s == b:
            continue

        # Put the diffusion nets in one order
        areas = {k: value(p[k]) for k in AREAS}
        if s < d:
            d, s = s, d
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        key = (model, d, g, s, b, p["l"], p["w"], p.get("pre_layout", "0"))
        if key not in groups:
            groups[key] = {"name": name, "n": 0, **{k: 0.0 for k in AREAS}}
            order.append(key)
            out.append(("group", key))
        group = groups[key]
        group["n"] += 1
        for k in AREAS:
            group[k] += areas[k]

    # Write one instance a group where its first finger stood
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        model, d, g, s, b, l, w, pre = item
        group = groups[item]
        width = value(w) * group["n"]
        text.append(f"{group['name']} {d} {g} {s} {b} {model} w={width:.6g} l={l} ng={group['n']} "
                    f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} "
                    f"ps={group['ps']:.6g} pre_layout={pre}")
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/merge_fingers.py IN OUT", file=sys.stderr)
        return 1
    try:
        with open(argv[1]) as f:
            lines = f.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError(f"{argv[1]}: no .subckt")
        merged = merge(lines)
    except (OSError, ValueError) as e:
        print(f"merge_fingers: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if parse_mos(line))
    after = sum(1 for line in merged if parse_mos_merged(line))
    print(f"merge_fingers: {argv[1]}: {before} fingers -> {after} devices", flush=True)
    return 0


def parse_mos_merged(line):
    fields = line.split()
    return len(fields) > 5 and fields[5] in MOS


if __name__ == "__main__":
    sys.exit(main(sys.argv))
