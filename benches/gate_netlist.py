#!/usr/bin/env python3
# ============================================================================
# gate_netlist.py -- synthesised Verilog netlist to a SPICE subcircuit
# ============================================================================
"""Usage: gate_netlist.py NETLIST.v CELLS.spice CELLS.v OUTPUT.sp

Writes the one flat module of NETLIST.v as a .subckt of the same name. Its
ports follow the module header, each bus from its left index to its right
(code[8] down to code[0]), then VDD and VSS. Cell pins follow the .subckt
lines of CELLS.spice, and CELLS.v gives each pin's direction. Anything the
converter cannot read, an unknown cell or pin, an open input or a net read
but never driven ends the run with exit status 1.
"""

import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def cell_ports(text):
    """Port order of every .subckt in a SPICE text."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unreadable .subckt line: {line.strip()}")
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError("no .subckt in the cell netlist")
    return ports


def cell_devices(text):
    """Number of device lines in every .subckt of a SPICE text."""
    counts, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            counts[current] = 0
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xmrcd":
            counts[current] += 1
    return counts


def cell_directions(text):
    """Direction of every pin of every module in a Verilog cell library."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    directions = {}
    for name, body in re.findall(r"\bmodule\s+(\w+)\s*\(.*?\)\s*;(.*?)\bendmodule\b", text, re.DOTALL):
        pins = {}
        for direction, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
            for pin in names.split(","):
                pins[pin.strip()] = direction
        directions[name] = pins
    return directions


# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d+'[bBoOdDhH][0-9a-zA-Z_?]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE)


