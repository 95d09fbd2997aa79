# ----------------------------------------------------------------------
# refine.py  Interpolation error of the grid between its points
# ----------------------------------------------------------------------

import itertools
from dataclasses import dataclass

from .liberty import Table

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Miss:
    table: str
    pin: str
    slew: float
    load: float
    interpolated: float
    simulated: float
    ratio: float


def midpoints(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def bound(simulated, percent, floor_ns):
    return max(abs(simulated) * percent / 100, floor_ns)


def compare(grid_model, mid_model, percent, floor_ns):
    """Each midpoint's error as a share of its bound, worst first."""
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
