# ----------------------------------------------------------------------
# netlist.py  Cell subcircuit reader
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import bti

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}

SUPPLY_PORTS = ("VDDL", "VDDH", "VSS")


class NetlistError(Exception):
    pass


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
        return float(self.params["w"])

    @property
    def length(self):
        return float(self.params["l"])

    def card(self, gate=None):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {self.drain} {gate or self.gate} {self.source} {self.body} {self.model} {values}"


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    path: Path
    header: list = field(default_factory=list)

    @property
    def inputs(self):
        return [port for port in self.ports if port not in SUPPLY_PORTS and port not in self.outputs]

    @property
    def outputs(self):
        return [port for port in self.ports if port in ("X", "Y")]

    @property
    def supplies(self):
        return [port for port in self.ports if port in SUPPLY_PORTS]

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.path}: no device {name}")


def _logical_lines(text):
    """Join continuation lines, keeping the number of each first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def parse(path, expect=None):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    name = expect or path.stem
    cell = None
    closed = False
    header = []
    try:
        lines = _logical_lines(text)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None

    for number, line in lines:
        where = f"{path}:{number}"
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
            cell = Cell(words[1], words[2:], [], path, header)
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
            cell.devices.append(_device(words, where, number))
            continue
        if keyword[0] == "v" and re.fullmatch(r"vbti_\w+", keyword):
            raise NetlistError(f"{where}: {words[0]} is an ageing source; read the unaged netlist")
        raise NetlistError(f"{where}: unknown element {words[0]!r}")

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
    for port in ("VSS",):
        if port not in cell.ports:
            raise NetlistError(f"{path}: subcircuit {cell.name} has no {port} port")
    if not cell.outputs:
        raise NetlistError(f"{path}: subcircuit {cell.name} has no output X or Y")
    return cell


def _device(words, where, number):
    if len(words) < 6:
        raise NetlistError(f"{where}: device {words[0]} needs four nodes and a model")
    name, drain, gate, source, body, model = words[:6]
    if model not in MODELS:
        raise NetlistError(f"{where}: unknown device {model!r}")
    params = {}
    for word in words[6:]:
        match = re.fullmatch(r"([A-Za-z]\w*)=([0-9.eE+-]+)", word)
        if not match:
            raise NetlistError(f"{where}: cannot read parameter {word!r}")
        try:
            float(match.group(2))
        except ValueError:
            raise NetlistError(f"{where}: parameter {word!r} is not a number") from None
        params[match.group(1).lower()] = match.group(2)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: device {name} has no {key}")
        if float(params[key]) <= 0:
            raise NetlistError(f"{where}: device {name} has {key}={params[key]}")
    return Device(name, drain, gate, source, body, model, params, number)
