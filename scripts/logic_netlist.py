#!/usr/bin/env python3
# ==========================================================================
# logic_netlist.py  Yosys netlist to transistor-level SPICE subcircuit
# ==========================================================================
"""Write a mapped Yosys JSON netlist as a SPICE subcircuit of kit cells.

Each instance is written in the port order of the kit's own SPICE
subcircuit, and the definitions of exactly the cells used are appended,
copied from the kit's SPICE file. Every signal net gets an estimated wire
load to vss (kit cparasitic) of 1 fF plus 0.5 fF for each cell input pin
that it drives.
"""
import argparse
import json
import re
import sys

WIRE_BASE_F = 1.0e-15
WIRE_PER_FANOUT_F = 0.5e-15
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


# ---- kit cells -----------------------------------------------------------

def read_kit_cells(path):
    """Return {cell: (pins, text)} for every subcircuit in the kit file."""
    cells = {}
    name = None
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name = words[1]
                pins = words[2:]
                lines = [line]
            elif name is not None:
                lines.append(line)
                if words and words[0].lower() == ".ends":
                    cells[name] = (pins, "".join(lines))
                    name = None
    if not cells:
        raise NetlistError(f"no subcircuits in {path}")
    return cells


# ---- net names -----------------------------------------------------------

def net_names(module):
    """Map each bit to a SPICE net name: port, then public wire, then n<bit>."""
    names = {}
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            raise NetlistError(f"port {port} is a bus; only scalar ports are written")
        names[info["bits"][0]] = port
    for wire, info in sorted(module["netnames"].items()):
        if info.get("hide_name") or len(info["bits"]) != 1:
            continue
        bit = info["bits"][0]
        if isinstance(bit, int) and bit not in names:
            names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", wire)
    return names


def net_of(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise NetlistError(f"undriven or unknown constant bit {bit!r}")
        return CONSTANTS[bit]
    return names.setdefault(bit, f"n{bit}")


# ---- netlist -------------------------------------------------------------

def build(module_name, netlist, kit):
    module = netlist["modules"][module_name]
    names = net_names(module)
    ports = list(module["ports"])
    fanout = {}
    instances = []
    used = []
    counter = 0

    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} of type {kind} is not a kit cell")
        pins, _ = kit[kind]
        if cell.get("hide_name"):
            counter += 1
            label = f"xg{counter}"
        else:
            label = "x" + re.sub(r"[^A-Za-z0-9_]", "_", cell_name)
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise NetlistError(f"{cell_name}: pin {pin} is not connected")
            net = net_of(bits[0], names)
            nodes.append(net)
            if net in CONSTANTS.values():
                continue
            fanout.setdefault(net, 0)
            if cell["port_directions"].get(pin) == "input":
                fanout[net] += 1
        extra = set(cell["connections"]) - set(pins)
        if extra:
            raise NetlistError(f"{cell_name}: pins {sorted(extra)} are not in the kit cell")
        instances.append(f"{label} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)

    for port in ports:
        fanout.setdefault(port, 0)

    lines = [f".subckt {module_name} {' '.join(ports)} vdd vss", ""]
    lines.append("* ---- cells " + "-" * 61)
    lines += instances
    lines.append("")
    lines.append("* ---- estimated wire loads " + "-" * 45)
    for net in sorted(fanout):
        load = WIRE_BASE_F + WIRE_PER_FANOUT_F * fanout[net]
        lines.append(f"xw_{net} {net} vss cparasitic c={load * 1e15:g}f")
    lines.append(f".ends {module_name}")
    lines.append("")
    lines.append("* ---- kit cells " + "-" * 56)
    for kind in sorted(used):
        lines.append(kit[kind][1].rstrip())
        lines.append("")
    return "\n".join(lines) + "\n", instances, used


def count_transistors(used_text):
    return sum(1 for line in used_text.splitlines()
               if line.startswith("X") and "sg13_lv_" in line)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("kit", help="kit standard-cell SPICE file")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--top", default="eld_ctrl")
    args = parser.parse_args(argv)

    try:
        with open(args.json) as handle:
            netlist = json.load(handle)
        kit = read_kit_cells(args.kit)
        text, instances, used = build(args.top, netlist, kit)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1

    transistors = 0
    for line in instances:
        transistors += count_transistors(kit[line.split()[-1]][1])
    header = (
        "* " + "=" * 74 + "\n"
        f"* {args.top}.sp  Synthesised control logic, kit cells\n"
        "* " + "=" * 74 + "\n"
        f"* Generated from the Yosys netlist. {len(instances)} cells, "
        f"{transistors} transistors.\n\n"
    )
    with open(args.output, "w") as handle:
        handle.write(header + text)
    print(f"{args.output}: {len(instances)} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
