# ----------------------------------------------------------------------
# kitcells.py  Method A on the kit's own cells
# ----------------------------------------------------------------------

import dataclasses
import json
import logging
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kitlib, logic, netlist
from .characterisation import build, characterise, liberty, readback, refine, spice
from .config import ConfigError, _positive_ascending, _typed, read_toml

log = logging.getLogger("sidrift")

# Index points of the kit's tables are printed to six to ten digits, and
# one table's copy can differ from another's in the seventh
INDEX_TOLERANCE = 1e-5

SCHEMA = {
    "process": {"kit": str, "spice": str, "liberty": str, "lef": str, "netlist": str},
    "ports": {"supplies": list, "ground": str, "input_supplies": list, "output_supplies": list,
              "pg_types": dict, "bias_pins": dict},
    "corner": {"name": str, "section": str, "temperature_c": float, "vdd": float},
    "cell": {"name": str, "function": str},
    "required": {"corner": str, "cells": list},
    "grid": {"slew_ns": dict, "settle_ns": float, "extra_slew_ns": dict, "extra_load_pf": dict, "load_pf": dict},
    "left_out": {"cell": str, "corner": str, "reason": str},
}
OPTIONAL = {"cell": {"joined": dict}}
PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class KitCorner:
    name: str
    section: str
    temperature_c: float
    vdd: float


@dataclass(frozen=True)
class KitCell:
    name: str
    function: logic.Function
    joined: dict


@dataclass
class KitConfig:
    path: Path
    kit: str
    spice: Path
    liberty: str
    lef: Path
    netlist: str
    ports: dict
    pg_types: dict
    bias_pins: dict
    corners: list
    cells: list
    required_corner: str
    required_cells: list
    slews_ns: list
    extra_slews_ns: dict
    extra_loads_pf: dict
    loads_pf: dict
    settle_ns: float
    left_out: list = field(default_factory=list)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"{self.path}: no corner named {name!r}")

    def slews(self, corner, cell):
        return sorted(set(self.slews_ns[corner]) | set(self.extra_slews_ns.get(corner, {}).get(cell, [])))

    def loads(self, corner, cell):
        return sorted(set(self.loads_pf[corner][cell]) | set(self.extra_loads_pf.get(corner, {}).get(cell, [])))

    def kit_liberty(self, corner):
        return Path(self.liberty.format(corner=corner))

    def leaves_out(self, corner, cell=None):
        """Whether the corner, or the cell at that corner, is left out of the written library."""
        for entry in self.left_out:
            if entry["corner"] == corner and entry["cell"] in ("*", cell):
                return True
        return False


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def _expand(text, where):
    """$PDK_ROOT and other variables of the environment; an unset one is an error."""
    def replace(match):
        name = match.group(1)
        if name not in os.environ:
            raise ConfigError(f"{where}: {name} is not set")
        return os.environ[name]
    return re.sub(r"\$(\w+)", replace, text)


def _table(data, name, where):
    schema = SCHEMA[name]
    optional = OPTIONAL.get(name, {})
    if not isinstance(data, dict):
        raise ConfigError(f"{where}: [{name}] must be a table")
    unknown = sorted(set(data) - set(schema) - set(optional))
    if unknown:
        raise ConfigError(f"{where}: unknown key {unknown[0]!r} in [{name}]")
    missing = sorted(set(schema) - set(data))
    if missing:
        raise ConfigError(f"{where}: [{name}] lacks {missing[0]!r}")
    result = {key: _typed(data[key], kind, f"{where}: {name}.{key}") for key, kind in schema.items()}
    for key, kind in optional.items():
        result[key] = _typed(data.get(key, kind()), kind, f"{where}: {name}.{key}")
    return result


def _names(values, where):
    names = [_typed(value, str, where) for value in values]
    if len(set(names)) != len(names):
        raise ConfigError(f"{where}: names repeat")
    return names


