#!/usr/bin/env python3
import argparse
import json
import re
import sys


def kit_ports(spice_path):
    ports = {}
    with open(spice_path) as spice:
        for line in spice:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def node_names(module, top_ports):
    # Ports keep their pin names (TRIM[3] becomes TRIM3), other nets get a
    # public name where Yosys kept one and a number otherwise.
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f"{port}{index}"
    missing = sorted(set(names.values()) ^ set(top_ports))
    if missing:
        sys.exit(f"ports and netlist disagree on {' '.join(missing)}")

    public = sorted((net for net in module["netnames"].items() if not net[1]["hide_name"]), key=lambda net: net[0])
    for name, info in public:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                plain = re.sub(r"\W", "_", name)
                names[bit] = plain if len(bits) == 1 else f"{plain}_{index}"
    return names


def write_subckt(module, name, ports, cells, output):
    names = node_names(module, [port for port in ports if port not in ("VDDD", "VSSD")])
    supplies = {"VDD": "VDDD", "VSS": "VSSD"}
    lines = [f".subckt {name} {' '.join(ports)}"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in cells:
            sys.exit(f"{instance}: {kind} is not a kit cell")
        extra = set(cell["connections"]) - set(cells[kind])
        if extra:
            sys.exit(f"{instance}: {kind} has no pin {' '.join(sorted(extra))}")
        nodes = []
        for pin in cells[kind]:
            if pin in supplies:
                nodes.append(supplies[pin])
                continue
            bits = cell["connections"].get(pin, [None])
            if len(bits) != 1 or isinstance(bits[0], str):
                sys.exit(f"{instance}: pin {pin} is tied to {bits}, so run hilomap first")
            nodes.append(names.get(bits[0], f"n{bits[0]}") if bits[0] is not None else f"open{number}_{pin}")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(".ends")
    output.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit_spice", help="kit standard-cell SPICE library, for each cell's port order")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, VDDD and VSSD included")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    with open(arguments.netlist) as netlist:
        design = json.load(netlist)
    if arguments.top not in design["modules"]:
        sys.exit(f"{arguments.netlist} has no module {arguments.top}")
    with open(arguments.output, "w") as output:
        write_subckt(design["modules"][arguments.top], arguments.name, arguments.ports.split(),
                     kit_ports(arguments.kit_spice), output)


if __name__ == "__main__":
    main()
