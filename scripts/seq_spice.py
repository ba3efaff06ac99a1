#!/usr/bin/env python3
"""Write the Yosys JSON netlist of rimdet_seq as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import os
import re
import sys

TOP = "rimdet_seq"
PORTS = ["EN", "CLK", "signal", "ack", "LOS", "pd", "pre", "VDDD", "VSSD"]
SUPPLY_PINS = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}
CONSTANTS = {"0": "VSSD", "1": "VDDD"}


class NetlistError(Exception):
    pass


def read_cell_ports(spice_path):
    """Port order of every .subckt in a cell netlist."""
    ports = {}
    with open(spice_path) as handle:
        lines = handle.read().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.lower().startswith(".subckt"):
            continue
        while index < len(lines) and lines[index].startswith("+"):
            line += " " + lines[index][1:]
            index += 1
        fields = [field for field in line.split()[1:] if "=" not in field]
        ports[fields[0]] = fields[1:]
    return ports


def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))
    return name if name[0].isalpha() or name[0] == "_" else "n" + name


def verilog_names(module):
    # Private ($) names are numbered the way write_verilog numbers them (_00_, _01_, ...),
    # so nodes and instances in the SPICE carry the names of rimdet_seq.v.
    nets = sorted(name for name in module["netnames"] if name.startswith("$"))
    cells = sorted(name for name in module["cells"] if name.startswith("$"))
    taken = [*module["netnames"], *module["cells"],
             *(cell["type"] for cell in module["cells"].values())]
    offset = max((int(match.group(1)) + 1 for name in taken
                  if (match := re.fullmatch(r"_(\d+)_?", name))), default=0)
    digits = len(str(max(offset + len(nets) + len(cells) - 1, 0)))
    return {name: f"_{offset + index:0{digits}d}_" for index, name in enumerate(nets + cells)}


def net_nodes(module, renamed):
    """SPICE node of every net bit: its port, else its first public name, else a private one."""
    names = {}
    for net, details in module["netnames"].items():
        bits = details["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            name = renamed.get(net, net)
            if len(bits) > 1:
                position = len(bits) - 1 - index if details.get("upto") else index
                name = f"{name}[{details.get('offset', 0) + position}]"
            names.setdefault(bit, []).append(name)

    nodes = {}
    for bit, candidates in names.items():
        ports = sorted(name for name in candidates if name in module["ports"])
        if len(ports) > 1:
            raise NetlistError(f"ports {' and '.join(ports)} are one net and need a buffer cell")
        nodes[bit] = ports[0] if ports else spice_name(
            min(candidates, key=lambda name: (name.startswith("_"), name)))
    return nodes


def convert(modules, cell_ports):
    """Instance lines of every cell, in the subcircuit pin order of the cell library."""
    if TOP not in modules:
        raise NetlistError(f"no module {TOP}")
    module = modules[TOP]
    ports = module["ports"]
    if set(ports) != set(PORTS[:-2]):
        raise NetlistError(f"ports are {sorted(ports)}, expected {PORTS[:-2]}")
    for port, details in ports.items():
        if details["direction"] not in ("input", "output"):
            raise NetlistError(f"port {port} is {details['direction']}")
        if len(details["bits"]) != 1 or isinstance(details["bits"][0], str):
            raise NetlistError(f"port {port} must be one bit and not a constant")

    renamed = verilog_names(module)
    nodes = net_nodes(module, renamed)

    # ngspice folds case, so nets that differ only in case would be shorted
    owners = {supply.lower(): supply for supply in CONSTANTS.values()}

    def node(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise NetlistError(f"constant {bit!r} has no supply")
            return CONSTANTS[bit]
        if bit not in nodes:
            raise NetlistError(f"net bit {bit} has no name")
        if owners.setdefault(nodes[bit].lower(), bit) != bit:
            raise NetlistError(f"two nets would meet as node {nodes[bit]}")
        return nodes[bit]

    lines = []
    instances = set()
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        instance = "x" + spice_name(renamed.get(cell_name, cell_name))
        if kind not in cell_ports:
            raise NetlistError(f"{instance}: {kind} is not in the cell library")
        if kind not in modules:
            raise NetlistError(f"{instance}: no blackbox of {kind} gives its pin directions")
        if instance.lower() in instances:
            raise NetlistError(f"instance name {instance} is used twice")
        instances.add(instance.lower())

        order = cell_ports[kind]
        connections = cell["connections"]
        directions = {pin: details["direction"] for pin, details in modules[kind]["ports"].items()}
        for pin in connections:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"{instance}: {kind} has no signal pin {pin}")

        pins = []
        for pin in order:
            bits = connections.get(pin, [])
            if pin in SUPPLY_PINS:
                pins.append(SUPPLY_PINS[pin])
            elif not bits:
                if directions.get(pin) != "output":
                    raise NetlistError(f"{instance}: input {pin} of {kind} is not connected")
                pins.append(f"{instance}_{pin}_open")
            elif len(bits) > 1:
                raise NetlistError(f"{instance}: {pin} connects {len(bits)} bits")
            elif isinstance(bits[0], str) and directions.get(pin) == "output":
                raise NetlistError(f"{instance}: output {pin} of {kind} drives a supply")
            else:
                pins.append(node(bits[0]))
        lines.append(" ".join([instance, *pins, kind]))
    return lines, sorted({cell["type"] for cell in module["cells"].values()})


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("netlist", nargs="?", default="build/seq/rimdet_seq.json")
    arguments.add_argument("spice", nargs="?", default="build/seq/rimdet_seq.spice")
    arguments.add_argument("--cells", help="list of cells used, one a line "
                           "(default: beside the SPICE file, ending .cells)")
    arguments.add_argument("--library", help="cell SPICE that gives the pin order "
                           "(default: sky130_fd_sc_hd.spice under PDK_ROOT)")
    options = arguments.parse_args()
    cells_path = options.cells or os.path.splitext(options.spice)[0] + ".cells"

    library = options.library
    if not library:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("seq_spice: PDK_ROOT is not set")
        library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                               "spice", "sky130_fd_sc_hd.spice")

    try:
        cell_ports = read_cell_ports(library)
        with open(options.netlist) as handle:
            design = json.load(handle)
        lines, cells = convert(design["modules"], cell_ports)
    except (NetlistError, OSError) as error:
        sys.exit(f"seq_spice: {error}")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        sys.exit(f"seq_spice: {options.netlist} is not a Yosys JSON netlist ({error!r})")

    with open(options.spice, "w") as handle:
        handle.write(f"* Generated by scripts/seq_spice.py from {options.netlist}. Do not edit.\n")
        handle.write(f".subckt {TOP} {' '.join(PORTS)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(".ends\n")
    with open(cells_path, "w") as handle:
        handle.write("\n".join(cells) + "\n")
    print("\n".join(cells))


if __name__ == "__main__":
    main()