def load(path):
    path = Path(path)
    data = read_toml(path, SCHEMA, ("process", "ports", "corner", "cell", "required", "grid"))

    process = _table(data["process"], "process", path)
    ports = _table(data["ports"], "ports", path)
    grid = _table(data["grid"], "grid", path)
    required = _table(data["required"], "required", path)

    # Port roles
    supplies = _names(ports["supplies"], f"{path}: ports.supplies")
    roles = {"supplies": tuple(supplies), "ground": ports["ground"],
             "input_supplies": tuple(_names(ports["input_supplies"], f"{path}: ports.input_supplies")),
             "output_supplies": tuple(_names(ports["output_supplies"], f"{path}: ports.output_supplies"))}
    for name in (roles["ground"], *roles["input_supplies"], *roles["output_supplies"]):
        if name not in supplies:
            raise ConfigError(f"{path}: port {name} is not among ports.supplies")
    pg_types = {}
    for name, kind in ports["pg_types"].items():
        if name not in supplies or kind not in PG_TYPES:
            raise ConfigError(f"{path}: ports.pg_types: {name} = {kind!r} is not a supply with a pg_type "
                              f"of {', '.join(PG_TYPES)}")
        pg_types[name] = kind
    bias_pins = {}
    for name, bias in ports["bias_pins"].items():
        if name not in supplies or bias not in supplies:
            raise ConfigError(f"{path}: ports.bias_pins: {name} = {bias!r} names a port that is no supply")
        bias_pins[name] = bias

    # Corners
    if not isinstance(data["corner"], list):
        raise ConfigError(f"{path}: [[corner]] must be an array of tables")
    corners = [KitCorner(**_table(table, "corner", path)) for table in data["corner"]]
    if len({corner.name for corner in corners}) != len(corners):
        raise ConfigError(f"{path}: corner names repeat")
    for corner in corners:
        if corner.vdd <= 0:
            raise ConfigError(f"{path}: corner {corner.name}: vdd {corner.vdd} V is not positive")

    # Cells and their functions
    if not isinstance(data["cell"], list):
        raise ConfigError(f"{path}: [[cell]] must be an array of tables")
    cells = []
    for table in data["cell"]:
        entry = _table(table, "cell", path)
        try:
            function = logic.assignment(entry["function"])
        except logic.LogicError as error:
            raise ConfigError(f"{path}: cell {entry['name']}: {error}") from None
        for net, port in entry["joined"].items():
            if not isinstance(port, str) or port not in supplies:
                raise ConfigError(f"{path}: cell {entry['name']}: net {net} joins {port!r}, which is no supply")
        cells.append(KitCell(entry["name"], function, dict(entry["joined"])))
    names = _names([cell.name for cell in cells], f"{path}: cell names")
    corner_names = [corner.name for corner in corners]

    # Grid
    slews = {}
    for corner in corner_names:
        if corner not in grid["slew_ns"]:
            raise ConfigError(f"{path}: grid.slew_ns has no slews for corner {corner}")
        slews[corner] = _positive_ascending(_typed(grid["slew_ns"][corner], list, f"{path}: grid.slew_ns"),
                                            f"{path}: grid.slew_ns.{corner}")
    if grid["settle_ns"] <= 0:
        raise ConfigError(f"{path}: grid.settle_ns must be positive")
    loads = {}
    for corner in corner_names:
        table = grid["load_pf"].get(corner)
        if not isinstance(table, dict):
            raise ConfigError(f"{path}: grid.load_pf has no loads for corner {corner}")
        unknown = sorted(set(table) - set(names))
        if unknown:
            raise ConfigError(f"{path}: grid.load_pf.{corner} names {unknown[0]!r}, which is no cell")
        loads[corner] = {}
        for cell in names:
            if cell not in table:
                raise ConfigError(f"{path}: grid.load_pf.{corner} has no loads for {cell}")
            loads[corner][cell] = _positive_ascending(_typed(table[cell], list, f"{path}: grid.load_pf"),
                                                      f"{path}: grid.load_pf.{corner}.{cell}")
    for key in ("slew_ns", "load_pf"):
        if sorted(set(grid[key]) - set(corner_names)):
            raise ConfigError(f"{path}: grid.{key} names a corner that is not configured")
    extra = {}
    for key in ("extra_slew_ns", "extra_load_pf"):
        extra[key] = {}
        for corner, table in grid[key].items():
            if corner not in corner_names:
                raise ConfigError(f"{path}: grid.{key} names {corner!r}, which is no corner")
            extra[key][corner] = {}
            for cell, values in _typed(table, dict, f"{path}: grid.{key}.{corner}").items():
                where = f"{path}: grid.{key}.{corner}.{cell}"
                if cell not in names:
                    raise ConfigError(f"{where}: {cell!r} is no cell")
                extra[key][corner][cell] = [_typed(value, float, where)
                                            for value in _typed(values, list, where)]
                if any(value <= 0 for value in extra[key][corner][cell]):
                    raise ConfigError(f"{where}: every point must be positive")

    # Parts left out, never the required ones
    if required["corner"] not in corner_names:
        raise ConfigError(f"{path}: required.corner {required['corner']} is not configured")
    required_cells = _names(required["cells"], f"{path}: required.cells")
    for cell in required_cells:
        if cell not in names:
            raise ConfigError(f"{path}: required cell {cell} is not configured")
    left_out = []
    for table in data.get("left_out", []):
        entry = _table(table, "left_out", path)
        if entry["corner"] not in corner_names or entry["cell"] not in [*names, "*"]:
            raise ConfigError(f"{path}: left_out names {entry['cell']} at {entry['corner']}, "
                              f"which is not configured")
        if entry["corner"] == required["corner"] and entry["cell"] in [*required_cells, "*"]:
            raise ConfigError(f"{path}: {entry['cell']} at {entry['corner']} is required and cannot be left out")
        if not entry["reason"].strip():
            raise ConfigError(f"{path}: left_out {entry['cell']} at {entry['corner']} gives no reason")
        left_out.append(entry)

    return KitConfig(path, process["kit"], Path(_expand(process["spice"], path)), _expand(process["liberty"], path),
                     Path(_expand(process["lef"], path)), process["netlist"], roles, pg_types, bias_pins, corners,
                     cells, required["corner"], required_cells, slews, extra["extra_slew_ns"],
                     extra["extra_load_pf"], loads, grid["settle_ns"], left_out)


