"""Write a yosys gate-level netlist as a SPICE subcircuit of the kit's standard cells."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL_SUPPLY = "VDD"
CELL_GROUND = "VSS"

# Output pin names of the kit's cells. Only these may be left open.
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\].,;:={}\#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def read_cells(path):
    """Pin lists of every .subckt in a SPICE library, by cell name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library {path}: {error}") from None

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cells = {}
    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def blank(match):
    """Replace a comment or attribute by spaces, keeping its line breaks for error messages."""
    return re.sub(r"[^\n]", " ", match.group(0))


def tokenize(text, source):
    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", blank, text)

    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}:{line}: cannot parse {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            value = value[1:]
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def fail(self, message):
        if self.index < len(self.tokens):
            line = self.tokens[self.index][2]
        else:
            line = self.tokens[-1][2] if self.tokens else 1
        raise NetlistError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None, None)

    def take(self):
        token = self.peek()
        if token[0] is None:
            self.fail("unexpected end of file")
        self.index += 1
        return token

    def expect(self, value):
        kind, got, _ = self.take()
        if got != value:
            self.index -= 1
            self.fail(f"expected {value!r}, found {got!r}")

    def identifier(self):
        kind, value, _ = self.take()
        if kind not in ("name", "escaped"):
            self.index -= 1
            self.fail(f"expected a name, found {value!r}")
        return value

    def number(self):
        kind, value, _ = self.take()
        if kind != "number":
            self.index -= 1
            self.fail(f"expected a number, found {value!r}")
        return int(value)

    def at(self, value):
        return self.peek()[1] == value

    def width_range(self):
        """An optional [msb:lsb], as a list of bit indices."""
        if not self.at("["):
            return None
        self.take()
        msb = self.number()
        self.expect(":")
        lsb = self.number()
        self.expect("]")
        step = 1 if lsb <= msb else -1
        return list(range(msb, lsb - step, -step))

    def expression(self, nets):
        """One connection: a list of bit nets, or constants '0' and '1'."""
        kind, value, _ = self.peek()
        if kind == "constant":
            self.take()
            return constant_bits(value, self)
        if value == "{":
            self.take()
            bits = []
            while True:
                bits += self.expression(nets)
                if self.at("}"):
                    self.take()
                    return bits
                self.expect(",")
        name = self.identifier()
        if self.at("["):
            self.take()
            first = self.number()
            if self.at(":"):
                self.take()
                last = self.number()
                self.expect("]")
                step = 1 if last <= first else -1
                bits = [bit_name(name, index) for index in range(first, last - step, -step)]
                if name not in nets or not set(bits) <= set(nets[name]):
                    self.fail(f"{name}[{first}:{last}] is not declared")
                return bits
            self.expect("]")
            bit = bit_name(name, first)
            if name not in nets or bit not in nets[name]:
                self.fail(f"{bit} is not declared")
            return [bit]
        if name not in nets:
            self.fail(f"{name} is not declared")
        return list(nets[name])


def bit_name(name, index):
    return f"{name}[{index}]"


def constant_bits(text, parser):
    size, _, rest = text.partition("'")
    base = rest.lstrip("sS")[0].lower()
    digits = rest.lstrip("sS")[1:].replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        parser.fail(f"constant {text} has unknown or floating bits")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(size) if size else 32
    return [str((value >> bit) & 1) for bit in reversed(range(width))]


