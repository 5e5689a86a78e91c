#!/usr/bin/env python3
"""Yosys JSON netlist to a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


def read_cell_pins(spice_path):
    """Return the pin order of every .subckt in the kit's cell netlist."""
    pins = {}
    lines = Path(spice_path).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
        index += 1
    if not pins:
        raise ValueError(f"no .subckt found in {spice_path}")
    return pins


def read_pin_directions(liberty_path):
    """Return the direction of every pin of every cell in a Liberty file."""
    directions = {}
    cell = None
    pin = None
    for line in Path(liberty_path).read_text().splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if match:
            cell = directions.setdefault(match.group(1), {})
            continue
        match = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if match:
            pin = match.group(1)
            continue
        match = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
        if match and cell is not None and pin is not None:
            cell[pin] = match.group(1)
            pin = None
    if not directions:
        raise ValueError(f"no cells found in {liberty_path}")
    return directions


def node_name(name, bit, width):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return base if width == 1 else f"{base}_{bit}"


def convert(module_name, module, cell_pins, pin_directions):
    # Name port bits, MSB first within each bus, in RTL port order
    nodes = {}
    port_nodes = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for offset in reversed(range(len(bits))):
            node = node_name(name, offset, len(bits))
            if isinstance(bits[offset], str):
                raise ValueError(f"port bit {node} is tied to the constant {bits[offset]}")
            if bits[offset] in nodes:
                raise ValueError(f"port bit {node} shares a net with {nodes[bits[offset]]}")
            nodes[bits[offset]] = node
            port_nodes.append(node)

    # Name internal nets after public wires where there is one
    taken = set(nodes.values()) | set(SUPPLIES)
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for offset, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in nodes:
                node = "w_" + node_name(name, offset, len(net["bits"]))
                if node not in taken:
                    nodes[bit] = node
                    taken.add(node)

    # Wrap the port list eight nodes a line
    terminals = port_nodes + list(SUPPLIES)
    lines = [f".subckt {module_name}"]
    for start in range(0, len(terminals), 8):
        lines.append("+ " + " ".join(terminals[start:start + 8]))
    unused = 0
    for index, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in cell_pins:
            raise ValueError(f"cell {name} has type {kind}, which the kit does not define")
        connections = cell["connections"]
        extra = set(connections) - set(cell_pins[kind])
        if extra:
            raise ValueError(f"cell {name} ({kind}) has pins {sorted(extra)} unknown to the kit")
        terminals = []
        for pin in cell_pins[kind]:
            if pin in SUPPLIES:
                terminals.append(pin)
                continue
            bits = connections.get(pin)
            if bits is None:
                if pin_directions.get(kind, {}).get(pin) != "output":
                    raise ValueError(f"cell {name} ({kind}) leaves input pin {pin} open")
                unused += 1
                terminals.append(f"open_{unused}")
                continue
            if len(bits) != 1 or isinstance(bits[0], str):
                raise ValueError(f"cell {name} ({kind}) pin {pin} is tied to {bits}")
            terminals.append(nodes.setdefault(bits[0], f"n{bits[0]}"))
        lines.append(f"x{index} " + " ".join(terminals) + f" {kind}")
    lines.append(f".ends {module_name}")
    return port_nodes, len(module["cells"]), lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("cells", help="the kit's standard-cell SPICE netlist")
    parser.add_argument("liberty", help="the Liberty file used for mapping")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="rtc_encoder")
    args = parser.parse_args()

    try:
        design = json.loads(Path(args.json).read_text())
        module = design["modules"][args.top]
        cell_pins = read_cell_pins(args.cells)
        pin_directions = read_pin_directions(args.liberty)
        ports, count, lines = convert(args.top, module, cell_pins, pin_directions)
    except (OSError, KeyError, ValueError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    header = [
        f"* {args.top}, mapped to kit standard cells",
        "* Ports: each bus MSB first in RTL port order, then VDD VSS",
        "* Needs the kit's sg13g2_stdcell.spice",
    ]
    Path(args.output).write_text("\n".join(header + lines) + "\n")
    print(f"netlist_spice: {count} cells, {len(ports)} signal ports written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
