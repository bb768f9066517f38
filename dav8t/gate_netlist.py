import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CONTROLLER_PORTS = [
    ("CLK", "input", 1),
    ("RST_N", "input", 1),
    ("EN", "input", 1),
    ("WE", "input", 1),
    ("A", "input", 4),
    ("D", "input", 16),
    ("REN_FAR", "input", 1),
    ("WEN_FAR", "input", 1),
    ("addr", "output", 4),
    ("ren", "output", 1),
    ("wen", "output", 1),
    ("wdata", "output", 16),
]

SUPPLIES = ("VDD", "VSS")
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


class NetlistError(Exception):
    pass


@dataclass
class Cell:
    pins: list
    outputs: set


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list
    vectors: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


# KIT VIEWS
# Node order comes from the kit's .subckt lines and pin directions from its
# Liberty file. Yosys' own write_spice follows the Liberty pin order, which
# the kit's subcircuits do not.

def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cells cannot be read")
    base = Path(root) / STDCELL
    return (base / "spice" / "sg13g2_stdcell.spice",
            base / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def read_subckt_pins(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    pins = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"{path}: no .subckt lines")
    return pins


LIBERTY_TOKEN = re.compile(
    r'"[^"]*"'
    r'|/\*.*?\*/'
    r'|(?P<group>\w+)\s*\(\s*"?(?P<arg>[\w\[\]]*)"?\s*\)\s*\{'
    r'|(?P<open>\{)'
    r'|(?P<close>\})'
    r'|(?P<key>\w+)\s*:\s*"?(?P<value>\w+)"?\s*;',
    re.S)


def read_liberty_outputs(path):
    outputs = {}
    stack = []
    for match in LIBERTY_TOKEN.finditer(Path(path).read_text()):
        if match["group"]:
            stack.append((match["group"], match["arg"]))
        elif match["open"]:
            stack.append(("", ""))
        elif match["close"]:
            if not stack:
                raise NetlistError(f"{path}: unbalanced braces")
            stack.pop()
        elif match["key"] == "direction" and len(stack) >= 2:
            (cell_kind, cell), (pin_kind, pin) = stack[-2], stack[-1]
            if cell_kind == "cell" and pin_kind == "pin":
                outputs.setdefault(cell, set())
                if match["value"] == "output":
                    outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"{path}: no cells with pin directions")
    return outputs


def read_kit(spice_path=None, liberty_path=None):
    if spice_path is None or liberty_path is None:
        default_spice, default_liberty = kit_paths()
        spice_path = spice_path or default_spice
        liberty_path = liberty_path or default_liberty
    pins = read_subckt_pins(spice_path)
    outputs = read_liberty_outputs(liberty_path)
    return {name: Cell(pins[name], outputs[name]) for name in pins if name in outputs}


# VERILOG PARSING
# Only the structural subset that write_verilog -noattr -noexpr produces is
# accepted. Anything else stops the conversion with its line number.

VERILOG_TOKEN = re.compile(
    r"(?P<space>\s+)"
    r"|(?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))"
    r"|(?P<escaped>\\\S+)"
    r"|(?P<number>\d*'[sS]?[bBhH][0-9a-fA-FxXzZ_]+|\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<punct>[()\[\]{}.,;:=])",
    re.S)