def parse_module(text, source):
    """The single module of a flat netlist: ports, nets, assigns and cell instances."""
    parser = Parser(tokenize(text, source), source)
    parser.expect("module")
    name = parser.identifier()
    header = []
    if parser.at("("):
        parser.take()
        while not parser.at(")"):
            header.append(parser.identifier())
            if not parser.at(")"):
                parser.expect(",")
        parser.take()
    parser.expect(";")

    nets = {}
    ports = {}
    assigns = []
    instances = []
    while not parser.at("endmodule"):
        kind, word, _ = parser.peek()
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            bits = parser.width_range()
            while True:
                net = parser.identifier()
                nets[net] = [net] if bits is None else [bit_name(net, index) for index in bits]
                if word != "wire":
                    ports[net] = word
                if parser.at(";"):
                    break
                parser.expect(",")
            parser.take()
        elif word == "assign":
            parser.take()
            target = parser.expression(nets)
            parser.expect("=")
            value = parser.expression(nets)
            parser.expect(";")
            if len(target) != len(value):
                parser.fail(f"assign of {len(value)} bits to {len(target)}")
            assigns += zip(target, value)
        elif kind in ("name", "escaped"):
            cell = parser.identifier()
            if parser.at("#"):
                parser.fail(f"parameters on {cell} are not supported")
            instance = parser.identifier()
            parser.expect("(")
            pins = {}
            while not parser.at(")"):
                parser.expect(".")
                pin = parser.identifier()
                parser.expect("(")
                bits = [] if parser.at(")") else parser.expression(nets)
                parser.expect(")")
                if len(bits) > 1:
                    parser.fail(f"{instance}.{pin} is connected to {len(bits)} bits")
                if pin in pins:
                    parser.fail(f"{instance}.{pin} is connected twice")
                pins[pin] = bits[0] if bits else None
                if not parser.at(")"):
                    parser.expect(",")
            parser.take()
            parser.expect(";")
            instances.append((cell, instance, pins))
        else:
            parser.fail(f"unexpected {word!r}")
    parser.take()
    if parser.peek()[0] is not None:
        parser.fail("only one module is supported")

    for port in header:
        if port not in ports:
            raise NetlistError(f"{source}: port {port} has no direction")
    return name, [(port, ports[port], nets[port]) for port in header], assigns, instances


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def convert(text, source, cells, supply, ground, order=None):
    """SPICE lines of the subcircuit, with the supply and ground added as its last two ports."""
    module, ports, assigns, instances = parse_module(text, source)
    port_bits = [bit for _, _, bits in ports for bit in bits]
    if order:
        if sorted(order) != sorted(port_bits):
            raise NetlistError(f"{source}: ports are {' '.join(port_bits)}, not {' '.join(order)}")
        port_bits = list(order)
    rails = {"1": supply, "0": ground}

    # merge assigned nets
    parent = {}

    def find(net):
        while net in parent:
            net = parent[net]
        return net

    for target, value in assigns:
        if target in rails:
            raise NetlistError(f"{source}: assign to a constant")
        root_target, root_value = find(target), find(value)
        if root_target != root_value:
            parent[root_target] = root_value

    # A group of merged nets is named after its rail or its first port. Further ports in the
    # group are joined to it by 0 V sources, because two subcircuit ports can't be one node.
    fixed = {}
    for net in list(rails) + port_bits:
        fixed.setdefault(find(net), []).append(net)
    named = {}
    joins = []
    for group, members in fixed.items():
        if "0" in members and "1" in members:
            raise NetlistError(f"{source}: assigns short the supply to ground")
        named[group] = rails.get(members[0], members[0])
        joins += [(other, named[group]) for other in members[1:]]

    def node(net):
        group = find(net)
        return named.get(group, group)

    # node names that ngspice can tell apart
    taken = {}
    for net in port_bits + [supply, ground]:
        if taken.setdefault(net.lower(), net) != net:
            raise NetlistError(f"{source}: ports {taken[net.lower()]!r} and {net!r} are one node in SPICE")

    def spice_node(net):
        if net in (supply, ground) or net in port_bits:
            return net
        name = spice_name(net)
        other = taken.setdefault(name.lower(), net)
        if other != net:
            raise NetlistError(f"{source}: nets {other!r} and {net!r} both become {name!r} in SPICE")
        return name

    for bit in port_bits:
        if spice_name(bit) != bit:
            raise NetlistError(f"{source}: port {bit!r} is not a plain SPICE name")

    lines = [f".subckt {module} {' '.join(port_bits)} {supply} {ground}"]
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{source}: cell {cell} (instance {instance}) is not in the cell library")
        cell_pins = cells[cell]
        for pin in pins:
            if pin not in cell_pins:
                raise NetlistError(f"{source}: {cell} has no pin {pin} (instance {instance})")
        nodes = []
        for pin in cell_pins:
            if pin == CELL_SUPPLY:
                nodes.append(supply)
            elif pin == CELL_GROUND:
                nodes.append(ground)
            elif pins.get(pin) is not None:
                nodes.append(spice_node(node(pins[pin])))
            elif pin in OUTPUT_PINS:
                nodes.append(spice_node(f"open_{instance}_{pin}"))
            else:
                raise NetlistError(f"{source}: input {pin} of {instance} ({cell}) is not connected")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell}")
    for number, (port, other) in enumerate(joins, 1):
        lines.append(f"vjoin{number} {port} {other} 0")
    lines.append(f".ends {module}")

    names = [line.split()[0].lower() for line in lines[1:-1]]
    if len(set(names)) != len(names):
        raise NetlistError(f"{source}: instance names collide in SPICE")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cells", help="SPICE library of the cells, by default the kit's under $PDK_ROOT")
    parser.add_argument("--ports", nargs="+", help="port order of the subcircuit, by default the module's")
    parser.add_argument("--supply", default="vddd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--no-include", action="store_true",
                        help="leave out the .include of the cell library, for a deck that includes it itself")
    arguments = parser.parse_args()

    cells_path = arguments.cells
    if cells_path is None:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("netlist_spice: PDK_ROOT is not set and no --cells was given")
        cells_path = str(Path(os.environ["PDK_ROOT"]) / KIT_CELLS)

    try:
        text = Path(arguments.netlist).read_text()
    except OSError as error:
        sys.exit(f"netlist_spice: cannot read {arguments.netlist}: {error}")
    try:
        cells = read_cells(cells_path)
        body = convert(text, arguments.netlist, cells, arguments.supply, arguments.ground,
                       arguments.ports)
    except NetlistError as error:
        sys.exit(f"netlist_spice: {error}")

    header = [f"* Generated by logic/netlist_spice.py from {arguments.netlist}, do not edit"]
    if not arguments.no_include:
        header.append(f".include {Path(cells_path).resolve()}")
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text("\n".join(header + [""] + body) + "\n")


if __name__ == "__main__":
    main()
