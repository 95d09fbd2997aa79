# ----------------------------------------------------------------------
# netlist.py  Cell subcircuit reader
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from . import bti

MODELS = {
    "sky130_fd_pr__nfet_01v8":     "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8":     "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}

SCALES = {
    "f":   Decimal("1e-15"),
    "p":   Decimal("1e-12"),
    "n":   Decimal("1e-9"),
    "u":   Decimal("1e-6"),
    "mil": Decimal("25.4e-6"),
    "m":   Decimal("1e-3"),
    "k":   Decimal("1e3"),
    "meg": Decimal("1e6"),
    "g":   Decimal("1e9"),
    "t":   Decimal("1e12"),
}

# Unit letters after the scale (10pF) are refused, although ngspice skips them.
# The kit never writes them, and a stray letter is more often a typing error.
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?", re.IGNORECASE)


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------
# Port roles
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Ports:
    supplies: tuple
    ground: str
    outputs: tuple
    input_supplies: tuple
    output_supplies: tuple

    def __post_init__(self):
        # Lists from a configuration file become tuples, so the roles stay hashable
        for name in ("supplies", "outputs", "input_supplies", "output_supplies"):
            value = getattr(self, name)
            if isinstance(value, list):
                value = tuple(value)
                object.__setattr__(self, name, value)
            if not isinstance(value, tuple) or not value or not all(isinstance(port, str) for port in value):
                raise NetlistError(f"ports: {name} must be a non-empty tuple of port names, not {value!r}")
        if not isinstance(self.ground, str):
            raise NetlistError(f"ports: ground must be one port name, not {self.ground!r}")
        if self.ground not in self.supplies:
            raise NetlistError(f"ports: ground {self.ground!r} is not among the supplies")
        for name in ("input_supplies", "output_supplies"):
            stray = [port for port in getattr(self, name) if port not in self.supplies]
            if stray:
                raise NetlistError(f"ports: {name} {stray} are not among the supplies")
        shared = [port for port in self.outputs if port in self.supplies]
        if shared:
            raise NetlistError(f"ports: outputs {shared} are also supplies")


OWN = Ports(supplies=("VDDL", "VDDH", "VSS"), ground="VSS", outputs=("X", "Y"),
            input_supplies=("VDDL",), output_supplies=("VDDH", "VDDL"))


# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

def number(text):
    """Value of a SPICE number such as 0.15, 650000u, 1e+06u or 2meg."""
    match = NUMBER.fullmatch(text) if isinstance(text, str) else None
    if not match:
        raise NetlistError(f"cannot read number {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else Decimal(1)
    value = float(Decimal(match.group(1)) * scale)
    if not math.isfinite(value):
        raise NetlistError(f"number {text!r} is out of range")
    return value


# ----------------------------------------------------------------------
# Elements and cell
# ----------------------------------------------------------------------

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict
    line: int

    @property
    def polarity(self):
        return MODELS[self.model]

    @property
    def chi(self):
        return bti.CHI[self.polarity]

    @property
    def width(self):
        return number(self.params["w"])

    @property
    def length(self):
        return number(self.params["l"])

    def card(self, gate=None):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {self.drain} {gate or self.gate} {self.source} {self.body} {self.model} {values}"


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    ohms: float


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    path: Path
    header: list = field(default_factory=list)
    roles: Ports = OWN
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    @property
    def inputs(self):
        return [port for port in self.ports if port not in self.roles.supplies and port not in self.roles.outputs]

    @property
    def outputs(self):
        return [port for port in self.ports if port in self.roles.outputs]

    @property
    def supplies(self):
        return [port for port in self.ports if port in self.roles.supplies]

    @property
    def ground(self):
        return self._first((self.roles.ground,), "ground port")

    @property
    def input_supply(self):
        return self._first(self.roles.input_supplies, "input supply")

    @property
    def output_supply(self):
        return self._first(self.roles.output_supplies, "output supply")

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.path}: no device {name}")

    def _first(self, candidates, role):
        for port in candidates:
            if port in self.ports:
                return port
        raise NetlistError(f"{self.path}: subcircuit {self.name} has no {role} {' or '.join(candidates)}")


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def _read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None


def _logical_lines(text):
    """Join continuation lines, keeping the number of each first line."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((line_number, stripped))
    return lines


def parse(path, expect=None, ports=OWN):
    path = Path(path)
    text = _read(path)
    name = expect or path.stem
    cell = None
    closed = False
    header = []
    try:
        lines = _logical_lines(text)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None

    for line_number, line in lines:
        where = f"{path}:{line_number}"
        if not line:
            continue
        if line.startswith("*"):
            if cell is None:
                header.append(line)
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: a second .subckt; one subcircuit per file")
            if len(words) < 3:
                raise NetlistError(f"{where}: .subckt needs a name and ports")
            if any("=" in word for word in words[2:]):
                raise NetlistError(f"{where}: subcircuit parameters are not supported")
            repeated = sorted({port for port in words[2:] if words[2:].count(port) > 1})
            if repeated:
                raise NetlistError(f"{where}: port {', '.join(repeated)} repeats")
            cell = Cell(words[1], words[2:], [], path, header, ports)
            continue
        if keyword == ".ends":
            if cell is None or closed:
                raise NetlistError(f"{where}: .ends without an open .subckt")
            if len(words) > 1 and words[1] != cell.name:
                raise NetlistError(f"{where}: .ends {words[1]} closes {cell.name}")
            closed = True
            continue
        if keyword == ".end":
            continue
        if cell is None or closed:
            raise NetlistError(f"{where}: {words[0]!r} outside the subcircuit")
        if keyword[0] in "xm":
            cell.devices.append(_device(words, where, line_number))
            continue
        if keyword[0] == "c":
            cell.capacitors.append(_passive(words, where, "capacitor", Capacitor))
            continue

        # Sign-off's extraction ties a well that only capacitors touch to
        # ground through 1e15 ohm
        if keyword[0] == "r":
            cell.resistors.append(_passive(words, where, "resistor", Resistor))
            continue
        if keyword[0] == "v" and re.fullmatch(r"vbti_\w+", keyword):
            raise NetlistError(f"{where}: {words[0]} is an ageing source; read the unaged netlist")
        raise NetlistError(f"{where}: unknown element {words[0]!r}, only X or M devices, C capacitors and R resistors are read")

    # Structure
    if cell is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    if cell.name != name:
        raise NetlistError(f"{path}: holds subcircuit {cell.name}, expected {name}")
    if not closed:
        raise NetlistError(f"{path}: subcircuit {cell.name} has no .ends")
    if not cell.devices:
        raise NetlistError(f"{path}: subcircuit {cell.name} has no devices")
    if len({device.name.lower() for device in cell.devices}) != len(cell.devices):
        raise NetlistError(f"{path}: device names repeat")
    for kind, elements in (("capacitor", cell.capacitors), ("resistor", cell.resistors)):
        if len({element.name.lower() for element in elements}) != len(elements):
            raise NetlistError(f"{path}: {kind} names repeat")

    # Port roles
    cell._first((ports.ground,), "ground port")
    if not cell.outputs:
        raise NetlistError(f"{path}: subcircuit {cell.name} has no output {' or '.join(ports.outputs)}")
    cell._first(ports.input_supplies, "input supply")
    cell._first(ports.output_supplies, "output supply")
    if not cell.inputs:
        raise NetlistError(f"{path}: subcircuit {cell.name} has no input")
    return cell


def _device(words, where, line):
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise NetlistError(f"{where}: device {words[0]} needs four nodes and a model")
    name, drain, gate, source, body, model = words[:6]
    if model not in MODELS:
        raise NetlistError(f"{where}: unknown device {model!r}")
    params = {}
    for word in words[6:]:
        match = re.fullmatch(r"([A-Za-z]\w*)=(\S+)", word)
        if not match:
            raise NetlistError(f"{where}: cannot read parameter {word!r}")
        key, value = match.group(1).lower(), match.group(2)
        try:
            number(value)
        except NetlistError:
            raise NetlistError(f"{where}: cannot read parameter {word!r}, {value!r} is not a number") from None
        if key in params:
            raise NetlistError(f"{where}: device {name} sets {key} twice")
        params[key] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: device {name} has no {key}")
        if number(params[key]) <= 0:
            raise NetlistError(f"{where}: device {name} has {key}={params[key]}")
    return Device(name, drain, gate, source, body, model, params, line)


def _passive(words, where, kind, element):
    if len(words) != 4:
        raise NetlistError(f"{where}: {kind} {words[0]} needs two nodes and a value")
    name, first, second, value = words
    try:
        amount = number(value)
    except NetlistError:
        raise NetlistError(f"{where}: {kind} {name} value {value!r} is not a number") from None
    if amount <= 0:
        raise NetlistError(f"{where}: {kind} {name} has value {value}, which is not positive")
    return element(name, first, second, amount)


# ----------------------------------------------------------------------
# Library blocks and mending
# ----------------------------------------------------------------------

def subcircuit(path, name):
    """Text of the one .subckt NAME ... .ends block in a file of many."""
    path = Path(path)
    lines = _read(path).splitlines(keepends=True)
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if start is not None:
                raise NetlistError(f"{path}:{index + 1}: subcircuit {name} again, first at line {start + 1}")
            start = index
        elif start is None or end is not None:
            continue
        elif keyword == ".subckt":
            raise NetlistError(f"{path}:{index + 1}: .subckt inside subcircuit {name}, which has no .ends")
        elif keyword == ".ends":
            if len(words) > 1 and words[1] != name:
                raise NetlistError(f"{path}:{index + 1}: .ends {words[1]} closes {name}")
            end = index

    if start is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    if end is None:
        raise NetlistError(f"{path}:{start + 1}: subcircuit {name} has no .ends")
    block = "".join(lines[start:end + 1])
    return block if block.endswith("\n") else block + "\n"


def _nodes(words):
    """Positions of the nodes among an element line's words."""
    kind = words[0][0].lower()
    if kind in "cr":
        return range(1, 3)
    if kind == "m":
        return range(1, 5)
    if kind == "x":
        # A subcircuit instance has more than four nodes, so the nodes are every
        # word between the name and the model, which precedes the first parameter
        model = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
        return range(1, model)
    return range(0)


def join_nets(text, joined):
    """Subcircuit text with each internal net of joined renamed to its port, one line per statement."""
    statements = [line.split() for _, line in _logical_lines(text)]
    headers = [words for words in statements if words and words[0].lower() == ".subckt"]
    if len(headers) != 1:
        raise NetlistError(f"nets are joined in the text of exactly one subcircuit, not {len(headers)}")
    name = headers[0][1] if len(headers[0]) > 1 else "?"
    ports = headers[0][2:]

    # Requests
    for net, port in joined.items():
        if port not in ports:
            raise NetlistError(f"{name}: cannot join {net} to {port}, which is not a port")
        if net in ports:
            raise NetlistError(f"{name}: cannot join {net}, which is a port (only internal nets are joined)")

    # Node edits
    found = set()
    for words in statements:
        if not words or words[0].startswith(("*", ".")):
            continue
        for index in _nodes(words):
            if words[index] in joined:
                found.add(words[index])
                words[index] = joined[words[index]]
    missing = [net for net in joined if net not in found]
    if missing:
        raise NetlistError(f"{name}: net {', '.join(missing)} is a node of no element")
    return "".join(" ".join(words) + "\n" for words in statements)