# ----------------------------------------------------------------------
# Kit views
# ----------------------------------------------------------------------

def roles(config, cell):
    return netlist.Ports(config.ports["supplies"], config.ports["ground"], (cell.function.output,),
                         config.ports["input_supplies"], config.ports["output_supplies"])


def schematics(config, out):
    """The kit's schematic of every cell with joined nets, mended, for sign-off's extraction."""
    folder = Path(out) / "kit" / "schematic"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in config.cells:
        if not cell.joined:
            continue
        text = netlist.join_nets(netlist.subcircuit(config.spice, cell.name), cell.joined)
        joined = ", ".join(f"{net} to {port}" for net, port in cell.joined.items())
        path = folder / f"{cell.name}.spice"
        build.write_file(path, f"* {cell.name} from the kit's schematic, with {joined}\n"
                               f"* Written by sidrift kit schematics from {config.spice}\n{text}")
        written.append(path)
    return written


def covers(grid, points):
    """Whether every point of the kit's index lies on the grid."""
    return all(any(math.isclose(point, value, rel_tol=INDEX_TOLERANCE) for value in grid) for point in points)


def check_grid(config, corner, cell, path):
    """Refuse a grid that leaves out one of the kit's index points of the cell."""
    slews = config.slews(corner, cell)
    loads = config.loads(corner, cell)
    for index_1, index_2 in kitlib.indices(path, cell):
        if not covers(slews, index_1):
            raise KitError(f"{config.path}: the slew grid of {cell} misses a point of the kit's index "
                           f"{list(index_1)} in {path}")
        if not covers(loads, index_2):
            raise KitError(f"{config.path}: the loads of {cell} at {corner} miss a point of the kit's index "
                           f"{list(index_2)} in {path}")


