#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gates_spice.py             SPICE subcircuit from a Yosys gate netlist
# ------------------------------------------------------------------------------
# The kit's standard-cell netlists carry no junction areas or perimeters, so
# the copied cells leave junction leakage out of any current they give.

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_PIN = {"0": "LO", "1": "HI"}


class GatesError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_library(path):
    """{cell: (pins, text)} of every .subckt in a SPICE file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise GatesError(f"cell library {path}: {error.strerror}") from None
    cells = {}
    name = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if name is not None:
                raise GatesError(f"{path}:{number}: .subckt inside {name}")
            if len(words) < 2:
                raise GatesError(f"{path}:{number}: .subckt without a name")
            name, pins, body = words[1], words[2:], [line]
            in_header = True
            continue
        if name is None:
            continue
        body.append(line)
        if in_header and line.startswith("+"):
            pins += line[1:].split()
            continue
        in_header = False
        if keyword == ".ends":
            cells[name] = (pins, "\n".join(body))
            name = None
    if name is not None:
        raise GatesError(f"{path}: .subckt {name} has no .ends")
    if not cells:
        raise GatesError(f"{path}: no .subckt found")
    return cells


def read_netlist(path, top):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise GatesError(f"netlist {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise GatesError(f"netlist {path} is not JSON: {error}") from None
    try:
        module = data["modules"][top]
        ports, cells, netnames = module["ports"], module["cells"], module.get("netnames", {})
    except (KeyError, TypeError):
        raise GatesError(f"netlist {path} holds no module {top} with ports and cells") from None
    if not isinstance(ports, dict) or not isinstance(cells, dict) or not isinstance(netnames, dict):
        raise GatesError(f"netlist {path}: module {top} is garbled")
    return ports, cells, netnames


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "net"


def port_nodes(ports):
    """[(node, bit, direction)] in port order, buses from the top bit down."""
    nodes = []
    for name, port in ports.items():
        try:
            bits, direction = list(port["bits"]), port["direction"]
        except (KeyError, TypeError):
            raise GatesError(f"port {name} is garbled") from None
        if direction not in ("input", "output"):
            raise GatesError(f"port {name} is {direction}, only input and output are handled")
        if not bits:
            raise GatesError(f"port {name} has no bits")
        if len(bits) == 1:
            nodes.append((clean(name), bits[0], direction))
            continue
        offset = port.get("offset", 0)
        if port.get("upto"):
            indices = [offset + len(bits) - 1 - k for k in range(len(bits))]
        else:
            indices = [offset + k for k in range(len(bits))]
        for index, bit in reversed(list(zip(indices, bits))):
            nodes.append((f"{clean(name)}{index}", bit, direction))
    return nodes


def net_names(nodes, netnames):
    """{bit: node} for the ports, then the named wires, then n<bit>."""
    names = {}
    taken = {"vdd", "vss"}
    for node, bit, _ in nodes:
        if isinstance(bit, str):
            continue
        if bit in names:
            raise GatesError(f"ports {names[bit]} and {node} are one net, which needs a buffer")
        if node in taken:
            raise GatesError(f"port node {node} is named twice")
        names[bit] = node
        taken.add(node)
    for name, net in sorted(netnames.items()):
        if net.get("hide_name", 1):
            continue
        bits = net.get("bits", [])
        for k, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            node = clean(name) + (f"_{k}" if len(bits) > 1 else "")
            if node in taken:
                continue
            names[bit] = node
            taken.add(node)
    return names, taken


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def build(ports, cells, netnames, library):
    nodes = port_nodes(ports)
    names, taken = net_names(nodes, netnames)

    def node_of(bit, where):
        if isinstance(bit, str):
            if bit in CONSTANTS:
                return CONSTANTS[bit]
            raise GatesError(f"{where} is tied to '{bit}'")
        if bit not in names:
            node = f"n{bit}"
            while node in taken:
                node += "_"
            names[bit] = node
            taken.add(node)
        return names[bit]

    instances = []
    used = set()
    drivers = {}
    loads = {}
    for number, (name, cell) in enumerate(cells.items()):
        kind = cell.get("type") if isinstance(cell, dict) else None
        if kind not in library:
            raise GatesError(f"cell {name} of type {kind} is not in the SPICE library")
        pins, _ = library[kind]
        connections = cell.get("connections", {})
        directions = cell.get("port_directions")
        if not isinstance(directions, dict):
            raise GatesError(f"cell {name} ({kind}) has no pin directions")
        for pin in connections:
            if pin not in pins:
                raise GatesError(f"cell {name} ({kind}) has pin {pin}, which its subcircuit lacks")
        line = []
        for pin in pins:
            if pin in SUPPLIES and pin not in connections:
                line.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                raise GatesError(f"pin {pin} of cell {name} ({kind}) is unconnected")
            if len(bits) != 1:
                raise GatesError(f"pin {pin} of cell {name} ({kind}) has {len(bits)} bits")
            node = node_of(bits[0], f"pin {pin} of cell {name} ({kind})")
            line.append(node)
            if isinstance(bits[0], str):
                continue
            if directions.get(pin) == "output":
                if bits[0] in drivers:
                    raise GatesError(f"net {node} is driven by {drivers[bits[0]]} and by {name}")
                drivers[bits[0]] = name
            else:
                loads.setdefault(bits[0], []).append(name)
        instances.append(f"X{number} {' '.join(line)} {kind}")
        used.add(kind)

    # ports
    for node, bit, direction in nodes:
        if direction == "input":
            if isinstance(bit, str):
                raise GatesError(f"input {node} is a constant")
            if bit in drivers:
                raise GatesError(f"input {node} is driven by {drivers[bit]}")
            if bit not in loads:
                raise GatesError(f"input {node} is unconnected")
            drivers[bit] = "input"
        elif isinstance(bit, str):
            if bit not in TIE_PIN:
                raise GatesError(f"output {node} is tied to '{bit}'")
            if TIE_CELL not in library:
                raise GatesError(f"output {node} needs {TIE_CELL}, which is not in the SPICE library")
            pins, _ = library[TIE_CELL]
            spare = f"{node}_tie"
            line = [SUPPLIES.get(pin) or (node if pin == TIE_PIN[bit] else spare) for pin in pins]
            instances.append(f"X{len(instances)} {' '.join(line)} {TIE_CELL}")
            used.add(TIE_CELL)
        elif bit not in drivers:
            raise GatesError(f"output {node} is unconnected")

    for bit, cell_names in loads.items():
        if bit not in drivers:
            raise GatesError(f"net {names[bit]} into {cell_names[0]} has no driver")

    header = ["vdd", "vss"] + [node for node, _, _ in nodes]
    return header, instances, sorted(used)


def wrap(words, first):
    lines = [first]
    for word in words:
        if len(lines[-1]) + len(word) + 1 > 78:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def write(header, instances, used, library, source, out, subckt):
    text = [
        f"* {Path(out).name}",
        f"* Generated by scripts/gates_spice.py from {source}, do not edit.",
        "* The cells are copied from the kit's sky130_fd_sc_hd.spice, which gives no",
        "* junction areas, so junction leakage is left out.",
        "",
    ]
    text += wrap(header, f".subckt {subckt}")
    text += instances
    text += [f".ends {subckt}", ""]
    for kind in used:
        text += [library[kind][1], ""]
    Path(out).write_text("\n".join(text))


def main(argv):
    parser = argparse.ArgumentParser(description="SPICE subcircuit from a Yosys JSON gate netlist")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="SPICE file of the standard cells")
    parser.add_argument("out", help="SPICE file to write")
    parser.add_argument("--top", default="khucap_ctrl")
    parser.add_argument("--subckt", default=None, help="subcircuit name, TOP_gates by default")
    args = parser.parse_args(argv)
    subckt = args.subckt or f"{args.top}_gates"

    library = read_library(args.library)
    ports, cells, netnames = read_netlist(args.netlist, args.top)
    header, instances, used = build(ports, cells, netnames, library)
    write(header, instances, used, library, args.netlist, args.out, subckt)
    print(f"cells = {len(instances)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except GatesError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
