# ----------------------------------------------------------------------
# timing.py  Path delay from table sums and from OpenSTA
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from .. import derate
from ..characterisation import build
from .chain import EDGES, TOP, PathError

# OpenSTA against the hand sum of the library's own stage delays, in ns.
# OpenSTA keeps table values in single precision.
HAND_SUM_NS = 1e-4

# Direct SPICE at t = 0 against the sum of the cells' own method A delays
# at the slews and loads the path gives them, as shares of the sum; the
# paths file sets the range that the mission's grid and edge give
CELL_SUM_RANGE = (-0.02, 0.02)


# ----------------------------------------------------------------------
# Table sums
# ----------------------------------------------------------------------

def table_sum(chain, cells, output_edge, input_slew, load, slews=None):
    """Path delay from the library's own tables, and each stage's delay.

    Each stage is looked up at the load of the pin it drives (the fixed load,
    and the input of the path's load cell if it has one, for the last) and at
    its input slew: the slew that the tables hand on, as static timing takes
    it, or the given slews of the stages before it.
    """
    edges = chain.edges(chain.input_edge(output_edge))
    slew = input_slew
    total = 0.0
    delays = []
    for index, stage in enumerate(chain.stages):
        if stage.cell not in cells:
            raise PathError(f"the library has no {stage.cell}")
        timing = cells[stage.cell]
        arc = timing.arcs.get(stage.input)
        if arc is None:
            raise PathError(f"{stage.cell} has no arc from {stage.input}")
        edge = edges[index + 1]
        following = chain.stages[index + 1] if index + 1 < len(chain.stages) else chain.load
        driven = load if index + 1 == len(chain.stages) else 0.0
        if following is not None:
            if following.cell not in cells:
                raise PathError(f"the library has no {following.cell}")
            pin = cells[following.cell].edge_capacitance.get(following.input, {}).get(edges[index + 1])
            if pin is None:
                raise PathError(f"{following.cell}/{following.input} has no {edges[index + 1]} capacitance")
            driven += pin * (1 if index + 1 < len(chain.stages) else chain.load_inputs)
        if slews is not None and index > 0:
            slew = slews[index - 1]
        delay = arc.tables[f"cell_{edge}"].lookup(slew, driven)
        delays.append(delay)
        total += delay
        slew = arc.tables[f"{edge}_transition"].lookup(slew, driven)
    return total, delays


def check_cell_sum(chain, cells, run, input_slew, load, where, shares=CELL_SUM_RANGE):
    """The direct path delay against the sum of the cells' own delays at the slews and loads of the run."""
    low, high = shares
    problems = []
    sums = {}
    for edge in EDGES:
        total, _ = table_sum(chain, cells, edge, input_slew, load, run.slews[edge])
        sums[edge] = total
        if not (1 + low) * total <= run.delay[edge] <= (1 + high) * total:
            problems.append(f"{where}: direct {edge} delay {run.delay[edge] * 1e3:.1f} ps against "
                            f"{total * 1e3:.1f} ps summed from the cells' own tables, outside {low * 100:+g} to "
                            f"{high * 100:+g} % of the sum")
    return sums, problems


# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

def verilog(chains, top=TOP):
    """One input and one output port per path, nets and instances named after the path."""
    ports = []
    lines = []
    for found in chains:
        tag = found.name
        nets = [f"a_{tag}"] + [f"{tag}_n{index}" for index in range(1, len(found.stages))] + [f"x_{tag}"]
        ports += [nets[0], nets[-1]]
        lines.append(f"  input {nets[0]};")
        lines.append(f"  output {nets[-1]};")
        placed = [(f"{tag}_u{index + 1:02d}", stage, nets[index], nets[index + 1])
                  for index, stage in enumerate(found.stages)]
        loads = [(f"{tag}_{suffix}", stage, driven_by, drives if found.fanout else f"{tag}_xl")
                 for suffix, stage, driven_by, drives in found.loads(nets[-1])]
        placed += loads
        lines.append(f"  wire {', '.join(nets[1:-1] + [drives for _, _, _, drives in loads])};")
        for name, stage, driven_by, drives in placed:
            held = "".join(f", .{pin}(1'b{int(supply == stage.input_supply)})" for pin, supply in stage.held)
            lines.append(f"  {stage.cell} {name} (.{stage.input}({driven_by}), .{stage.output}({drives}){held});")
    return "\n".join([f"module {top} ({', '.join(ports)});"] + lines + ["endmodule"]) + "\n"


@dataclass(frozen=True)
class Timed:
    """OpenSTA's delay of one path per output edge, and its stage delays, in ns."""
    delay: dict
    stages: dict
    warnings: tuple


def time_library(chains, library_path, folder, input_slew, load, sdc=None):
    """Every path whose cells the library holds, timed by OpenSTA; a path it cannot time fails."""
    folder = Path(folder)
    netlist = folder / f"{TOP}.v"
    build.write_file(netlist, verilog(chains))
    try:
        timing = derate.time_paths(library_path, netlist, TOP, folder, input_slew, load, sdc=sdc)
    except derate.DerateError as error:
        raise PathError(str(error)) from None
    result = {}
    for found in chains:
        delays, stages = {}, {}
        for edge in EDGES:
            key = (f"a_{found.name}", f"x_{found.name}", edge, "max")
            if key not in timing.paths:
                raise PathError(f"{folder}: OpenSTA gave no {edge} path through {found.name}")
            path = timing.paths[key]
            delays[edge] = path.arrival
            steps = derate.stages(path, timing.instances)
            if [cell for _, cell, _ in steps] != [stage.cell for stage in found.stages]:
                raise PathError(f"{folder}: the {edge} path through {found.name} passes "
                                f"{[cell for _, cell, _ in steps]}")
            stages[edge] = tuple(delay for _, _, delay in steps)
        result[found.name] = Timed(delays, stages, tuple(timing.warnings))
    return result


def check_hand_sum(chain, cells, timed, input_slew, load, where, tolerance=HAND_SUM_NS):
    """OpenSTA's path delay against the sum of the library's stage delays."""
    problems = []
    sums = {}
    for edge in EDGES:
        sums[edge], _ = table_sum(chain, cells, edge, input_slew, load)
        if abs(timed.delay[edge] - sums[edge]) > tolerance:
            problems.append(f"{where}: OpenSTA's {edge} delay {timed.delay[edge] * 1e3:.3f} ps differs from the "
                            f"hand sum {sums[edge] * 1e3:.3f} ps of the library's stage delays")
    return sums, problems
