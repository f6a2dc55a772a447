"""Reader for the checker's structural Verilog, flattened to leaf cell instances."""
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)       # bit names in declaration order
    directions: dict = field(default_factory=dict)  # bit name -> input, output, inout
    vectors: dict = field(default_factory=dict)     # vector name -> bit names, msb first
    instances: list = field(default_factory=list)   # (master, name, {pin: bit or None}, line)


@dataclass
class Leaf:
    name: str
    master: str
    pins: dict  # pin -> flat net name, or None when left open


IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
DECLARATION = re.compile(rf"^(input|output|inout|wire)\b\s*(?:wire\b\s*)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.\s*({IDENTIFIER})\s*\(\s*(.*?)\s*\)$", re.S)
BIT = re.compile(rf"^({IDENTIFIER})(?:\s*\[\s*(\d+)\s*\])?$")


def _strip(text):
    """Text without comments, with each character's line number kept by newlines."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    return re.sub(r"^\s*`[^\n]*", "", text, flags=re.M)


def _statements(body, first_line):
    """Statements ended by ';', each with the line it starts on."""
    line = first_line
    for piece in body.split(";"):
        leading = piece[:len(piece) - len(piece.lstrip())]
        start = line + leading.count("\n")
        line += piece.count("\n")
        statement = " ".join(piece.split())
        if statement:
            yield statement, start


def _bits(name, msb, lsb):
    if msb is None:
        return [name]
    step = -1 if int(msb) >= int(lsb) else 1
    return [f"{name}[{index}]" for index in range(int(msb), int(lsb) + step, step)]


def _declare(module, words, statement, where):
    match = DECLARATION.match(statement)
    kind, msb, lsb, names = match[1], match[2], match[3], match[4]
    for name in (part.strip() for part in names.split(",")):
        if not re.fullmatch(IDENTIFIER, name):
            raise NetlistError(f"{where}: cannot read declaration '{statement}'")
        bits = _bits(name, msb, lsb)
        if msb is not None:
            module.vectors[name] = bits
        if kind != "wire":
            for bit in bits:
                module.directions[bit] = kind
            if name not in words:
                words.append(name)


def _connection_bit(module, text, where):
    """The bit a pin is tied to: a scalar, a vector's bit, or None for an open pin."""
    if text == "":
        return None
    match = BIT.match(text)
    if not match:
        raise NetlistError(f"{where}: connection '{text}' is not a net or one bit of a net")
    name, index = match[1], match[2]
    if index is None:
        if name in module.vectors:
            raise NetlistError(f"{where}: vector '{name}' tied to a one-bit pin")
        return name
    bit = f"{name}[{index}]"
    if bit not in module.vectors.get(name, []):
        raise NetlistError(f"{where}: '{bit}' is outside the declared range of '{name}'")
    return bit


def _instance(module, statement, where):
    match = INSTANCE.match(statement)
    if not match:
        raise NetlistError(f"{where}: cannot read statement '{statement[:60]}'")
    master, name, body = match[1], match[2], match[3].strip()
    pins = {}
    for part in (piece.strip() for piece in body.split(",")) if body else ():
        connection = CONNECTION.match(part)
        if not connection:
            raise NetlistError(f"{where}: instance {name} has a connection by position or a constant: '{part}'")
        pin = connection[1]
        if pin in pins:
            raise NetlistError(f"{where}: instance {name} ties pin {pin} twice")
        pins[pin] = _connection_bit(module, connection[2], where)
    module.instances.append((master, name, pins, where))


def read_modules(path):
    """Every module of a structural Verilog file, by name."""
    path = Path(path)
    try:
        text = _strip(path.read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    modules = {}
    for match in re.finditer(rf"\bmodule\s+({IDENTIFIER})\s*(\((.*?)\))?\s*;(.*?)\bendmodule\b", text, re.S):
        line = text.count("\n", 0, match.start()) + 1
        module = Module(match[1])
        words = []
        header = (match[3] or "").strip()

        # ANSI OR PLAIN PORT LIST
        if re.search(r"\b(input|output|inout)\b", header):
            for piece in re.split(r",\s*(?=(?:input|output|inout)\b)", header):
                _declare(module, words, " ".join(piece.split()), f"{path}:{line}")
        else:
            words = [word.strip() for word in header.split(",") if word.strip()]

        # BODY
        body_line = line + text.count("\n", match.start(), match.start(4))
        for statement, start in _statements(match[4], body_line):
            where = f"{path}:{start}"
            if DECLARATION.match(statement):
                _declare(module, words, statement, where)
            elif re.match(r"^(assign|always|initial|reg|parameter|localparam|generate|function|task)\b", statement):
                raise NetlistError(f"{where}: '{statement.split()[0]}' in a structural netlist")
            else:
                _instance(module, statement, where)

        for word in words:
            bits = module.vectors.get(word, [word])
            if any(bit not in module.directions for bit in bits):
                raise NetlistError(f"{path}:{line}: port {word} of {module.name} has no direction")
            module.ports.extend(bits)
        if module.name in modules:
            raise NetlistError(f"{path}:{line}: module {module.name} is defined twice")
        modules[module.name] = module
    if not modules:
        raise NetlistError(f"{path}: no module found")
    return modules


def flatten(modules, top):
    """Leaf instances of top, with hierarchical names joined by '/' as OpenROAD names them."""
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    leaves = []

    def walk(module, prefix, outside, path):
        def net(bit):
            if bit in outside:
                return outside[bit]
            return prefix + bit

        for master, name, pins, where in module.instances:
            full = prefix + name
            if master in modules:
                if master in path:
                    raise NetlistError(f"{where}: module {master} instantiates itself")
                child = modules[master]
                unknown = sorted(set(pins) - set(child.ports))
                if unknown:
                    raise NetlistError(f"{where}: {master} has no port {unknown[0]}")
                inner = {port: net(pins[port]) if pins.get(port) is not None else f"{full}/{port}" for port in child.ports}
                walk(child, full + "/", inner, path + (master,))
            else:
                leaves.append(Leaf(full, master, {pin: None if bit is None else net(bit) for pin, bit in pins.items()}))

    walk(modules[top], "", {port: port for port in modules[top].ports}, (top,))
    return leaves


def master_counts(leaves):
    return Counter(leaf.master for leaf in leaves)


def top_module(modules):
    """The one module that no other module instantiates."""
    inside = {master for module in modules.values() for master, _, _, _ in module.instances}
    tops = sorted(name for name in modules if name not in inside)
    if len(tops) != 1:
        raise NetlistError(f"expected one top module, found {len(tops)}: {' '.join(tops)}")
    return tops[0]


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 2:
        print("structural: usage: structural.py NETLIST", file=sys.stderr)
        sys.exit(1)
    try:
        print(top_module(read_modules(sys.argv[1])))
    except NetlistError as error:
        print(f"structural: {error}", file=sys.stderr)
        sys.exit(1)
