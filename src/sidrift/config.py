# ----------------------------------------------------------------------
# config.py  Mission configuration loader and checks
# ----------------------------------------------------------------------

import logging
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .characterisation import edge as input_edge
from .characterisation.characterise import CharacterisationError, Thresholds

log = logging.getLogger("sidrift")

ROOT = Path(__file__).resolve().parents[2]

AGEING_MODEL_RANGE_C = (-40.0, 125.0)
SWING_TOLERANCE_V = 1e-3

SECONDS = {
    "s": 1.0,
    "h": 3600.0,
    "d": 86400.0,
    "mo": 365.25 * 86400.0 / 12.0,
    "y": 365.25 * 86400.0,
}

SCHEMA = {
    "process": {"kit": str, "section": str, "temperature_c": float},
    "pair": {"name": str, "vddl": float, "vddh": float},
    "ageing": {"temperature_c": float, "times": list},
    "workload": {"duty": float, "period_ns": float, "slew_ns": float, "periods": int},
    "grid": {"slew_ns": list, "extra_slew_ns": dict, "settle_ns": float, "load_pf": dict, "input_edge": str},
    "library": {"cells": list, "sites": dict},
    "thresholds": {"input_pct": float, "output_pct": float, "slew_lower_pct": float, "slew_upper_pct": float,
                   "slew_derate": float},
}


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    name: str
    vddl: float
    vddh: float


@dataclass(frozen=True)
class MissionTime:
    name: str
    seconds: float


@dataclass(frozen=True)
class Corner:
    pair: Pair
    time: MissionTime

    @property
    def name(self):
        return f"{self.pair.name}_{self.time.name}"


@dataclass
class Mission:
    path: Path
    kit: str
    section: str
    temperature_c: float
    pairs: list
    ageing_temperature_c: float
    times: list
    duty: float
    period_ns: float
    stress_slew_ns: float
    stress_periods: int
    slews_ns: list
    extra_slews_ns: dict
    settle_ns: float
    loads_pf: dict
    cells: list
    sites: dict
    thresholds: Thresholds
    edge_path: Path = None
    edges: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    @property
    def extrapolated(self):
        low, high = AGEING_MODEL_RANGE_C
        return not (low <= self.ageing_temperature_c <= high)

    @property
    def corners(self):
        return [Corner(pair, time) for pair in self.pairs for time in self.times]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"{self.path}: no corner named {name!r}")

    def slews(self, cell):
        """The cell's slew index: the common grid and its own added points."""
        return sorted(set(self.slews_ns) | set(self.extra_slews_ns.get(cell, [])))

    @property
    def all_slews(self):
        """Every slew of every cell's index."""
        return sorted({slew for cell in self.cells for slew in self.slews(cell)})

    def pair(self, name):
        for pair in self.pairs:
            if pair.name == name:
                return pair
        raise ConfigError(f"{self.path}: no pair named {name!r}")

    def edge(self, pair):
        """The input edge of a pair's own-cell tables."""
        if pair.name not in self.edges:
            raise ConfigError(f"{self.path}: no input edge for pair {pair.name}")
        return self.edges[pair.name]


def parse_time(text, where):
    match = re.fullmatch(r"\s*(-?[0-9]+(?:\.[0-9]+)?)\s*(s|h|d|mo|y)?\s*", str(text))
    if not match:
        raise ConfigError(f"{where}: mission time {text!r} is not a number with unit s, h, d, mo or y")
    value = float(match.group(1))
    unit = match.group(2)
    if value < 0:
        raise ConfigError(f"{where}: mission time {text!r} is negative")
    if unit is None and value != 0:
        raise ConfigError(f"{where}: mission time {text!r} has no unit")
    return value * SECONDS[unit or "s"]


def _typed(value, kind, where):
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ConfigError(f"{where}: expected a number, got {value!r}")
        if not math.isfinite(value):
            raise ConfigError(f"{where}: {value!r} is not finite")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise ConfigError(f"{where}: expected an integer, got {value!r}")
        return value
    if not isinstance(value, kind):
        raise ConfigError(f"{where}: expected {kind.__name__}, got {value!r}")
    return value


