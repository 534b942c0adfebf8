#!/usr/bin/env python3
import os
import re
import sys

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RESERVED = {"0", "gnd", "vdd", "vss"}
UNSUPPORTED = {"reg", "parameter", "localparam", "defparam", "always", "initial", "generate",
               "function", "task", "specify", "supply0", "supply1", "tri", "wand", "wor",
               "integer", "real", "genvar"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d+\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# TOKENS

def tokenize(text, source):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}:{line}: cannot parse near {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind != "space":
            tokens.append((kind, re.sub(r"\s+", "", value), line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def fail(self, message):
        line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 0
        raise NetlistError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, kind=None, value=None):
        if self.index >= len(self.tokens):
            self.fail("unexpected end of file")
        token_kind, token_value, _ = self.tokens[self.index]
        if (kind and token_kind != kind) or (value and token_value != value):
            self.fail(f"expected {value or kind}, found {token_value!r}")
        self.index += 1
        return token_value

    def accept(self, value):
        if self.peek() == value:
            self.index += 1
            return True
        return False

    def integer(self):
        text = self.take("number")
        if not text.isdigit():
            self.fail(f"expected an index, found {text!r}")
        return int(text)


# VERILOG

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []       # header order
        self.directions = {}  # port name to input, output or inout
        self.ranges = {}      # net name to (left, right), None for a scalar
        self.assigns = []     # (left bits, right bits, line)
        self.instances = []   # (cell, instance, {pin: bit}, line)


def parse_range(parser):
    if not parser.accept("["):
        return None
    left = parser.integer()
    parser.take(value=":")
    right = parser.integer()
    parser.take(value="]")
    return (left, right)


def bus_bits(net_range, name):
    if net_range is None:
        return [(name, None)]
    left, right = net_range
    step = -1 if left > right else 1
    return [(name, index) for index in range(left, right + step, step)]


def parse_constant(parser, text):
    match = re.fullmatch(r"(\d+)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ?_]+)", text)
    if not match:
        parser.fail(f"expected a sized constant, found {text!r}")
    width = int(match.group(1))
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        parser.fail(f"constant {text} holds an undefined bit")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()])
    if width == 0 or value >= 1 << width:
        parser.fail(f"constant {text} does not fit its width")
    return [("'const", (value >> bit) & 1) for bit in range(width - 1, -1, -1)]


def parse_expression(parser, module):
    if parser.accept("{"):
        bits = parse_expression(parser, module)
        while parser.accept(","):
            bits += parse_expression(parser, module)
        parser.take(value="}")
        return bits
    kind = parser.tokens[parser.index][0] if parser.index < len(parser.tokens) else None
    if kind == "number":
        return parse_constant(parser, parser.take("number"))
    name = parser.take("name")
    if name not in module.ranges:
        parser.fail(f"net {name} is not declared")
    net_range = module.ranges[name]
    if not parser.accept("["):
        return bus_bits(net_range, name)
    if net_range is None:
        parser.fail(f"net {name} is scalar but is indexed")
    first = parser.integer()
    last = first
    if parser.accept(":"):
        last = parser.integer()
    parser.take(value="]")
    low, high = sorted(net_range)
    if not (low <= first <= high and low <= last <= high):
        parser.fail(f"index out of range on {name}")
    return bus_bits((first, last), name)


def parse_module(parser):
    parser.take(value="module")
    module = Module(parser.take("name"))
    if parser.accept("("):
        if not parser.accept(")"):
            module.ports.append(parser.take("name"))
            while parser.accept(","):
                module.ports.append(parser.take("name"))
            parser.take(value=")")
    parser.take(value=";")

    while not parser.accept("endmodule"):
        keyword = parser.peek()
        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            net_range = parse_range(parser)
            names = [parser.take("name")]
            while parser.accept(","):
                names.append(parser.take("name"))
            parser.take(value=";")
            for name in names:
                if name in module.ranges and module.ranges[name] != net_range:
                    parser.fail(f"net {name} is declared twice with different widths")
                module.ranges[name] = net_range
                if keyword != "wire":
                    if name not in module.ports:
                        parser.fail(f"{keyword} {name} is not in the module header")
                    module.directions[name] = keyword
        elif keyword == "assign":
            line = parser.tokens[parser.index][2]
            parser.take()
            left = parse_expression(parser, module)
            parser.take(value="=")
            right = parse_expression(parser, module)
            parser.take(value=";")
            if len(left) != len(right):
                parser.fail(f"assign joins {len(left)} bits to {len(right)}")
            module.assigns.append((left, right, line))
        elif keyword not in UNSUPPORTED and parser.tokens[parser.index][0] == "name":
            line = parser.tokens[parser.index][2]
            cell = parser.take("name")
            instance = parser.take("name")
            parser.take(value="(")
            pins = {}
            while True:
                if parser.peek() != ".":
                    parser.fail(f"instance {instance} must connect its pins by name")
                parser.take(value=".")
                pin = parser.take("name")
                parser.take(value="(")
                if parser.peek() == ")":
                    parser.fail(f"pin {pin} of instance {instance} is left open")
                bits = parse_expression(parser, module)
                parser.take(value=")")
                if len(bits) != 1:
                    parser.fail(f"pin {pin} of instance {instance} gets {len(bits)} bits")
                if pin in pins:
                    parser.fail(f"pin {pin} of instance {instance} is connected twice")
                pins[pin] = bits[0]
                if not parser.accept(","):
                    break
            parser.take(value=")")
            parser.take(value=";")
            module.instances.append((cell, instance, pins, line))
        else:
            parser.fail(f"unsupported statement starting with {keyword!r}")

    for port in module.ports:
        if port not in module.directions:
            parser.fail(f"port {port} has no direction")
    return module