def conditions(config, corner, header):
    """Rails from the kit's voltage_map, which must agree with the corner."""
    where = f"{config.kit_liberty(corner.name)}"
    if not math.isclose(header.nom_voltage, corner.vdd, abs_tol=1e-6):
        raise KitError(f"{where}: nom_voltage {header.nom_voltage:g} V, the corner says {corner.vdd:g} V")
    if not math.isclose(header.nom_temperature, corner.temperature_c, abs_tol=1e-6):
        raise KitError(f"{where}: nom_temperature {header.nom_temperature:g} C, "
                       f"the corner says {corner.temperature_c:g} C")
    rails = []
    for supply in config.ports["supplies"]:
        if supply not in header.voltages:
            raise KitError(f"{where}: voltage_map has no {supply}")
        rails.append((supply, header.voltages[supply]))
    return characterise.Conditions(corner.name, config.kit, corner.section, corner.temperature_c, tuple(rails),
                                   header.thresholds)


def read_cell(config, cell):
    path = spice.ROOT / config.netlist.format(cell=cell.name)
    parsed = netlist.parse(path, expect=cell.name, ports=roles(config, cell))
    declared = set(cell.function.inputs) | {cell.function.output}
    ports = set(parsed.inputs) | set(parsed.outputs)
    if ports != declared:
        raise KitError(f"{path}: signal ports {sorted(ports)} differ from the function's {sorted(declared)}")
    return parsed, path


# ----------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------

def library_path(out, corner):
    return Path(out) / "lib" / "kit" / f"sidrift_kit_{corner}.lib"


def library(config, corner, conditions, models, origin):
    """Text of one kit corner's library."""
    notes = ("Generated by sidrift.kitcells with method A on the extracted kit cells; edit the generator, "
             "not this file.",
             f"Generator commit {origin.commit}.",
             f"Simulator {origin.simulator}; kit {origin.kit}, process section {corner.section}.",
             f"Corner {corner.name}: rails and trip points from the kit's own library header.")
    voltages = tuple((supply, conditions.rail(supply)) for supply in config.ports["supplies"])
    header = liberty.Header(f"sidrift_kit_{corner.name}", notes, conditions.thresholds, corner.name,
                            corner.temperature_c, corner.vdd, voltages, tuple(config.pg_types.items()),
                            tuple(config.bias_pins.items()))
    areas = {model.name: kitlib.lef_area(config.lef, model.name) for model in models}
    ranges = {}
    for model in models:
        low, high = conditions.rail(model.input_supply), conditions.rail(model.output_supply)
        ranges[model.name] = ((low, low), (high, high))
    return liberty.write(header, models, areas, ranges)


