# ----------------------------------------------------------------------
# refine.py  Interpolation error of written libraries between grid points
# ----------------------------------------------------------------------

import itertools
from dataclasses import dataclass

from .liberty import Table

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Libraries judged at every corner: method A's, and method B's from the
# stored fits, each as the project writes it under the build's lib folder
METHODS = ("A", "B")


class RefineError(Exception):
    """A testbench file or a library that the midpoint check cannot use."""


@dataclass(frozen=True)
class Miss:
    table: str
    pin: str
    slew: float
    load: float
    interpolated: float
    simulated: float
    ratio: float


@dataclass(frozen=True)
class Point:
    corner: str
    cell: str
    slew: float
    load: float


def midpoints(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def between(slews, loads):
    """Grids that together hold every midpoint of a table's grid.

    Static timing reads a table bilinearly, so its error is largest near
    halfway between grid values: halfway along an edge of a grid cell,
    where one index is on the grid, and at the cell's centre.
    """
    mid_slews, mid_loads = midpoints(slews), midpoints(loads)
    return [(list(slews), mid_loads), (mid_slews, list(loads)), (mid_slews, mid_loads)]


def same_grid(written, configured, rel=1e-6):
    """Whether a library's slew and load indices are the configured ones, as far as the library prints them."""
    return all(len(a) == len(b) and all(abs(x - y) <= rel * abs(y) for x, y in zip(a, b))
               for a, b in zip(written, configured))


def bound(simulated, percent, floor_ns):
    return max(abs(simulated) * percent / 100, floor_ns)


def compare(grid_model, mid_model, percent, floor_ns):
    """Each simulated point's error as a share of its bound, worst first."""
    results = []
    for pin, arc in grid_model.arcs.items():
        for name in TIMING_TABLES:
            table = Table(grid_model.slews, grid_model.loads, arc.tables[name])
            simulated = mid_model.arcs[pin].tables[name]
            for (i, slew), (j, load) in itertools.product(enumerate(mid_model.slews),
                                                          enumerate(mid_model.loads)):
                value = table.lookup(slew, load)
                error = abs(value - simulated[i, j])
                results.append(Miss(name, pin, slew, load, value, simulated[i, j],
                                    error / bound(simulated[i, j], percent, floor_ns)))
    return sorted(results, key=lambda miss: miss.ratio, reverse=True)


# ----------------------------------------------------------------------
# Testbench files
# ----------------------------------------------------------------------

def _read_toml(path, known, required):
    # The configuration module reads the input edge, which takes this module's table names
    from .. import config
    try:
        return config.read_toml(path, known, required)
    except config.ConfigError as error:
        raise RefineError(str(error)) from None


def read_bound(path):
    """The specification's arc error bound: percent and absolute floor in ns."""
    data = _read_toml(path, ("kind", "kit", "limits", "corner", "goals"), ("limits",))
    limits = data["limits"]
    values = [limits.get(key) for key in ("arc_error_pct", "arc_error_ps")]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 for value in values):
        raise RefineError(f"{path}: [limits] needs positive arc_error_pct and arc_error_ps, not {values}")
    return float(values[0]), values[1] * 1e-3


def read_points(path, mission):
    """Points of the testbench file, each inside its cell's grid at a corner of the mission."""
    data = _read_toml(path, ("point",), ("point",))
    entries = data["point"]
    if not isinstance(entries, list) or not entries:
        raise RefineError(f"{path}: [[point]] must hold at least one point")
    corners = {corner.name for corner in mission.corners}
    found = []
    for entry in entries:
        unknown = sorted(set(entry) - {"corner", "cell", "slew_ns", "load_pf"})
        if unknown:
            raise RefineError(f"{path}: unknown key {unknown[0]!r} in [[point]]")
        corner, cell, slew, load = (entry.get(key) for key in ("corner", "cell", "slew_ns", "load_pf"))
        if corner not in corners or cell not in mission.cells:
            raise RefineError(f"{path}: point {corner!r} {cell!r} needs a corner and a cell of {mission.path}")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in (slew, load)):
            raise RefineError(f"{path}: point {corner} {cell}: slew_ns and load_pf must be numbers")
        slews, loads = mission.slews(cell), mission.loads_pf[cell]
        if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
            raise RefineError(f"{path}: point {corner} {cell} at {slew:g} ns, {load:g} pF lies outside the "
                              f"cell's grid, where no table is read without extrapolating")
        found.append(Point(corner, cell, float(slew), float(load)))
    return found
