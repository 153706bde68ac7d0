#!/usr/bin/env python3
"""Convert a flat Yosys gate netlist of sky130_fd_sc_hd cells into a SPICE subcircuit."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RAILS = ("vdd", "vss")
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
KEYWORDS = {"always", "assign", "begin", "end", "endmodule", "function", "generate", "initial",
            "inout", "input", "integer", "localparam", "module", "output", "parameter", "reg",
            "supply0", "supply1", "task", "tri", "wire"}


class ConversionError(Exception):
    pass


# kit views

def read_cell_ports(path):
    """Port order of every .subckt in the kit's SPICE file, by cell name."""
    cells = {}
    current = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and current is not None:
                cells[current].extend(line[1:].split())
                continue
            current = None
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                current = fields[1]
                cells[current] = fields[2:]
    if not cells:
        raise ConversionError(f"no .subckt found in {path}")
    return cells


LIBERTY_GROUP = re.compile(
    r'\b(cell|pg_pin|pin)\s*\(\s*"?([^")\s]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?')


def read_pin_directions(path):
    """Pin directions by cell from a Liberty file, so outputs may be left open."""
    with open(path) as handle:
        text = handle.read()
    directions = {}
    cell = pin = None
    for match in LIBERTY_GROUP.finditer(text):
        group, name, direction = match.groups()
        if group == "cell":
            cell, pin = name, None
            directions[cell] = {}
        elif group == "pin":
            pin = name
        elif group == "pg_pin":
            pin = None
        elif cell is not None and pin is not None:
            directions[cell].setdefault(pin, direction)
    if not directions:
        raise ConversionError(f"no cells found in {path}")
    return directions


# tokens

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<constant>\d*\s*'\s*[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<symbol>[()\[\]{},;:.=#])
  | (?P<other>\S)