def read_netlist(path):
    with open(path) as handle:
        parser = Parser(tokenize(handle.read(), path), path)
    modules = []
    while parser.index < len(parser.tokens):
        modules.append(parse_module(parser))
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one flat module, found {len(modules)}")
    return modules[0]


# KIT CELLS

def read_cell_ports(path):
    ports = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1]
                ports[current] = words[2:]
            elif line.startswith("+") and current:
                ports[current] += line[1:].split()
            else:
                current = None
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


# NETS

def spice_name(bit):
    name, index = bit
    text = name if index is None else f"{name}{index}"
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return text if re.match(r"[A-Za-z_]", text) else "n" + text


class Nets:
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


def convert(module, cell_ports, source, script):
    port_bits = []
    for port in module.ports:
        bits = bus_bits(module.ranges[port], port)
        port_bits += sorted(bits, key=lambda bit: -1 if bit[1] is None else bit[1])
    port_set = set(port_bits)

    # Each constant use is a node of its own until an assign joins it to a net.
    nets = Nets()
    constant_count = 0

    def node(bit):
        nonlocal constant_count
        if bit[0] == "'const":
            constant_count += 1
            bit = ("'const", bit[1], constant_count)
        nets.find(bit)
        return bit

    for left, right, line in module.assigns:
        for left_bit, right_bit in zip(left, right):
            nets.join(node(left_bit), node(right_bit))
    instances = []
    for cell, instance, pins, line in module.instances:
        instances.append((cell, instance, {pin: node(bit) for pin, bit in pins.items()}, line))
    for bit in port_bits:
        node(bit)

    # NAMING
    groups = {}
    for bit in list(nets.parent):
        groups.setdefault(nets.find(bit), []).append(bit)
    names = {}
    nodes_used = {}
    labels_used = {}
    ties = []
    shared_tie = {}

    def claim(used, name, owner):
        key = name.lower()
        if used is nodes_used and key in RESERVED:
            raise NetlistError(f"{source}: net {name} collides with a supply or ground name")
        if used.get(key, owner) != owner:
            raise NetlistError(f"{source}: name {name} is taken twice after cleaning")
        used[key] = owner

    for root, members in sorted(groups.items(), key=lambda item: str(item[0])):
        ports = [bit for bit in members if bit in port_set]
        values = {bit[1] for bit in members if bit[0] == "'const"}
        if len(ports) > 1:
            shown = ", ".join(spice_name(bit) for bit in ports)
            raise NetlistError(f"{source}: ports {shown} are joined by an assign, "
                               f"which a subcircuit cannot hold without a device")
        if len(values) > 1:
            raise NetlistError(f"{source}: an assign joins constant 0 to constant 1")
        value = values.pop() if values else None
        if ports:
            name = spice_name(ports[0])
        elif value is not None:
            if value in shared_tie:
                names[root] = shared_tie[value]
                continue
            name = "tie_hi" if value else "tie_lo"
            shared_tie[value] = name
        else:
            name = min(spice_name(bit) for bit in members)
        claim(nodes_used, name, root)
        names[root] = name
        if value is not None:
            ties.append((name, value))

    # INSTANCES
    lines = []
    driven = set()
    for cell, instance, pins, line in instances:
        if cell not in cell_ports:
            raise NetlistError(f"{source}:{line}: unknown cell {cell} (not in the kit's cell netlist)")
        order = cell_ports[cell]
        extra = sorted(set(pins) - set(order))
        if extra:
            raise NetlistError(f"{source}:{line}: cell {cell} has no pin {', '.join(extra)}")
        nodes = []
        for pin in order:
            if pin in pins:
                nodes.append(names[nets.find(pins[pin])])
                driven.add(nets.find(pins[pin]))
            elif pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            else:
                raise NetlistError(f"{source}:{line}: pin {pin} of {instance} ({cell}) is not connected")
        label = "X" + spice_name((instance, None))
        claim(labels_used, label, instance)
        lines.append(f"{label} {' '.join(nodes)} {cell}")

    # TIES
    for number, (name, high) in enumerate(ties):
        if TIE_CELL not in cell_ports:
            raise NetlistError(f"{source}: a constant needs {TIE_CELL}, which the kit lacks")
        spare = f"tie{number}_{'lo' if high else 'hi'}"
        label = f"Xtie{number}"
        claim(nodes_used, spare, spare)
        claim(labels_used, label, label)
        connection = {"HI": name if high else spare, "LO": spare if high else name}
        nodes = [connection.get(pin) or SUPPLY_PINS[pin] for pin in cell_ports[TIE_CELL]]
        lines.append(f"{label} {' '.join(nodes)} {TIE_CELL}")
    tied = {nets.find(bit) for bit in nets.parent if bit[0] == "'const"}

    for bit in port_bits:
        root = nets.find(bit)
        if module.directions[bit[0]] == "output" and root not in driven and root not in tied:
            raise NetlistError(f"{source}: output {spice_name(bit)} is connected to no cell")

    header = " ".join([module.name] + [spice_name(bit) for bit in port_bits] + ["vdd", "vss"])
    return "\n".join([f"* Generated by {script} from {source}. Do not edit.",
                      f".subckt {header}"] + lines + [f".ends {module.name}", ""])


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: spice.py GATES.v OUTPUT.spice")
    source, target = arguments
    if os.path.exists(target):
        os.remove(target)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("spice.py: PDK_ROOT is not set")
    library = os.path.join(kit, CELL_LIBRARY)
    try:
        if not os.path.isfile(library):
            raise NetlistError(f"{library}: kit cell netlist not found")
        module = read_netlist(source)
        text = convert(module, read_cell_ports(library), source, "synth/spice.py")
    except (NetlistError, OSError) as error:
        sys.exit(f"spice.py: {error}")
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv[1:])