def tokens(text):
    """(kind, text, line) of every token, comments and attributes dropped."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    text = re.sub(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", blank, text, flags=re.DOTALL)
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group(0)
        if kind != "space":
            if kind == "escaped":
                value = value[1:]
            found.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return found


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

class Module:
    def __init__(self):
        self.name = None
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            return ("end", "", self.tokens[-1][2] if self.tokens else 0)
        return self.tokens[self.position]

    def take(self, *kinds, value=None):
        kind, text, line = self.peek()
        if kind not in kinds or (value is not None and text != value):
            wanted = value if value is not None else " or ".join(kinds)
            raise NetlistError(f"line {line}: expected {wanted}, found {text or 'the end'!r}")
        self.position += 1
        return text

    def accept(self, value):
        kind, text, _ = self.peek()
        if kind == "symbol" and text == value:
            self.position += 1
            return True
        return False

    def number(self):
        return int(self.take("number"))

    def identifier(self):
        return self.take("name", "escaped")

    def module(self):
        module = Module()
        self.take("name", value="module")
        module.name = self.identifier()
        self.take("symbol", value="(")
        if not self.accept(")"):
            module.ports.append(self.identifier())
            while self.accept(","):
                module.ports.append(self.identifier())
            self.take("symbol", value=")")
        self.take("symbol", value=";")

        while True:
            kind, text, line = self.peek()
            if kind == "name" and text == "endmodule":
                self.position += 1
                break
            if kind == "name" and text in ("input", "output", "wire"):
                self.declaration(module)
            elif kind == "name" and text == "assign":
                self.position += 1
                target = self.expression(module)
                self.take("symbol", value="=")
                source = self.expression(module)
                self.take("symbol", value=";")
                if len(target) != len(source):
                    raise NetlistError(f"line {line}: assign of {len(source)} bits to {len(target)}")
                module.assigns.append((target, source, line))
            elif kind in ("name", "escaped"):
                self.instance(module)
            else:
                raise NetlistError(f"line {line}: cannot read {text!r}")

        if self.peek()[0] != "end":
            raise NetlistError(f"line {self.peek()[2]}: text after endmodule, the netlist must be one flat module")
        for port in module.ports:
            if module.directions.get(port) not in ("input", "output"):
                raise NetlistError(f"port {port} has no input or output declaration")
        return module

    def declaration(self, module):
        keyword, line = self.take("name"), self.peek()[2]
        span = None
        if self.accept("["):
            left = self.number()
            self.take("symbol", value=":")
            right = self.number()
            self.take("symbol", value="]")
            span = (left, right)
        names = [self.identifier()]
        while self.accept(","):
            names.append(self.identifier())
        self.take("symbol", value=";")
        for name in names:
            if name in module.ranges and module.ranges[name] != span:
                raise NetlistError(f"line {line}: {name} declared with two widths")
            module.ranges[name] = span
            if keyword != "wire":
                if name not in module.ports:
                    raise NetlistError(f"line {line}: {keyword} {name} is not in the module header")
                module.directions[name] = keyword

    def instance(self, module):
        line = self.peek()[2]
        cell = self.identifier()
        name = self.identifier()
        self.take("symbol", value="(")
        pins = {}
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    raise NetlistError(f"line {line}: {name} has a connection by position")
                pin = self.identifier()
                if pin in pins:
                    raise NetlistError(f"line {line}: {name} connects {pin} twice")
                self.take("symbol", value="(")
                bits = [] if self.accept(")") else self.expression(module)
                if bits:
                    self.take("symbol", value=")")
                if len(bits) > 1:
                    raise NetlistError(f"line {line}: {name}.{pin} is given {len(bits)} bits")
                pins[pin] = bits[0] if bits else None
                if not self.accept(","):
                    break
            self.take("symbol", value=")")
        self.take("symbol", value=";")
        module.instances.append((cell, name, pins, line))

    def expression(self, module):
        """Bits of an expression, most significant first."""
        kind, text, line = self.peek()
        if kind == "symbol" and text == "{":
            self.position += 1
            bits = self.expression(module)
            while self.accept(","):
                bits += self.expression(module)
            self.take("symbol", value="}")
            return bits
        if kind == "constant":
            self.position += 1
            return constant_bits(text, line)
        name = self.identifier()
        if name not in module.ranges:
            raise NetlistError(f"line {line}: {name} is not declared")
        span = module.ranges[name]
        if not self.accept("["):
            return [(name, None)] if span is None else [(name, index) for index in indices(*span)]
        if span is None:
            raise NetlistError(f"line {line}: {name} is a single bit")
        left = self.number()
        right = self.number() if self.accept(":") else left
        self.take("symbol", value="]")
        for index in (left, right):
            if index not in indices(*span):
                raise NetlistError(f"line {line}: {name}[{index}] is outside its range")
        return [(name, index) for index in indices(left, right)]


def indices(left, right):
    step = -1 if left > right else 1
    return list(range(left, right + step, step))


def constant_bits(text, line):
    width, value = text.split("'")
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[value[0].lower()]
    digits = value[1:].replace("_", "")
    try:
        number = int(digits, base)
    except ValueError:
        raise NetlistError(f"line {line}: constant {text} is not 0 or 1 in every bit") from None
    width = int(width)
    if width < 1 or number >= 1 << width:
        raise NetlistError(f"line {line}: constant {text} does not fit its width")
    return [("'const", (number >> bit) & 1) for bit in reversed(range(width))]


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

class Nets:
    """Union of the bits that assigns join."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(bit):
    name, index = bit
    text = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return text if index is None else f"{text}_{index}"


def preference(bit):
    """Hierarchical and generated names last, so that a class takes its plain name."""
    name = bit[0]
    return (name.startswith("_"), "." in name, len(spice_name(bit)), spice_name(bit))