""", re.VERBOSE | re.DOTALL)


@dataclass
class Token:
    kind: str
    text: str
    line: int
    escaped: bool = False


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise ConversionError(f"line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line, escaped=True))
        elif kind not in ("space", "comment"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


# netlist

@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    port_order: list
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        position = self.index + offset
        return self.tokens[position] if position < len(self.tokens) else None

    def line(self):
        token = self.peek() or (self.tokens[-1] if self.tokens else None)
        return token.line if token else 0

    def take(self, expected=None, kind=None):
        token = self.peek()
        if token is None:
            raise ConversionError(f"unexpected end of file, expected {expected or kind}")
        if expected is not None and token.text != expected:
            raise ConversionError(f"line {token.line}: expected '{expected}', found '{token.text}'")
        if kind is not None and token.kind != kind:
            raise ConversionError(f"line {token.line}: expected a {kind}, found '{token.text}'")
        self.index += 1
        return token

    def at(self, text):
        token = self.peek()
        return token is not None and token.text == text

    def modules(self):
        modules = []
        while self.peek() is not None:
            keyword = self.take(kind="name")
            if keyword.text != "module":
                raise ConversionError(f"line {keyword.line}: unparsed statement starting with '{keyword.text}'")
            modules.append(self.module())
        return modules

    def module(self):
        name = self.take(kind="name").text
        ports = []
        if self.at("#"):
            raise ConversionError(f"line {self.line()}: module parameters are not supported")
        if self.at("("):
            self.take("(")
            while not self.at(")"):
                ports.append(self.take(kind="name").text)
                if not self.at(")"):
                    self.take(",")
            self.take(")")
        self.take(";")
        module = Module(name, ports)

        while True:
            token = self.peek()
            if token is None:
                raise ConversionError(f"module {name} has no endmodule")
            if token.text == "endmodule":
                self.take()
                break
            if token.text in ("input", "output", "inout"):
                self.declaration(module, self.take().text)
            elif token.text == "wire":
                self.take()
                self.declaration(module, None)
            elif token.text == "assign":
                self.take()
                self.assignment(module)
            elif token.kind == "name" and (token.escaped or token.text not in KEYWORDS) and \
                    self.peek(1) is not None and self.peek(1).kind == "name":
                self.instance(module)
            else:
                raise ConversionError(f"line {token.line}: unparsed statement starting with '{token.text}'")

        for port in module.port_order:
            if port not in module.directions:
                raise ConversionError(f"module {name}: port {port} has no direction")
        return module

    def range(self):
        if not self.at("["):
            return None
        self.take("[")
        msb = int(self.take(kind="number").text)
        self.take(":")
        lsb = int(self.take(kind="number").text)
        self.take("]")
        return msb, lsb

    def declaration(self, module, direction):
        if direction is not None and self.at("wire"):
            self.take()
        width = self.range()
        while True:
            token = self.take(kind="name")
            if direction is not None:
                if token.text not in module.port_order:
                    raise ConversionError(f"line {token.line}: {token.text} is declared {direction} but is not a port")
                module.directions[token.text] = direction
            previous = module.ranges.get(token.text, width)
            if previous != width:
                raise ConversionError(f"line {token.line}: {token.text} is declared with two widths")
            module.ranges[token.text] = width
            if self.at("="):
                raise ConversionError(f"line {token.line}: net declaration assignments are not supported")
            if self.at(";"):
                self.take()
                return
            self.take(",")

    def assignment(self, module):
        line = self.line()
        left = self.expression(module)
        self.take("=")
        right = self.expression(module)
        self.take(";")
        if len(left) != len(right):
            raise ConversionError(f"line {line}: assign of {len(right)} bits to {len(left)} bits")
        for bit in left:
            if bit[0] == "const":
                raise ConversionError(f"line {line}: a constant on the left of an assign")
        module.assigns.append((line, left, right))

    def instance(self, module):
        cell = self.take(kind="name")
        name = self.take(kind="name").text
        instance = Instance(cell.text, name, cell.line)
        self.take("(")
        while not self.at(")"):
            if self.peek() is None:
                raise ConversionError(f"unexpected end of file in instance {name}")
            if not self.at("."):
                raise ConversionError(f"line {self.line()}: instance {name} must connect its pins by name")
            self.take(".")
            pin = self.take(kind="name").text
            self.take("(")
            bits = [] if self.at(")") else self.expression(module)
            self.take(")")
            if pin in instance.pins:
                raise ConversionError(f"line {cell.line}: pin {pin} of {name} is connected twice")
            if len(bits) > 1:
                raise ConversionError(f"line {cell.line}: pin {pin} of {name} is given {len(bits)} bits")
            instance.pins[pin] = bits[0] if bits else None
            if not self.at(")"):
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append(instance)

    def expression(self, module):
        """Bits of a net expression, most significant first."""
        token = self.peek()
        if token is None:
            raise ConversionError("unexpected end of file in an expression")
        if token.text == "{":
            self.take()
            bits = []
            while True:
                bits.extend(self.expression(module))
                if self.at("}"):
                    self.take()
                    return bits
                self.take(",")
        if token.kind == "constant":
            self.take()
            return constant_bits(token)
        if token.kind != "name":
            raise ConversionError(f"line {token.line}: expected a net, found '{token.text}'")

        self.take()
        if token.text not in module.ranges:
            raise ConversionError(f"line {token.line}: net {token.text} is not declared")
        width = module.ranges[token.text]
        if self.at("["):
            self.take("[")
            high = int(self.take(kind="number").text)
            low = high
            if self.at(":"):
                self.take(":")
                low = int(self.take(kind="number").text)
            self.take("]")
            if width is None:
                raise ConversionError(f"line {token.line}: bit select on scalar {token.text}")
            bits = list(range(high, low - 1, -1)) if high >= low else list(range(high, low + 1))
            for bit in bits:
                if not min(width) <= bit <= max(width):
                    raise ConversionError(f"line {token.line}: {token.text}[{bit}] is outside its range")
            return [("net", token.text, bit) for bit in bits]
        if width is None:
            return [("net", token.text, None)]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [("net", token.text, bit) for bit in range(msb, lsb + step, step)]


def constant_bits(token):
    text = token.text.replace("_", "").replace(" ", "")
    size, _, value = text.partition("'")
    base = value[0].lower()
    if base == "s":
        value = value[1:]
        base = value[0].lower()
    digits = value[1:].lower()
    if not size:
        raise ConversionError(f"line {token.line}: unsized constant {token.text}")
    width = int(size)
    if any(digit in "xz?" for digit in digits):
        raise ConversionError(f"line {token.line}: constant {token.text} is undefined or floating")
    number = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    return [("const", (number >> bit) & 1, None) for bit in range(width - 1, -1, -1)]


# nets

class Nets:
    """Merges the bits joined by assigns into nets, with ports and rails kept apart."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        root_first, root_second = self.find(first), self.find(second)
        if root_first != root_second:
            self.parent[root_second] = root_first


def bit_key(bit):
    if bit[0] == "const":
        return ("rail", RAILS[1 - bit[1]], None)
    return bit


def joined_name(name, index):
    return name if index is None else f"{name}{index}"


