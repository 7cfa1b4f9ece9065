# ---------------------------------------------------------------------------
# gates.py  routed r2r_ctrl netlist as a SPICE subcircuit
# ---------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUBCKT = "r2r_ctrl"
SUPPLIES = ["vdd", "vss"]
SIGNALS = ["clk", "rst_n", "gain1", "gain0", "sel2", "sel1", "sel0"]
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Fill and tap cells hold no devices, and decaps only load the supply, which
# every bench drives from a source, so all three are left out.
DROPPED = re.compile(r"^sky130_(fd|ef)_sc_hd__(fill|tap|decap)")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<punct>[()\[\]:;,.{}=#])
""", re.VERBOSE)


class GatesError(Exception):
    pass


# ---------------------------------------------------------------- Verilog

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict                      # pin -> net key, or None when left open


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)           # port names in header order
    directions: dict = field(default_factory=dict)      # port -> input/output/inout
    nets: dict = field(default_factory=dict)            # net -> None or (msb, lsb)
    instances: list = field(default_factory=list)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise GatesError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        if match.lastgroup != "space":
            found.append((match.lastgroup, match.group()))
    return found


class Parser:
    def __init__(self, text):
        self.items = tokens(text)
        self.index = 0

    def peek(self):
        return self.items[self.index][1] if self.index < len(self.items) else None

    def take(self, expected=None):
        if self.index >= len(self.items):
            raise GatesError(f"netlist ends early, expected {expected or 'more'}")
        kind, value = self.items[self.index]
        if expected is not None and value != expected:
            raise GatesError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def identifier(self):
        kind, value = self.take()
        if kind == "name":
            return value
        if kind == "escaped":
            return value[1:]
        raise GatesError(f"expected a name, found {value!r}")

    def integer(self):
        kind, value = self.take()
        if kind != "number" or not value.isdigit():
            raise GatesError(f"expected an index, found {value!r}")
        return int(value)

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        msb = self.integer()
        self.take(":")
        lsb = self.integer()
        self.take("]")
        return msb, lsb

    def net(self):
        """A net key: name or name[index]; escaped names stand as written."""
        kind, value = self.items[self.index] if self.index < len(self.items) else (None, None)
        if kind == "number":
            raise GatesError(f"constant {value} on a pin: the netlist must use tie cells")
        if value == "{":
            raise GatesError("concatenation on a pin is not supported")
        name = self.identifier()
        if kind == "escaped":
            return "\\" + name
        if self.peek() == "[":
            self.take("[")
            bit = self.integer()
            self.take("]")
            return f"{name}[{bit}]"
        return name

    def module(self):
        self.take("module")
        module = Module(self.identifier())
        self.take("(")
        while self.peek() != ")":
            module.ports.append(self.identifier())
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")

        while True:
            word = self.peek()
            if word is None:
                raise GatesError("netlist ends without endmodule")
            if word == "endmodule":
                self.take()
                break
            if word in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif word == "assign":
                raise GatesError("assign statements are not supported")
            else:
                self.instance(module)

        if self.peek() is not None:
            raise GatesError(f"text after endmodule: {self.peek()!r}")
        return module

    def declaration(self, module):
        _, kind = self.take()
        bits = self.range()
        while True:
            name = self.identifier()
            if kind != "wire":
                if name not in module.ports:
                    raise GatesError(f"{kind} {name} is not in the module's port list")
                module.directions[name] = kind
            if name in module.nets and module.nets[name] != bits:
                raise GatesError(f"{name} is declared twice with different widths")
            module.nets[name] = bits
            if self.peek() == ",":
                self.take(",")
                continue
            self.take(";")
            break

    def instance(self, module):
        cell = self.identifier()
        if self.peek() == "#":
            raise GatesError(f"parameters on {cell} are not supported")
        name = self.identifier()
        pins = {}
        self.take("(")
        while self.peek() != ")":
            self.take(".")
            pin = self.identifier()
            self.take("(")
            net = None if self.peek() == ")" else self.net()
            self.take(")")
            if pin in pins:
                raise GatesError(f"{name}: pin {pin} connected twice")
            pins[pin] = net
            if self.peek() == ",":
                self.take(",")
            elif self.peek() != ")":
                raise GatesError(f"{name}: expected ',' or ')' after pin {pin}")
        self.take(")")
        self.take(";")
        module.instances.append(Instance(cell, name, pins))


def parse_verilog(text):
    return Parser(text).module()


# ---------------------------------------------------------------- kit SPICE

def read_cells(text):
    """{cell: (ports, lines)} for every .subckt of a SPICE library."""
    cells = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise GatesError(f"cell library line {index + 1}: .subckt without a name")
            start = index
            header = list(words)
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                header += lines[index][1:].split()
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                index += 1
            if index == len(lines):
                raise GatesError(f"cell {header[1]} has no .ends")
            ports = [word for word in header[2:] if "=" not in word]
            cells[header[1]] = (ports, lines[start:index + 1])
        index += 1
    if not cells:
        raise GatesError("cell library holds no .subckt")
    return cells


# ---------------------------------------------------------------- netlist

def node_name(key):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", key.lstrip("\\"))


def port_nodes(module):
    """Net key of every top-level port bit -> subcircuit port name."""
    nodes = {}
    for port in module.ports:
        if port not in module.directions:
            raise GatesError(f"port {port} has no direction")
        bits = module.nets[port]
        if bits is None:
            nodes[port] = port
        else:
            msb, lsb = bits
            for bit in range(min(msb, lsb), max(msb, lsb) + 1):
                nodes[f"{port}[{bit}]"] = f"{port}{bit}"
    if sorted(nodes.values()) != sorted(SIGNALS):
        raise GatesError(f"ports {sorted(nodes.values())} differ from {SUBCKT}'s {sorted(SIGNALS)}")
    return nodes


def declared(module, key):
    if key.startswith("\\"):
        return module.nets.get(key[1:], "missing") is None
    match = re.fullmatch(r"(.+)\[(\d+)\]", key)
    if match:
        bits = module.nets.get(match[1])
        if not isinstance(bits, tuple):
            return False
        return min(bits) <= int(match[2]) <= max(bits)
    return key in module.nets and module.nets[key] is None


def spice_netlist(module, cells, source="the routed netlist", name=f"{SUBCKT}.spice"):
    if module.name != SUBCKT:
        raise GatesError(f"module {module.name} is not {SUBCKT}")
    ports = port_nodes(module)
    names = {}
    used = []
    lines = []
    dropped = 0
    open_pins = 0

    for instance in module.instances:
        if DROPPED.match(instance.cell):
            dropped += 1
            continue
        if instance.cell not in cells:
            raise GatesError(f"{instance.name}: cell {instance.cell} is not in the cell library")
        cell_ports, _ = cells[instance.cell]
        unknown = sorted(set(instance.pins) - set(cell_ports))
        if unknown:
            raise GatesError(f"{instance.name}: {instance.cell} has no pin {', '.join(unknown)}")

        nodes = []
        for pin in cell_ports:
            if pin in POWER_PINS:
                if pin in instance.pins:
                    raise GatesError(f"{instance.name}: supply pin {pin} in the netlist is not supported")
                nodes.append(POWER_PINS[pin])
                continue
            key = instance.pins.get(pin)
            if key is None:
                open_pins += 1
                nodes.append(f"open_{open_pins}")
                continue
            if not declared(module, key):
                raise GatesError(f"{instance.name}: net {key} is not declared")
            if key in ports:
                nodes.append(ports[key])
                continue
            node = node_name(key)
            if names.setdefault(node, key) != key:
                raise GatesError(f"nets {names[node]} and {key} both map to node {node}")
            nodes.append(node)

        element = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance.name.lstrip("\\"))
        lines.append(f"{element} {' '.join(nodes)} {instance.cell}")
        if instance.cell not in used:
            used.append(instance.cell)

    elements = [line.split()[0] for line in lines]
    if len(set(elements)) != len(elements):
        raise GatesError("two instances map to one element name")
    if not lines:
        raise GatesError("the netlist holds no cells")

    rule = "* " + "-" * 75
    text = [
        rule,
        f"* {name}  {SUBCKT} as routed kit cells",
        rule,
        f"* Written by r2r/gates.py from {source}, with {len(lines)} cells.",
        f"* Fill, tap and decap cells left out: {dropped}.",
        "",
        f".subckt {SUBCKT} {' '.join(SUPPLIES + SIGNALS)}",
        *lines,
        f".ends {SUBCKT}",
        "",
        "* kit cells",
    ]
    for cell in sorted(used):
        text += cells[cell][1] + [""]
    return "\n".join(text)


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise GatesError(f"no {what} {path}: {error.strerror}") from None


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m r2r.gates NETLIST.v CELLS.spice OUTPUT.spice", file=sys.stderr)
        return 2
    verilog, library, output = argv
    try:
        module = parse_verilog(read(verilog, "netlist"))
        cells = read_cells(read(library, "cell library"))
        text = spice_netlist(module, cells, Path(verilog).name, Path(output).name)
    except GatesError as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
