#!/usr/bin/env python3
"""Write the Yosys gate netlist of rimdet_seq as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys

TOP = "rimdet_seq"
PORTS = ["EN", "CLK", "los_raw", "LOS", "pd", "pdb", "pre", "preb", "VDDD", "VSSD"]
SUPPLY_PINS = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}
CONSTANTS = {"0": "VSSD", "1": "VDDD"}
UNSUPPORTED = {"reg", "always", "initial", "generate", "function", "task", "parameter",
               "localparam", "supply0", "supply1", "tri", "module", "defparam"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<number>\d+\s*'\s*[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_]+|\d+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=])
""", re.VERBOSE | re.DOTALL)


class NetlistError(Exception):
    pass


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        if match.lastgroup in ("space", "comment"):
            continue
        value = match.group()
        if match.lastgroup == "escaped":
            value = value[1:]
        elif match.lastgroup == "number":
            value = re.sub(r"\s", "", value)
        tokens.append((match.lastgroup, value))
    return tokens


def constant_bits(literal):
    """Bits of a sized literal, most significant first, as '0' and '1'."""
    match = re.fullmatch(r"(\d+)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_]+)", literal)
    if not match:
        raise NetlistError(f"cannot read constant {literal}")
    width = int(match.group(1))
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"constant {literal} has x or z bits")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()])
    return list(format(value, "b").zfill(width)[-width:])


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def peek_kind(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("unexpected end of netlist")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def take_name(self):
        kind, value = self.take()
        if kind not in ("name", "escaped"):
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def take_int(self):
        kind, value = self.take()
        if kind != "number" or "'" in value:
            raise NetlistError(f"expected an index, found {value!r}")
        return int(value)


def parse_module(text):
    """Declarations, bit-level assigns and cell instances of the one module in text."""
    parser = Parser(tokenize(text))
    widths = {}
    directions = {}
    assigns = []
    instances = []

    parser.take("module")
    name = parser.take_name()
    if name != TOP:
        raise NetlistError(f"module is {name}, expected {TOP}")
    parser.take("(")
    while parser.peek() != ")":
        parser.take_name()
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    def bits(expression_parser):
        """Expand one expression into a list of bit names or constants, MSB first."""
        if expression_parser.peek() == "{":
            expression_parser.take("{")
            result = []
            while True:
                result += bits(expression_parser)
                if expression_parser.peek() == ",":
                    expression_parser.take(",")
                    continue
                expression_parser.take("}")
                return result
        if expression_parser.peek_kind() == "number":
            _, value = expression_parser.take()
            return ["'" + bit for bit in constant_bits(value)]
        net = expression_parser.take_name()
        if net not in widths:
            raise NetlistError(f"undeclared net {net}")
        msb, lsb = widths[net]
        if expression_parser.peek() == "[":
            expression_parser.take("[")
            high = expression_parser.take_int()
            low = high
            if expression_parser.peek() == ":":
                expression_parser.take(":")
                low = expression_parser.take_int()
            expression_parser.take("]")
        else:
            high, low = msb, lsb
        if msb is None:
            if (high, low) != (None, None):
                raise NetlistError(f"bit select on scalar net {net}")
            return [net]
        step = -1 if high >= low else 1
        for bit in (high, low):
            if not min(msb, lsb) <= bit <= max(msb, lsb):
                raise NetlistError(f"{net}[{bit}] is out of range")
        return [f"{net}[{bit}]" for bit in range(high, low + step, step)]

    while True:
        keyword = parser.peek()
        if keyword is None:
            raise NetlistError("missing endmodule")
        if keyword == "endmodule":
            parser.take()
            break

        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            if keyword == "inout":
                raise NetlistError("inout ports are not supported")
            msb = lsb = None
            if parser.peek() == "[":
                parser.take("[")
                msb = parser.take_int()
                parser.take(":")
                lsb = parser.take_int()
                parser.take("]")
            while True:
                net = parser.take_name()
                if net in widths and widths[net] != (msb, lsb):
                    raise NetlistError(f"{net} declared twice with different widths")
                widths[net] = (msb, lsb)
                if keyword != "wire":
                    directions[net] = keyword
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
            continue

        if keyword == "assign":
            parser.take()
            left = bits(parser)
            parser.take("=")
            right = bits(parser)
            parser.take(";")
            if len(left) != len(right):
                raise NetlistError(f"assign of {len(right)} bits to {len(left)} bits")
            assigns += zip(left, right)
            continue

        if keyword in UNSUPPORTED:
            raise NetlistError(f"cannot map a {keyword} statement")
        cell = parser.take_name()
        instance = parser.take_name()
        parser.take("(")
        pins = {}
        while parser.peek() != ")":
            parser.take(".")
            pin = parser.take_name()
            parser.take("(")
            connection = None
            if parser.peek() != ")":
                connection = bits(parser)
                if len(connection) != 1:
                    raise NetlistError(f"{instance}.{pin} connects {len(connection)} bits")
                connection = connection[0]
            parser.take(")")
            if pin in pins:
                raise NetlistError(f"{instance}.{pin} connected twice")
            pins[pin] = connection
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")
        instances.append((cell, instance, pins))

    if parser.peek() is not None:
        raise NetlistError(f"text after endmodule: {parser.peek()!r}")
    return directions, assigns, instances


def read_cell_ports(spice_path):
    """Port order of every .subckt in the kit's cell netlist."""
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


def read_cell_outputs(verilog_path):
    """Output pins of every cell, from the kit's blackbox Verilog."""
    outputs = {}
    with open(verilog_path) as handle:
        text = handle.read()
    for match in re.finditer(r"^module\s+(\w+)\s*\((.*?)^endmodule", text, re.M | re.S):
        outputs[match.group(1)] = set(re.findall(r"^\s*output\s+(\w+)\s*;", match.group(2), re.M))
    return outputs


class Aliases:
    """Union-find over net bits joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(net):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))
    return name if name[0].isalpha() or name[0] == "_" else "n" + name


def convert(netlist_path, spice_path, cell_ports, cell_outputs):
    with open(netlist_path) as handle:
        directions, assigns, instances = parse_module(handle.read())

    if set(directions) != set(PORTS[:-2]):
        raise NetlistError(f"ports are {sorted(directions)}, expected {PORTS[:-2]}")

    # Resolve aliases
    aliases = Aliases()
    for left, right in assigns:
        aliases.join(left, right)
    groups = {}
    for net in list(aliases.parent):
        groups.setdefault(aliases.find(net), set()).add(net)

    node_of = {}
    for members in groups.values():
        ports = sorted(member for member in members if member in directions)
        constants = sorted({CONSTANTS[member[1:]] for member in members if member.startswith("'")})
        if len(ports) + len(constants) > 1:
            # Two ports, or a port and a supply, would need a buffer cell between them.
            raise NetlistError(f"assigns short {' and '.join(ports + constants)}")
        if ports or constants:
            representative = (ports + constants)[0]
        else:
            representative = spice_name(
                min(members, key=lambda member: (member.startswith("_"), member)))
        for member in members:
            node_of[member] = representative

    owners = {supply.lower(): "'" + value for value, supply in CONSTANTS.items()}

    def node(net):
        if net.startswith("'"):
            return CONSTANTS[net[1:]]
        name = node_of.get(net, net if net in directions else spice_name(net))
        if net in node_of and name in CONSTANTS.values():
            return name
        # ngspice folds case, so distinct nets must differ in more than case
        electrical = aliases.find(net) if net in aliases.parent else net
        if owners.setdefault(name.lower(), electrical) != electrical:
            raise NetlistError(f"net {net} clashes with another net as node {name}")
        return name

    # Cell lines
    lines = []
    drivers = {}
    loads = {}
    instance_names = set()
    for cell, instance, pins in instances:
        if cell not in cell_ports:
            raise NetlistError(f"{instance}: {cell} is not a kit cell")
        if cell not in cell_outputs:
            raise NetlistError(f"{instance}: no pin directions for {cell}")
        order = cell_ports[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"{instance}: {cell} has no signal pin {pin}")
        name = "x" + spice_name(instance)
        if name.lower() in instance_names:
            raise NetlistError(f"instance name {name} is used twice")
        instance_names.add(name.lower())

        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pins.get(pin) is None:
                if pin not in cell_outputs[cell]:
                    raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
                nodes.append(f"{name}_{pin}_open")
                continue
            net = node(pins[pin])
            if pin in cell_outputs[cell]:
                if net in CONSTANTS.values():
                    raise NetlistError(f"{instance}: output {pin} drives a supply")
                drivers.setdefault(net.lower(), []).append(f"{instance}.{pin}")
            else:
                loads.setdefault(net.lower(), []).append(f"{instance}.{pin}")
            nodes.append(net)
        lines.append(" ".join([name] + nodes + [cell]))

    # Connectivity
    for port, direction in directions.items():
        if direction == "input":
            drivers.setdefault(port.lower(), []).append(port)
        else:
            loads.setdefault(port.lower(), []).append(port)
    for net in loads:
        if net in (supply.lower() for supply in CONSTANTS.values()):
            continue
        if len(drivers.get(net, [])) != 1:
            raise NetlistError(f"net {net} has drivers {drivers.get(net, [])}")
    for net, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"net {net} has drivers {sources}")

    with open(spice_path, "w") as handle:
        handle.write(f"* Generated by scripts/seq_spice.py from {netlist_path}. Do not edit.\n")
        handle.write(f".subckt {TOP} {' '.join(PORTS)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(".ends\n")
    return sorted({cell for cell, _, _ in instances})


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("netlist", nargs="?", default="build/seq/rimdet_seq.v")
    arguments.add_argument("spice", nargs="?", default="build/seq/rimdet_seq.spice")
    arguments.add_argument("--cells", help="list of kit cells used, one a line "
                           "(default: beside the SPICE file, ending .cells)")
    options = arguments.parse_args()
    cells_path = options.cells or os.path.splitext(options.spice)[0] + ".cells"
    if not pdk_root:
        sys.exit("seq_spice: PDK_ROOT is not set")

    cell_library = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd")
    try:
        cell_ports = read_cell_ports(os.path.join(cell_library, "spice", "sky130_fd_sc_hd.spice"))
        cell_outputs = read_cell_outputs(
            os.path.join(cell_library, "verilog", "sky130_fd_sc_hd__blackbox.v"))
        cells = convert(options.netlist, options.spice, cell_ports, cell_outputs)
    except (NetlistError, OSError) as error:
        sys.exit(f"seq_spice: {error}")

    with open(cells_path, "w") as handle:
        handle.write("\n".join(cells) + "\n")
    print("\n".join(cells))


if __name__ == "__main__":
    main()
