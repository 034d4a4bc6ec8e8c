#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as one SPICE subcircuit."""

import argparse
import json
import os
import re
import sys

from gen_netlists import FF_PER_UM

POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLIES = ("VDD", "VSS")
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {cell: (ports, lines)} for every .subckt in a SPICE library."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}") from error

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{path}: malformed .subckt line: {line}")
            current = (words[1], [word for word in words[2:] if "=" not in word], [line])
        elif current is not None:
            current[2].append(line)
            if keyword == ".ends":
                name, ports, body = current
                cells[name] = (ports, body)
                current = None
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no subcircuits found")
    return cells


def read_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from error
    try:
        return design["modules"][top]
    except (KeyError, TypeError) as error:
        raise NetlistError(f"{path}: no module {top}") from error


def read_wire_load(path):
    """Return the fanout lengths (um) and the slope (um a fanout past the table) of a Liberty file's default wire
    load."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    default = re.search(r'default_wire_load\s*:\s*"?(\w+)"?\s*;', text)
    if not default:
        raise NetlistError(f"{path}: no default_wire_load")
    name = default.group(1)
    block = re.search(r'wire_load\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{([^}]*)\}', text)
    if not block:
        raise NetlistError(f"{path}: no wire_load {name}")
    lengths = {int(fanout): float(length) for fanout, length
               in re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([0-9.eE+-]+)\s*\)", block.group(1))}
    slope = re.search(r"slope\s*:\s*([0-9.eE+-]+)\s*;", block.group(1))
    if not lengths or not slope:
        raise NetlistError(f"{path}: wire_load {name} has no fanout lengths or no slope")
    return lengths, float(slope.group(1))


def wire_length(fanout, lengths, slope):
    if fanout <= 0:
        return 0.0
    if fanout in lengths:
        return lengths[fanout]
    largest = max(lengths)
    if fanout < largest:
        raise NetlistError(f"the wire load has no length for fanout {fanout}")
    return lengths[largest] + slope * (fanout - largest)


def bit_names(ports):
    """Map each port bit to its SPICE name (AR3 for AR[3]) and list the names MSB first."""
    names = {}
    order = []
    for port, info in ports.items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        width = len(bits)
        upto = info.get("upto", 0)
        offset = info.get("offset", 0)
        labelled = []
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} bit {index} is the constant {bit!r}")
            number = offset + (width - 1 - index if upto else index)
            name = port if width == 1 else f"{port}{number}"
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
            labelled.append((number, name))
        order.extend(name for _, name in sorted(labelled, reverse=True))
    return names, order


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def net_names(module, port_names):
    """Name every bit: ports first, then public wires, then n<bit>."""
    names = dict(port_names)
    taken = {name.lower() for name in names.values()} | {s.lower() for s in SUPPLIES}
    for netname, info in module.get("netnames", {}).items():
        if info.get("hide_name", 0):
            continue
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(netname) + (f"_{index}" if len(bits) > 1 else "")
            if base.lower() in taken:
                continue
            names[bit] = base
            taken.add(base.lower())
    return names, taken


def wrap(words, indent="+ "):
    lines = []
    line = ""
    for word in words:
        if line and len(line) + 1 + len(word) > LINE_WIDTH:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def convert(module, top, kit, port_order=None, source="a Yosys netlist", wire_load=None):
    """Return the subcircuit's lines and the set of kit cells it instantiates.

    With wire_load, the (lengths, slope) of a Liberty wire-load model, each net gets a capacitor to VSS for the
    length of its fanout at FF_PER_UM. The fanout counts the cell inputs on the net and an output port.
    """
    ports = module.get("ports")
    if not isinstance(ports, dict) or not ports:
        raise NetlistError(f"module {top} has no ports")
    port_names, default_order = bit_names(ports)

    if port_order is None:
        port_order = default_order + list(SUPPLIES)
    expected = set(default_order) | set(SUPPLIES)
    if len(set(port_order)) != len(port_order):
        raise NetlistError("the port order names a port twice")
    if set(port_order) != expected:
        missing = sorted(expected - set(port_order))
        extra = sorted(set(port_order) - expected)
        raise NetlistError(f"the port order does not match the netlist (missing {missing}, unknown {extra})")

    names, taken = net_names(module, port_names)

    def net(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to the constant {bit!r}; map constants to tie cells")
        if bit not in names:
            names[bit] = f"n{bit}"
            if names[bit].lower() in taken:
                raise NetlistError(f"net name n{bit} is taken")
            taken.add(names[bit].lower())
        return names[bit]

    lines = [f"* Generated by scripts/netlist_to_spice.py from {source}; do not edit"]
    lines += wrap([".subckt", top] + list(port_order))

    used = set()
    instances = set()
    fanout = {}
    cells = module.get("cells", {})
    for index, (cell_name, cell) in enumerate(cells.items()):
        kind = cell.get("type", "")
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} is of type {kind!r}, which the cell library lacks")
        kit_ports, _ = kit[kind]
        connections = cell.get("connections", {})
        for pin in connections:
            if pin not in kit_ports:
                raise NetlistError(f"cell {cell_name} ({kind}) connects pin {pin}, which the library's subcircuit lacks")
            if pin in POWER_PINS:
                raise NetlistError(f"cell {cell_name} ({kind}) connects supply pin {pin} in the netlist")

        nodes = []
        for pin in kit_ports:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"cell {cell_name} ({kind}) leaves pin {pin} unmapped")
            bits = connections[pin]
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is not one bit wide")
            nodes.append(net(bits[0], f"cell {cell_name} pin {pin}"))
            if wire_load is not None:
                direction = cell.get("port_directions", {}).get(pin)
                if direction not in ("input", "output"):
                    raise NetlistError(f"cell {cell_name} ({kind}) gives no direction for pin {pin}")
                fanout[nodes[-1]] = fanout.get(nodes[-1], 0) + (direction == "input")

        label = "u" + str(index) if cell.get("hide_name", 1) else spice_name(cell_name)
        instance = "X" + label
        while instance.lower() in instances:
            instance += "_"
        instances.add(instance.lower())
        lines += wrap([instance] + nodes + [kind])
        used.add(kind)

    if wire_load is not None:
        for info in ports.values():
            if info.get("direction") == "output":
                for bit in info["bits"]:
                    fanout[names[bit]] = fanout.get(names[bit], 0) + 1
        lines += ["", f"* wire estimates: the kit's wire-load length for each net's fanout, at {FF_PER_UM:g} fF/um"]
        for node in sorted(fanout):
            length = wire_length(fanout[node], *wire_load)
            if length > 0:
                lines.append(f"Cw_{node} {node} VSS {length * FF_PER_UM:.3g}f")

    lines.append(f".ends {top}")
    return lines, used


def cell_library(kit, cells, source):
    """Return the kit's subcircuits for the given cells and whatever they instantiate."""
    wanted = []
    pending = sorted(cells)
    while pending:
        name = pending.pop(0)
        if name in wanted:
            continue
        if name not in kit:
            raise NetlistError(f"cell {name} is not in the cell library")
        wanted.append(name)
        for line in kit[name][1]:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0] in "Xx" and words[-1] in kit and words[-1] not in wanted:
                pending.append(words[-1])

    lines = [f"* Generated by scripts/netlist_to_spice.py from {source}; a run-time copy, not committed"]
    for name in sorted(wanted):
        lines.append("")
        lines += kit[name][1]
    return lines


