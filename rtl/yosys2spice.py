#!/usr/bin/env python3
"""Yosys JSON netlist to a SPICE subcircuit"""
import argparse
import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


class ConvertError(Exception):
    """The netlist cannot be written as asked."""


def read_kit_ports(path):
    """Map each .subckt name in a SPICE file to its list of port names (continuations joined)."""
    ports = {}
    with open(path) as f:
        text = f.read()
    text = re.sub(r"\n\+", " ", text)  # join continuation lines
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    if not ports:
        raise ConvertError(f"{path}: no .subckt found")
    return ports


def bit_name(name, index, width):
    """SPICE name of one bit of a port or net: 'CNT[3]' or bit 3 of 'CNT' -> 'CNT3'."""
    m = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if m:
        name, index, width = m.group(1), int(m.group(2)), 2
    base = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return f"{base}{index}" if width > 1 else base


def convert(netlist, kit_ports, top, ports):
    """Return the SPICE text of module `top` of a parsed Yosys JSON netlist."""
    if not isinstance(netlist, dict) or not isinstance(netlist.get("modules"), dict):
        raise ConvertError("not a Yosys JSON netlist (no 'modules')")
    if top not in netlist["modules"]:
        raise ConvertError(f"module {top} not in the netlist")
    mod = netlist["modules"][top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(mod.get(key), dict):
            raise ConvertError(f"module {top} has no '{key}'")

    net_of_bit = {}  # Yosys bit id -> SPICE net name
    # Module ports first: their names are the subcircuit's ports.
    for pname, p in mod["ports"].items():
        bits = p["bits"]
        for i, b in enumerate(bits):
            name = bit_name(pname, p.get("offset", 0) + i, len(bits))
            if not isinstance(b, int):
                raise ConvertError(f"port {name} tied to constant {b!r}")
            if b in net_of_bit:
                raise ConvertError(f"ports {net_of_bit[b]} and {name} share one net (needs a buffer)")
            if name in SUPPLIES:
                raise ConvertError(f"module port {name} clashes with a supply name")
            net_of_bit[b] = name
    want = [p for p in ports if p not in SUPPLIES]
    have = sorted(net_of_bit.values())
    if sorted(want) != have or len(set(ports)) != len(ports) or not all(s in ports for s in SUPPLIES):
        raise ConvertError(f"ports asked {ports} do not match the module's {have} plus {SUPPLIES}")

    # Other nets: a public name where one exists, else n<bit>.
    used = set(net_of_bit.values()) | set(SUPPLIES)
    for nname, n in sorted(mod["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        bits = n["bits"]
        for i, b in enumerate(bits):
            if not isinstance(b, int) or b in net_of_bit:
                continue
            name = bit_name(nname, n.get("offset", 0) + i, len(bits)) if not n.get("hide_name") else f"n{b}"
            while name in used:
                name += "_"
            net_of_bit[b] = name
            used.add(name)

    def net(b):
        if b == "0":
            return "VSS"
        if b == "1":
            return "VDD"
        if not isinstance(b, int):
            raise ConvertError(f"undefined bit {b!r} in the netlist")
        if b not in net_of_bit:
            net_of_bit[b] = f"n{b}"
        return net_of_bit[b]

    lines = []
    inst_used = set()
    for cname, c in sorted(mod["cells"].items()):
        ctype = c.get("type", "")
        if ctype not in kit_ports:
            raise ConvertError(f"cell {cname}: type {ctype!r} is not a kit subcircuit")
        order = kit_ports[ctype]
        conns = c.get("connections", {})
        # A pin with no connection has no direction here: take it from the cell's own module
        lib_ports = netlist["modules"].get(ctype, {}).get("ports", {})
        dirs = {pin: p.get("direction") for pin, p in lib_ports.items()}
        dirs.update(c.get("port_directions", {}))
        extra = set(conns) - set(order)
        if extra:
            raise ConvertError(f"cell {cname} ({ctype}): pins {sorted(extra)} not in the kit cell")
        nets = []
        for pin in order:
            if pin in SUPPLIES:
                nets.append(pin)
                continue
            bits = conns.get(pin)
            if not bits:
                if dirs.get(pin) == "output":
                    nets.append(None)  # open output: a net of its own, named below
                    continue
                raise ConvertError(f"cell {cname} ({ctype}): input {pin} left open")
            if len(bits) != 1:
                raise ConvertError(f"cell {cname} ({ctype}): pin {pin} has {len(bits)} bits")
            nets.append(net(bits[0]))
        if c.get("hide_name"):
            iname = f"Xc{len(lines)}"  # a tool-made name: numbered in sorted order
        else:
            iname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", cname.lstrip("\\"))
        while iname in inst_used:
            iname += "_"
        inst_used.add(iname)
        nets = [n if n is not None else f"{iname}_{pin}_open" for n, pin in zip(nets, order)]
        lines.append(f"{iname} {' '.join(nets)} {ctype}")

    if not lines:
        raise ConvertError(f"module {top} has no cells")
    out = [f".subckt {top} {' '.join(ports)}"]
    out += lines
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys write_json output")
    ap.add_argument("kit_spice", help="the kit's standard-cell SPICE file")
    ap.add_argument("out", help="SPICE file to write")
    ap.add_argument("--top", required=True)
    ap.add_argument("--ports", required=True, help="subcircuit port order, space separated")
    ap.add_argument("--header", default="", help="comment lines to put first")
    args = ap.parse_args(argv)
    try:
        with open(args.netlist) as f:
            try:
                netlist = json.load(f)
            except json.JSONDecodeError as e:
                raise ConvertError(f"{args.netlist}: not JSON ({e})")
        text = convert(netlist, read_kit_ports(args.kit_spice), args.top, args.ports.split())
    except (ConvertError, OSError, KeyError, TypeError) as e:
        print(f"yosys2spice: {e}", file=sys.stderr)
        return 1
    head = "".join(f"* {h}\n" for h in args.header.splitlines())
    with open(args.out, "w") as f:
        f.write(head + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