def spice_safe(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return cleaned if cleaned[:1].isalpha() else "n" + cleaned


def convert(module, cell_ports, pin_directions):
    nets = Nets()
    for line, left, right in module.assigns:
        for target, source in zip(left, right):
            nets.join(bit_key(source), bit_key(target))

    # ports and rails
    port_bits = []
    for port in module.port_order:
        width = module.ranges[port]
        if width is None:
            port_bits.append(("net", port, None))
        else:
            msb, lsb = width
            step = -1 if msb >= lsb else 1
            port_bits.extend(("net", port, bit) for bit in range(msb, lsb + step, step))

    names = {}
    used = set()
    for rail in RAILS:
        names[nets.find(("rail", rail, None))] = rail
        used.add(rail.lower())
    pins = list(RAILS)
    for bit in port_bits:
        name = spice_safe(joined_name(bit[1], bit[2]))
        root = nets.find(bit)
        if name.lower() in used:
            raise ConversionError(f"port bit {name} clashes with a supply or another port")
        if root in names:
            raise ConversionError(
                f"port {name} is joined to {names[root]} by an assign, which needs a buffer or tie cell")
        names[root] = name
        used.add(name.lower())
        pins.append(name)

    def net_name(bit):
        root = nets.find(bit_key(bit))
        if root not in names:
            base = spice_safe(joined_name(root[1], root[2]))
            candidate, suffix = base, 1
            # SPICE node names are case-insensitive.
            while candidate.lower() in used:
                candidate, suffix = f"{base}_{suffix}", suffix + 1
            names[root] = candidate
            used.add(candidate.lower())
        return names[root]

    # instances
    lines = []
    instance_names = set()
    for instance in module.instances:
        if instance.cell not in cell_ports:
            raise ConversionError(f"line {instance.line}: unknown cell {instance.cell} (instance {instance.name})")
        order = cell_ports[instance.cell]
        directions = pin_directions.get(instance.cell, {})
        for pin in instance.pins:
            if pin not in order:
                raise ConversionError(f"line {instance.line}: cell {instance.cell} has no pin {pin}")

        nodes = []
        for pin in order:
            bit = instance.pins.get(pin)
            # Tie cells come with one of HI and LO connected, so an open output is left on a net of its own.
            if bit is not None:
                nodes.append(net_name(bit))
            elif pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif directions.get(pin) == "output":
                nodes.append(net_name(("net", f"{instance.name}_{pin}_open", None)))
            else:
                raise ConversionError(
                    f"line {instance.line}: instance {instance.name} of {instance.cell} is missing pin {pin}")

        name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance.name)
        candidate, suffix = name, 1
        while candidate.lower() in instance_names:
            candidate, suffix = f"{name}_{suffix}", suffix + 1
        instance_names.add(candidate.lower())
        lines.append(" ".join([candidate] + nodes + [instance.cell]))

    return pins, lines


def default_kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, CELL_LIBRARY, *parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist written by Yosys write_verilog -noattr")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert when the netlist holds several")
    parser.add_argument("--cells", default=default_kit_path("spice", "sky130_fd_sc_hd.spice"),
                        help="kit SPICE file that gives each cell's port order")
    parser.add_argument("--liberty", default=default_kit_path("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
                        help="kit Liberty file that gives pin directions")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.cells or not arguments.liberty:
            raise ConversionError("PDK_ROOT is not set, so give --cells and --liberty")
        with open(arguments.netlist) as handle:
            text = handle.read()
        modules = Parser(tokenize(text)).modules()
        if not modules:
            raise ConversionError(f"no module in {arguments.netlist}")
        if arguments.top:
            chosen = [module for module in modules if module.name == arguments.top]
            if not chosen:
                raise ConversionError(f"no module {arguments.top} in {arguments.netlist}")
            module = chosen[0]
        elif len(modules) == 1:
            module = modules[0]
        else:
            raise ConversionError("the netlist holds several modules, so give --top")

        pins, lines = convert(module, read_cell_ports(arguments.cells), read_pin_directions(arguments.liberty))
    except (ConversionError, OSError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    source = os.path.basename(arguments.netlist)
    output = [f"* Generated by scripts/verilog_to_spice.py from {source}. Do not edit.",
              f".subckt {module.name} {' '.join(pins)}"]
    output.extend(lines)
    output.append(f".ends {module.name}")
    directory = os.path.dirname(arguments.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(output) + "\n")
    print(f"{arguments.output}: {len(lines)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