def build_libraries(config, out, workers, everything=False):
    """Method A on every kit cell and corner, and one Liberty file per corner.

    Parts that the configuration leaves out are not characterised, unless
    everything is asked for, which serves to measure them again.
    """
    origin = liberty.origin_of(config.kit)
    corners = [corner for corner in config.corners if everything or not config.leaves_out(corner.name)]
    for corner in config.corners:
        if corner not in corners:
            library_path(out, corner.name).unlink(missing_ok=True)
            log.info("%s: left out, %s", corner.name, "; ".join(
                entry["reason"] for entry in config.left_out if entry["corner"] == corner.name))

    # Kit headers, grids and netlists first
    cells = {cell.name: (cell, *read_cell(config, cell)) for cell in config.cells}
    prepared = {}
    keys = []
    for corner in corners:
        path = config.kit_liberty(corner.name)
        header = kitlib.header(path)
        prepared[corner.name] = conditions(config, corner, header)
        for cell in config.cells:
            check_grid(config, corner.name, cell.name, path)
            if everything or not config.leaves_out(corner.name, cell.name):
                keys.append((corner, cell.name))

    # Corners with the slowest slews take longest, so they start first
    keys.sort(key=lambda key: -max(config.slews(key[0].name, key[1])))

    def job(folder, corner, name):
        cell, parsed, path = cells[name]
        return characterise.characterise(parsed, cell.function, path.resolve(), prepared[corner.name],
                                         config.slews(corner.name, name), config.loads(corner.name, name),
                                         config.settle_ns, folder)

    jobs = [lambda folder, corner=corner, name=name: job(folder, corner, name) for corner, name in keys]
    labels = [f"{name} {corner.name}" for corner, name in keys]
    models = {corner.name: {} for corner in corners}
    failures = []
    for index, result, error in workers.each(jobs, labels, "kit cells"):
        corner, name = keys[index]
        if error is not None:
            if not isinstance(error, build.ERRORS):
                raise error
            failures.append(f"{name} at {corner.name}: {error}")
            continue
        models[corner.name][name] = result

    # One library per corner, cells in configured order
    written = []
    for corner in corners:
        path = library_path(out, corner.name)
        chosen = [models[corner.name][cell.name] for cell in config.cells if cell.name in models[corner.name]]
        if len(chosen) != sum(1 for key in keys if key[0] == corner):
            path.unlink(missing_ok=True)
            continue
        left = [cell.name for cell in config.cells if cell.name not in models[corner.name]]
        build.write_file(path, library(config, corner, prepared[corner.name], chosen, origin))
        log.info("%s: %d kit cells written to %s%s", corner.name, len(chosen), path,
                 f", {', '.join(left)} left out" if left else "")
        written.append(path)
    if failures:
        raise build.BuildError(f"{len(failures)} of {len(keys)} kit cell builds failed: " + "; ".join(failures[:3]))
    return written


# ----------------------------------------------------------------------
# Grid refinement
# ----------------------------------------------------------------------

def refine_grid(config, out, workers, percent, floor_ns):
    """Each cell's worst grid midpoint as a share of the interpolation bound, per corner."""
    keys = [(corner, cell) for corner in config.corners for cell in config.cells]
    prepared = {corner.name: conditions(config, corner, kitlib.header(config.kit_liberty(corner.name)))
                for corner in config.corners}
    parsed = {cell.name: read_cell(config, cell) for cell in config.cells}

    def job(corner, cell, grid):
        slews = config.slews(corner.name, cell.name)
        loads = config.loads(corner.name, cell.name)
        if not grid:
            slews, loads = refine.midpoints(slews), refine.midpoints(loads)
        netlist_cell, path = parsed[cell.name]
        return lambda folder: characterise.characterise(netlist_cell, cell.function, path.resolve(),
                                                        prepared[corner.name], slews, loads, config.settle_ns,
                                                        folder)

    labels = [f"{cell.name} {corner.name}" for corner, cell in keys]
    grids = workers.map([job(corner, cell, True) for corner, cell in keys], labels, "kit grids")
    mids = workers.map([job(corner, cell, False) for corner, cell in keys], labels, "kit midpoints")
    rows = []
    for (corner, cell), grid, mid in zip(keys, grids, mids):
        for miss in refine.compare(grid, mid, percent, floor_ns):
            rows.append((corner.name, cell.name, miss))
    return rows


# ----------------------------------------------------------------------
# Required corner
# ----------------------------------------------------------------------