def transistors(kit, cell):
    """Count the MOSFETs in one kit cell, through any subcircuits it instantiates."""
    count = 0
    for line in kit[cell][1][1:]:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] not in "Xx":
            continue
        if words[-1] in kit:
            count += transistors(kit, words[-1])
        elif "fet" in words[-1]:
            count += 1
    return count


def write_lines(path, lines):
    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    temporary = path + ".tmp"
    with open(temporary, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--kit", required=True, help="the kit's SPICE cell library")
    parser.add_argument("--ports", help="subcircuit port order, blank-separated, supplies included")
    parser.add_argument("--out", required=True, help="subcircuit to write")
    parser.add_argument("--cells-out", help="where to write the kit subcircuits that the netlist uses")
    parser.add_argument("--extra-cells", default="", help="more kit cells for --cells-out, comma-separated")
    parser.add_argument("--wire-load", help="Liberty file whose default wire-load model sets each net's wire")
    args = parser.parse_args(argv)

    outputs = [args.out] + ([args.cells_out] if args.cells_out else [])
    try:
        kit = read_kit(args.kit)
        module = read_module(args.netlist, args.top)
        order = args.ports.split() if args.ports else None
        wire_load = read_wire_load(args.wire_load) if args.wire_load else None
        lines, used = convert(module, args.top, kit, order, source=args.netlist, wire_load=wire_load)
        extra = {name for name in args.extra_cells.replace(",", " ").split()}
        library = cell_library(kit, used | extra, args.kit) if args.cells_out else None
    except NetlistError as error:
        for path in outputs:
            if os.path.exists(path):
                os.remove(path)
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    write_lines(args.out, lines)
    if library is not None:
        write_lines(args.cells_out, library)
    instances = [cell.get("type") for cell in module.get("cells", {}).values()]
    devices = sum(transistors(kit, cell) for cell in instances)
    print(f"netlist_to_spice: {args.out}: {len(instances)} cells of {len(used)} types, {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
