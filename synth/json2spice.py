#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# synth/json2spice.py    Yosys JSON netlist to standard-cell SPICE subcircuit
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import shlex
import sys
from pathlib import Path

DESCRIPTION   = "Write a Yosys JSON netlist of kit standard cells as one SPICE subcircuit."
PHYSICAL_ONLY = re.compile(r"^sg13g2_(fill|decap|antenna)", re.IGNORECASE)
SUPPLY_PINS   = ("VDD", "VSS")
SAFE_NAME     = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit pins and top module
# ------------------------------------------------------------------------------

def read_kit_pins(path):
    pins = {}
    logical = []

    # Continuation lines joined
    with open(path, encoding="utf-8", errors="replace") as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)

    # Pin lists without parameters
    for line in logical:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def pick_top(modules, wanted):
    if wanted:
        if wanted not in modules:
            raise NetlistError(f"module {wanted!r} not in the JSON netlist")
        return wanted
    tops = [name for name, mod in modules.items()
            if str(mod.get("attributes", {}).get("top", "0")).strip("0") != ""]
    if len(tops) != 1:
        raise NetlistError("cannot tell the top module; pass --top")
    return tops[0]


def shown_path(path):
    path = os.path.abspath(path)
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        root = os.path.abspath(pdk_root)
        if path == root or path.startswith(root + os.sep):
            return "$PDK_ROOT" + path[len(root):]
    rel = os.path.relpath(path)
    return path if rel.startswith("..") else rel


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def build_subckt(module, kit_pins, vdd, vss):
    # Scalar ports in declaration order
    port_names = []
    bit_to_net = {}
    for name, port in module["ports"].items():
        if not SAFE_NAME.match(name):
            raise NetlistError(f"port name {name!r} is not a plain identifier")
        if name.lower() in (vdd.lower(), vss.lower()):
            raise NetlistError(f"port {name!r} clashes with a supply port")
        bits = port["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {name!r} is {len(bits)} bits wide; "
                               "scalar ports expected")
        bit = bits[0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {name!r} is tied to constant {bit!r}; "
                               "map constants to tie cells in Yosys")
        if bit in bit_to_net:
            raise NetlistError(f"ports {bit_to_net[bit]!r} and {name!r} are the "
                               "same net; insert a buffer in Yosys (insbuf)")
        bit_to_net[bit] = name
        port_names.append(name)

    # Internal nets, clear of port names
    taken = {n.lower() for n in port_names} | {vdd.lower(), vss.lower()}

    def net_of(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to constant {bit!r}; "
                               "map constants to tie cells in Yosys")
        if bit not in bit_to_net:
            name = f"n{bit}"
            while name.lower() in taken:
                name = "_" + name
            taken.add(name.lower())
            bit_to_net[bit] = name
        return bit_to_net[bit]

    # Instances in kit pin order
    lines = []
    counts = {}
    skipped = 0
    index = 0
    for cell_name, cell in module["cells"].items():
        ctype = cell["type"]
        if PHYSICAL_ONLY.match(ctype):
            skipped += 1
            continue
        if ctype not in kit_pins:
            raise NetlistError(f"cell {cell_name!r} of type {ctype!r} is not a "
                               "kit standard cell")
        conns = cell.get("connections", {})
        by_upper = {pin.upper(): pin for pin in conns}
        nodes = []
        for pin in kit_pins[ctype]:
            if pin.upper() == SUPPLY_PINS[0]:
                nodes.append(vdd)
                continue
            if pin.upper() == SUPPLY_PINS[1]:
                nodes.append(vss)
                continue
            key = pin if pin in conns else by_upper.get(pin.upper())
            if key is None:
                raise NetlistError(f"cell {cell_name!r} ({ctype}) has no "
                                   f"connection for pin {pin}")
            bits = conns[key]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name!r} pin {pin} is "
                                   f"{len(bits)} bits wide")
            nodes.append(net_of(bits[0], f"cell {cell_name!r} pin {pin}"))
        unused = {p.upper() for p in conns} - {p.upper() for p in kit_pins[ctype]}
        if unused:
            raise NetlistError(f"cell {cell_name!r} ({ctype}) connects pins "
                               f"{sorted(unused)} that the kit cell lacks")
        lines.append(f"X{index} {' '.join(nodes)} {ctype}")
        counts[ctype] = counts.get(ctype, 0) + 1
        index += 1
    return port_names, lines, counts, skipped


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--json", required=True, help="Yosys write_json output")
    parser.add_argument("--kit-spice", required=True,
                        help="the kit's standard-cell SPICE file (pin orders)")
    parser.add_argument("--top", help="module to write (default: the top)")
    parser.add_argument("--source", required=True,
                        help="RTL source named in the header")
    parser.add_argument("--made-by", required=True,
                        help="the command that regenerates the file, for the header")
    parser.add_argument("--vdd", default="vdd", help="supply port name")
    parser.add_argument("--vss", default="vss", help="ground port name")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    # Netlist
    try:
        with open(args.json, encoding="utf-8") as handle:
            design = json.load(handle)
        kit_pins = read_kit_pins(args.kit_spice)
        top = pick_top(design.get("modules", {}), args.top)
        ports, lines, counts, skipped = build_subckt(
            design["modules"][top], kit_pins, args.vdd, args.vss)
    except (OSError, ValueError, KeyError, NetlistError) as err:
        print(f"json2spice: error: {err}", file=sys.stderr)
        return 1

    # Header
    out_name = os.path.basename(args.output)
    argv_shown = shlex.join(["python3", shown_path(sys.argv[0])]
                            + [shown_path(a) if os.path.exists(a) else a
                               for a in (argv if argv is not None else sys.argv[1:])])
    total = sum(counts.values())
    rule = "* " + "-" * 77
    text = [
        rule,
        f"* {out_name}    generated standard-cell netlist of {top}",
        rule,
        "* GENERATED FILE: DO NOT EDIT. Change the source and regenerate.",
        f"* Generated by: {args.made_by}",
        f"*   which runs: {argv_shown}",
        f"* From source:  {args.source}",
        f"* Synthesis:    {design.get('creator', 'Yosys')}",
        f"* Pin orders:   {shown_path(args.kit_spice)} (not included here)",
        f"* Cells:        {total} ("
        + ", ".join(f"{n} {t}" for t, n in sorted(counts.items())) + ")",
    ]
    if skipped:
        text.append(f"* Left out:     {skipped} fill/decap/antenna cells")

    # Subcircuit
    text += [
        "",
        f".subckt {top} {' '.join(ports)} {args.vdd} {args.vss}",
        *lines,
        f".ends {top}",
        "",
    ]

    # Output through a temporary file
    out = Path(args.output)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text("\n".join(text), encoding="utf-8")
    tmp.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