def _section(table, name, where):
    schema = SCHEMA[name]
    unknown = sorted(set(table) - set(schema))
    if unknown:
        raise ConfigError(f"{where}: unknown key {unknown[0]!r} in [{name}]")
    missing = sorted(set(schema) - set(table))
    if missing:
        raise ConfigError(f"{where}: [{name}] lacks {missing[0]!r}")
    return {key: _typed(table[key], kind, f"{where}: {name}.{key}") for key, kind in schema.items()}


def _positive_ascending(values, where):
    numbers = [_typed(value, float, where) for value in values]
    if len(numbers) < 2:
        raise ConfigError(f"{where}: needs at least two points")
    if any(value <= 0 for value in numbers):
        raise ConfigError(f"{where}: every point must be positive")
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise ConfigError(f"{where}: points must rise")
    return numbers


def thresholds_of(table, where):
    try:
        return Thresholds(table["input_pct"] / 100, table["output_pct"] / 100, table["slew_lower_pct"] / 100,
                          table["slew_upper_pct"] / 100, table["slew_derate"])
    except CharacterisationError as error:
        raise ConfigError(f"{where}: [thresholds] {error}") from None


def read_toml(path, known, required):
    """A TOML file whose top-level keys are all known and hold every required one."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    unknown = sorted(set(data) - set(known))
    if unknown:
        raise ConfigError(f"{path}: unknown key {unknown[0]!r}")
    for name in required:
        if name not in data:
            raise ConfigError(f"{path}: missing [{name}]")
    return data


def load(path, edges=True):
    """The mission of a configuration file; with edges False its input edge is not read, as its generator needs."""
    path = Path(path)
    data = read_toml(path, SCHEMA, SCHEMA)

    process = _section(data["process"], "process", path)
    ageing = _section(data["ageing"], "ageing", path)
    workload = _section(data["workload"], "workload", path)
    grid = _section(data["grid"], "grid", path)
    library = _section(data["library"], "library", path)
    thresholds = thresholds_of(_section(data["thresholds"], "thresholds", path), path)

    # Supply pairs
    if not isinstance(data["pair"], list) or not data["pair"]:
        raise ConfigError(f"{path}: [[pair]] must hold at least one pair")
    pairs = []
    for table in data["pair"]:
        entry = _section(table, "pair", path)
        if not re.fullmatch(r"[a-z][a-z0-9]*", entry["name"]):
            raise ConfigError(f"{path}: pair name {entry['name']!r} must be lower-case letters and digits")
        if entry["vddl"] <= 0:
            raise ConfigError(f"{path}: pair {entry['name']}: VDDL {entry['vddl']} V is not positive")
        if entry["vddl"] >= entry["vddh"]:
            raise ConfigError(
                f"{path}: pair {entry['name']}: VDDL {entry['vddl']} V is not below VDDH {entry['vddh']} V")
        pairs.append(Pair(entry["name"], entry["vddl"], entry["vddh"]))
    if len({pair.name for pair in pairs}) != len(pairs):
        raise ConfigError(f"{path}: pair names repeat")
    swings = [pair.vddh - pair.vddl for pair in pairs]
    if max(swings) - min(swings) > SWING_TOLERANCE_V:
        listed = ", ".join(f"{pair.name} {pair.vddh - pair.vddl:.3f} V" for pair in pairs)
        raise ConfigError(f"{path}: pairs have unequal swings ({listed})")

    # Mission times
    times = []
    for text in ageing["times"]:
        if not isinstance(text, str):
            raise ConfigError(f"{path}: ageing.times entry {text!r} must be a string such as '10y'")
        seconds = parse_time(text, path)
        if not re.fullmatch(r"[0-9a-z]+", text):
            raise ConfigError(f"{path}: mission time {text!r} cannot name a corner")
        times.append(MissionTime(text, seconds))
    if not times:
        raise ConfigError(f"{path}: ageing.times is empty")
    if any(b.seconds <= a.seconds for a, b in zip(times, times[1:])):
        raise ConfigError(f"{path}: ageing.times must rise")

    # Workload
    if not 0 < workload["duty"] < 1:
        raise ConfigError(f"{path}: workload.duty {workload['duty']} is outside (0, 1)")
    if workload["period_ns"] <= 0 or workload["slew_ns"] <= 0:
        raise ConfigError(f"{path}: workload period and slew must be positive")
    shorter = min(workload["duty"], 1 - workload["duty"]) * workload["period_ns"]
    if workload["slew_ns"] / 0.6 >= shorter / 2:
        raise ConfigError(f"{path}: workload slew does not fit in the shorter phase")
    if workload["periods"] < 2:
        raise ConfigError(f"{path}: workload.periods must be 2 or more, so a full period follows the first")

    # Grid and cells
    slews = _positive_ascending(grid["slew_ns"], f"{path}: grid.slew_ns")
    if grid["settle_ns"] <= 0:
        raise ConfigError(f"{path}: grid.settle_ns must be positive")
    cells = [_typed(cell, str, f"{path}: library.cells") for cell in library["cells"]]
    if not cells:
        raise ConfigError(f"{path}: library.cells is empty")
    loads = {}
    for cell, values in grid["load_pf"].items():
        if cell not in cells:
            raise ConfigError(f"{path}: grid.load_pf names {cell!r}, which is not in library.cells")
        loads[cell] = _positive_ascending(_typed(values, list, f"{path}: grid.load_pf.{cell}"),
                                          f"{path}: grid.load_pf.{cell}")
    for cell in cells:
        if cell not in loads:
            raise ConfigError(f"{path}: grid.load_pf has no loads for {cell}")
    extra = {}
    for cell, values in grid["extra_slew_ns"].items():
        if cell not in cells:
            raise ConfigError(f"{path}: grid.extra_slew_ns names {cell!r}, which is not in library.cells")
        values = [_typed(value, float, f"{path}: grid.extra_slew_ns.{cell}") for value in
                  _typed(values, list, f"{path}: grid.extra_slew_ns.{cell}")]
        if any(value <= slews[0] or value >= slews[-1] or value in slews for value in values):
            raise ConfigError(f"{path}: grid.extra_slew_ns.{cell} must lie strictly between the grid's "
                              f"points and repeat none")
        extra[cell] = values
    sites = {}
    for cell, count in library["sites"].items():
        if cell not in cells:
            raise ConfigError(f"{path}: library.sites names {cell!r}, which is not in library.cells")
        count = _typed(count, int, f"{path}: library.sites.{cell}")
        if count < 1:
            raise ConfigError(f"{path}: library.sites.{cell} must be at least 1")
        sites[cell] = count
    for cell in cells:
        if cell not in sites:
            raise ConfigError(f"{path}: library.sites has no entry for {cell}")

    mission = Mission(
        path=path,
        kit=process["kit"],
        section=process["section"],
        temperature_c=process["temperature_c"],
        pairs=pairs,
        ageing_temperature_c=ageing["temperature_c"],
        times=times,
        duty=workload["duty"],
        period_ns=workload["period_ns"],
        stress_slew_ns=workload["slew_ns"],
        stress_periods=workload["periods"],
        slews_ns=slews,
        extra_slews_ns=extra,
        settle_ns=grid["settle_ns"],
        loads_pf=loads,
        cells=cells,
        sites=sites,
        thresholds=thresholds,
    )

    # Input edge of every pair, with a row at every slew of every cell
    mission.edge_path = Path(grid["input_edge"])
    if not mission.edge_path.is_absolute():
        mission.edge_path = ROOT / mission.edge_path
    try:
        tables = input_edge.read(mission.edge_path, (thresholds.slew_lower, thresholds.slew_upper)) if edges else {}
        mission.edges = {pair.name: input_edge.covering(tables, pair, mission.all_slews, path) for pair in pairs
                         if edges}
    except input_edge.EdgeError as error:
        raise ConfigError(str(error)) from None
    if mission.extrapolated:
        note = (f"ageing temperature {mission.ageing_temperature_c:g} C is outside "
                f"{AGEING_MODEL_RANGE_C[0]:g}..{AGEING_MODEL_RANGE_C[1]:g} C: model extrapolation")
        mission.notes.append(note)
        log.warning("%s: %s", path, note)
    return mission