def convert(verilog, spice, library, order=None):
    """SPICE lines of the netlist, and its count of devices. The subcircuit's
    ports follow order where it is given, because a flow may write the module
    header in another order than the RTL's."""
    module = Parser(verilog).module()
    ports = cell_ports(spice)
    devices = cell_devices(spice)
    directions = cell_directions(library)

    nets = Nets()
    for target, source, line in module.assigns:
        for left, right in zip(target, source):
            if left[0] == "'const":
                raise NetlistError(f"line {line}: assign to a constant")
            nets.join(left, right)

    if order is not None and sorted(order) != sorted(module.ports):
        raise NetlistError(f"ports {' '.join(module.ports)} differ from {' '.join(order)}")
    port_bits = []
    for port in order or module.ports:
        span = module.ranges[port]
        bits = [(port, None)] if span is None else [(port, index) for index in indices(*span)]
        port_bits += [(bit, module.directions[port]) for bit in bits]

    # Drivers and readers of every class
    for cell, name, pins, line in module.instances:
        for bit in pins.values():
            if bit is not None:
                nets.find(bit)
    drivers, readers = {}, {}

    def note(table, bit, what):
        table.setdefault(nets.find(bit), []).append(what)

    for bit in list(nets.parent):
        if bit[0] == "'const":
            note(drivers, bit, "a constant")
    for bit, direction in port_bits:
        note(drivers if direction == "input" else readers, bit, f"port {spice_name(bit)}")
    for cell, name, pins, line in module.instances:
        if cell not in ports:
            raise NetlistError(f"line {line}: {name} is of cell {cell}, which the cell netlist lacks")
        if cell not in directions:
            raise NetlistError(f"line {line}: {name} is of cell {cell}, which the Verilog cells lack")
        for pin, bit in pins.items():
            if pin not in ports[cell] or pin in SUPPLIES:
                raise NetlistError(f"line {line}: {name} connects {pin}, not a signal pin of {cell}")
            if bit is None:
                continue
            direction = directions[cell].get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"line {line}: {cell}.{pin} has no input or output direction")
            note(drivers if direction == "output" else readers, bit, f"{name}.{pin}")
        for pin in ports[cell]:
            if pin not in SUPPLIES and pins.get(pin) is None and directions[cell].get(pin) != "output":
                raise NetlistError(f"line {line}: {name} leaves input {pin} open")

    for root, what in readers.items():
        if root not in drivers:
            raise NetlistError(f"net of {what[0]} is read but never driven")
    for root, what in drivers.items():
        if len(what) > 1 and any("." in item for item in what):
            raise NetlistError(f"net of {what[0]} has drivers {', '.join(what)}")

    # One node name per class
    owners = {supply.lower(): supply for supply in SUPPLIES}

    def claim(text, owner):
        if owners.setdefault(text.lower(), owner) != owner:
            raise NetlistError(f"two nets become the SPICE node {text}")
        return text

    members = {}
    for bit in nets.parent:
        members.setdefault(nets.find(bit), []).append(bit)
    node, ties = {}, []
    for bit, _ in port_bits:
        root = nets.find(bit)
        name = claim(spice_name(bit), bit)
        if root in node:
            ties.append((name, node[root]))
        else:
            node[root] = name
    for root, bits in members.items():
        values = {bit[1] for bit in bits if bit[0] == "'const"}
        if len(values) > 1:
            raise NetlistError(f"net of {spice_name(bits[0])} is tied to both 0 and 1")
        if values:
            supply = "VDD" if values.pop() else "VSS"
            if root in node:
                ties.append((node[root], supply))
            else:
                node[root] = supply
        elif root not in node:
            node[root] = claim(spice_name(min(bits, key=preference)), root)

    lines = [f".subckt {module.name} " + " ".join(spice_name(bit) for bit, _ in port_bits) + " VDD VSS"]
    instances, count = set(), 0
    for cell, name, pins, line in module.instances:
        label = f"x{spice_name((name, None))}"
        if label.lower() in instances:
            raise NetlistError(f"line {line}: two instances become {label}")
        instances.add(label.lower())
        connections = []
        for pin in ports[cell]:
            if pin in SUPPLIES:
                connections.append(pin)
            elif pins.get(pin) is None:
                connections.append(claim(f"{label[1:]}_{pin}_open", (name, pin)))
            else:
                connections.append(node[nets.find(pins[pin])])
        lines.append(f"{label} " + " ".join(connections) + f" {cell}")
        count += devices.get(cell, 0)
    for number, (first, second) in enumerate(ties):
        lines.append(f"vtie{number} {first} {second} 0")
    lines.append(f".ends {module.name}")
    return [wrap(line) for line in lines], count


def wrap(line, width=100):
    words, lines, current = line.split(), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 4:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    netlist, spice, library, output = (Path(argument) for argument in arguments)
    lines, count = convert(netlist.read_text(), spice.read_text(), library.read_text())
    header = f"* {output.name} -- {netlist.name} in the kit's cells, {count} devices"
    output.write_text("\n".join([header, *lines, ""]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (NetlistError, OSError) as error:
        print(f"gate_netlist.py: {error}", file=sys.stderr)
        sys.exit(1)