def tokenize(text):
    tokens = []
    position, line = 0, 1
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        if not match:
            bad = text[position:].split("\n", 1)[0]
            raise NetlistError(f"line {line}: cannot parse '{bad.strip()}'")
        kind = match.lastgroup
        if kind == "escaped":
            tokens.append(("name", match.group()[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    tokens.append(("end", "", line))
    return tokens


def parse_number(text, line):
    if "'" not in text:
        return int(text)
    width, value = text.split("'")
    value = value.lstrip("sS")
    base, digits = value[0].lower(), value[1:].replace("_", "").lower()
    if base == "h":
        bits = "".join(c * 4 if c in "xz" else format(int(c, 16), "04b") for c in digits)
    else:
        bits = digits
    width = int(width) if width else len(bits)
    bits = bits.rjust(width, "0")[-width:]
    return [("const", bit) for bit in bits]


class Parser:
    def __init__(self, text):
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self, kind=None, value=None):
        token = self.tokens[self.index]
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise NetlistError(f"line {token[2]}: expected {wanted}, found '{token[1]}'")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "punct":
            self.index += 1
            return True
        return False

    def module(self):
        self.take("name", "module")
        module = Module(self.take("name")[1], [])
        self.take("punct", "(")
        if not self.accept(")"):
            module.ports.append(self.take("name")[1])
            while self.accept(","):
                module.ports.append(self.take("name")[1])
            self.take("punct", ")")
        self.take("punct", ";")
        while True:
            kind, word, line = self.peek()
            if kind == "name" and word == "endmodule":
                self.index += 1
                break
            if kind != "name":
                raise NetlistError(f"line {line}: cannot parse statement at '{word}'")
            if word in ("input", "output", "wire"):
                self.declaration(module)
            elif word == "assign":
                self.index += 1
                left = self.expression()
                self.take("punct", "=")
                right = self.expression()
                self.take("punct", ";")
                module.assigns.append((left, right, line))
            else:
                module.instances.append(self.instance())
        if self.peek()[0] != "end":
            raise NetlistError(f"line {self.peek()[2]}: text after endmodule")
        return module

    def declaration(self, module):
        kind, line = self.take("name")[1], self.peek()[2]
        bits = None
        if self.accept("["):
            high = parse_number(self.take("number")[1], line)
            self.take("punct", ":")
            low = parse_number(self.take("number")[1], line)
            self.take("punct", "]")
            step = 1 if high >= low else -1
            bits = list(range(high, low - step, -step))
        names = [self.take("name")[1]]
        while self.accept(","):
            names.append(self.take("name")[1])
        self.take("punct", ";")
        for name in names:
            if name in module.vectors and module.vectors[name] != bits:
                raise NetlistError(f"line {line}: '{name}' declared with two ranges")
            module.vectors[name] = bits
            if kind != "wire":
                module.directions[name] = kind

    def expression(self):
        kind, word, line = self.peek()
        if kind == "number":
            self.index += 1
            value = parse_number(word, line)
            if isinstance(value, int):
                raise NetlistError(f"line {line}: unsized number {word}")
            return value
        if self.accept("{"):
            bits = self.expression()
            while self.accept(","):
                bits += self.expression()
            self.take("punct", "}")
            return bits
        name = self.take("name")[1]
        if self.accept("["):
            high = parse_number(self.take("number")[1], line)
            low = high
            if self.accept(":"):
                low = parse_number(self.take("number")[1], line)
            self.take("punct", "]")
            step = 1 if high >= low else -1
            return [("ref", name, i, line) for i in range(high, low - step, -step)]
        return [("ref", name, None, line)]

    def instance(self):
        cell, line = self.take("name")[1], self.peek()[2]
        instance = Instance(cell, self.take("name")[1], line)
        self.take("punct", "(")
        if not self.accept(")"):
            while True:
                self.take("punct", ".")
                pin = self.take("name")[1]
                self.take("punct", "(")
                bits = [] if self.peek()[1] == ")" else self.expression()
                self.take("punct", ")")
                if pin in instance.pins:
                    raise NetlistError(f"line {line}: pin {pin} of {instance.name} connected twice")
                instance.pins[pin] = bits
                if not self.accept(","):
                    break
            self.take("punct", ")")
        self.take("punct", ";")
        return instance


def parse_verilog(text):
    return Parser(text).module()


# NET RESOLUTION

def legal_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nets:
    """Union of Verilog bits into nodes, with assigns merging them."""

    def __init__(self, module):
        self.module = module
        self.parent = {}

    def bit(self, reference):
        if reference[0] == "const":
            if reference[1] not in "01":
                raise NetlistError(f"constant {reference[1]} cannot be tied in SPICE")
            return ("const", reference[1])
        _, name, index, line = reference
        if name not in self.module.vectors:
            raise NetlistError(f"line {line}: '{name}' is not declared")
        bits = self.module.vectors[name]
        if index is None:
            if bits is not None:
                raise NetlistError(f"line {line}: '{name}' is a vector used as one bit")
        elif bits is None or index not in bits:
            raise NetlistError(f"line {line}: '{name}[{index}]' is out of range")
        return ("net", name, index)

    def find(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def expand(module, name):
    bits = module.vectors[name]
    if bits is None:
        return [("ref", name, None, 0)]
    return [("ref", name, i, 0) for i in bits]


def convert(verilog_text, kit, ports, source="netlist"):
    module = parse_verilog(verilog_text)
    nets = Nets(module)

    # PORTS
    declared = set(module.ports)
    expected = {name for name, _, _ in ports}
    if declared != expected:
        missing = sorted(expected - declared)
        extra = sorted(declared - expected)
        raise NetlistError(f"{module.name} ports differ, missing {missing}, unexpected {extra}")
    port_nodes = []
    port_of_bit = {}
    for name, direction, width in ports:
        if module.directions.get(name) != direction:
            raise NetlistError(f"port {name} is {module.directions.get(name)}, not {direction}")
        bits = module.vectors[name]
        if (1 if bits is None else len(bits)) != width:
            raise NetlistError(f"port {name} has a width other than {width}")
        if bits is None:
            keys = [(("net", name, None), name.upper())]
        else:
            keys = [(("net", name, i), f"{name.upper()}{i}") for i in sorted(bits)]
        for key, node in keys:
            port_of_bit[key] = node
            port_nodes.append(node)

    # ASSIGNS
    for left, right, line in module.assigns:
        left_bits = [nets.bit(b) for b in left]
        right_bits = [nets.bit(b) for b in right]
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"line {line}: assign joins {len(left_bits)} bits to {len(right_bits)}")
        for a, b in zip(left_bits, right_bits):
            nets.union(a, b)

    # INSTANCES
    drivers = {}
    loads = set()
    rows = []
    for instance in module.instances:
        cell = kit.get(instance.cell)
        if cell is None:
            raise NetlistError(f"line {instance.line}: unknown cell {instance.cell} ({instance.name})")
        signal_pins = [p for p in cell.pins if p not in SUPPLIES]
        for pin in instance.pins:
            if pin not in signal_pins:
                raise NetlistError(f"line {instance.line}: {instance.cell} has no pin {pin} ({instance.name})")
        connections = []
        for pin in signal_pins:
            if pin not in instance.pins:
                raise NetlistError(f"line {instance.line}: pin {pin} of {instance.name} is missing")
            bits = instance.pins[pin]
            if pin in cell.outputs and not bits:
                connections.append(None)
                continue
            if len(bits) != 1:
                raise NetlistError(f"line {instance.line}: pin {pin} of {instance.name} "
                                   f"is connected to {len(bits)} bits")
            key = nets.bit(bits[0])
            if pin in cell.outputs:
                if key[0] == "const":
                    raise NetlistError(f"line {instance.line}: output {pin} of {instance.name} "
                                       f"drives a constant")
                drivers.setdefault(nets.find(key), []).append(f"{instance.name}.{pin}")
            elif key[0] != "const":
                loads.add((nets.find(key), f"{instance.name}.{pin}"))
            connections.append(key)
        rows.append((instance, cell, connections))

    # DRIVERS
    for name, direction, _ in ports:
        if direction == "input":
            for bit in expand(module, name):
                drivers.setdefault(nets.find(nets.bit(bit)), []).append(f"port {name}")
    for root, sources in drivers.items():
        if root[0] == "const":
            raise NetlistError(f"{', '.join(sources)} drives a net tied to a constant")
        if len(sources) > 1:
            raise NetlistError(f"net {root[1]} has {len(sources)} drivers: {', '.join(sources)}")
    for root, pin in sorted(loads, key=str):
        if root not in drivers and root[0] != "const":
            raise NetlistError(f"net {root[1]} into {pin} has no driver")
    for name, direction, _ in ports:
        if direction == "output":
            for bit in expand(module, name):
                root = nets.find(nets.bit(bit))
                if root not in drivers and root[0] != "const":
                    label = name if bit[2] is None else f"{name}[{bit[2]}]"
                    raise NetlistError(f"output {label} has no driver")

    # NODE NAMES
    node_of_root = {}
    for key, node in port_of_bit.items():
        root = nets.find(key)
        if root in node_of_root:
            raise NetlistError(f"ports {node_of_root[root]} and {node} are one net, "
                               f"which a subcircuit cannot express without a buffer")
        if root[0] == "const":
            raise NetlistError(f"port {node} is tied to a constant, which needs a tie cell")
        node_of_root[root] = node
    taken = {n.lower() for n in port_nodes} | {s.lower() for s in SUPPLIES} | {"0", "gnd"}

    def node(key):
        root = nets.find(key)
        if root[0] == "const":
            return "VDD" if root[1] == "1" else "VSS"
        if root not in node_of_root:
            _, name, index = root
            base = legal_name(name if index is None else f"{name}_{index}")
            candidate, suffix = base, 1
            while candidate.lower() in taken:
                candidate, suffix = f"{base}_{suffix}", suffix + 1
            taken.add(candidate.lower())
            node_of_root[root] = candidate
        return node_of_root[root]

    # OUTPUT
    lines = [f"* {module.name} on sg13g2 cells, written by dav8t.gate_netlist from {source}"]
    header = port_nodes + list(SUPPLIES)
    lines.append(f".subckt {module.name} " + " ".join(header[:12]))
    for start in range(12, len(header), 12):
        lines.append("+ " + " ".join(header[start:start + 12]))
    names = set()
    for instance, cell, connections in rows:
        name = "X" + legal_name(instance.name)
        if name.lower() in names:
            raise NetlistError(f"instance name {name} is used twice")
        names.add(name.lower())
        signal = iter(connections)
        nodes = []
        for pin in cell.pins:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            key = next(signal)
            nodes.append(f"{name}_{pin}_open" if key is None else node(key))
        lines.append(f"{name} {' '.join(nodes)} {instance.cell}")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dav8t.gate_netlist",
        description="Write a Yosys gate netlist on sg13g2 cells as a SPICE subcircuit")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--cells", type=Path, help="kit SPICE library (default from PDK_ROOT)")
    parser.add_argument("--liberty", type=Path, help="kit Liberty file (default from PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        kit = read_kit(args.cells, args.liberty)
        text = convert(args.verilog.read_text(), kit, CONTROLLER_PORTS, source=str(args.verilog))
    except (NetlistError, OSError) as error:
        print(f"gate_netlist: {args.verilog}: {error}", file=sys.stderr)
        return 1
    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