def check_required(config, library, report):
    """The required corner's library holds its cells, and sign-off passed that corner's reference.

    Returns the required corner's median from sign-off's report. Parts may be
    left out elsewhere, but the typical corner is the one reference that the
    own cells' process and temperature have, so it may never be emptied.
    """
    corner = config.required_corner
    try:
        parsed = readback.read(library)
    except readback.ReadbackError as error:
        raise KitError(f"required corner {corner}: {error}") from None
    present = {str(cell.args[0]).strip('"') for cell in parsed.get_groups("cell")}
    missing = [cell for cell in config.required_cells if cell not in present]
    if missing:
        raise KitError(f"{library}: the {corner} library lacks {', '.join(missing)}, which it must hold")

    try:
        data = json.loads(Path(report).read_text())
        items = data["checks"]["reference"]["items"]
        figure = data["figures"].get(f"kit_median_error_{corner}_extracted_pct")
    except FileNotFoundError:
        raise KitError(f"{report}: no sign-off report; run signoff run signoff/kit.toml first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{report}: cannot read the reference check ({error!r})") from None
    found = [item for item in items if isinstance(item, dict) and item.get("name") == f"{corner}/extracted"]
    if len(found) != 1:
        raise KitError(f"{report}: the reference check has no item {corner}/extracted")
    if found[0].get("status") != "pass":
        raise KitError(f"{report}: the reference median of {corner} did not pass: {found[0].get('text')}")
    if data.get("verdict") not in ("PASS", "OPEN"):
        raise KitError(f"{report}: sign-off's verdict is {data.get('verdict')}")
    value = figure.get("value") if isinstance(figure, dict) else figure
    if value is None:
        raise KitError(f"{report}: no median figure of {corner}")
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise KitError(f"{report}: the median of {corner} is not a number ({value!r})")
    return value


def check_summary(config, median):
    """The kit check's last line: the required corner, then the parts left out, which it does not check."""
    line = (f"kit: {config.required_corner} holds {', '.join(config.required_cells)}; sign-off's reference "
            f"median {median:.2f} % passed")
    parts = [f"every cell at {entry['corner']}" if entry["cell"] == "*" else f"{entry['cell']} at {entry['corner']}"
             for entry in config.left_out]
    if not parts:
        return f"{line}; none left out"
    return f"{line}; {len(parts)} left out in {config.path} and not checked: {', '.join(parts)}"


# ----------------------------------------------------------------------
# Probe of a systematic difference
# ----------------------------------------------------------------------

# A second simulation of one grid point, each with one change to the
# netlist or the device models
PROBES = ("as extracted", "pull-up pfet_01v8", "models of libs.tech/ngspice", "both changes")
PROBE_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def probe_conditions(base, config, corner):
    """Conditions of the probe with the kit's other model library."""
    library = spice.kit_file(config.kit, "libs.tech/ngspice/sky130.lib.spice")
    return dataclasses.replace(base, models=f".lib {library} {corner.section}")


def probe(config, corner_name, cell_name, slew_ns, load_pf, folder, names=PROBES):
    """Table values of one grid point with the netlist as extracted and with each change, in ns."""
    corner = config.corner(corner_name)
    cells = [cell for cell in config.cells if cell.name == cell_name]
    if not cells:
        raise KitError(f"{config.path}: no cell named {cell_name!r}")
    cell = cells[0]
    base = conditions(config, corner, kitlib.header(config.kit_liberty(corner.name)))
    parsed, path = read_cell(config, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    for name in names:
        if name not in PROBES:
            raise KitError(f"no probe named {name!r}; the probes are {', '.join(PROBES)}")
        chosen, where, netlist_path = base, parsed, path.resolve()
        if name in ("pull-up pfet_01v8", "both changes"):
            text = path.read_text()
            if "sky130_fd_pr__pfet_01v8_hvt" not in text:
                raise KitError(f"{path}: has no sky130_fd_pr__pfet_01v8_hvt to change")
            netlist_path = (folder / f"{cell.name}_svt.spice").resolve()
            netlist_path.write_text(text.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8"))
            where = netlist.parse(netlist_path, expect=cell.name, ports=roles(config, cell))
        if name in ("models of libs.tech/ngspice", "both changes"):
            chosen = probe_conditions(base, config, corner)
        model = characterise.characterise(where, cell.function, netlist_path, chosen, [slew_ns], [load_pf],
                                          config.settle_ns, folder / name.replace(" ", "_").replace("/", "_"))
        arc = model.arcs[model.inputs[0]]
        results[name] = {table: float(arc.tables[table][0, 0]) for table in PROBE_TABLES}
    return results
