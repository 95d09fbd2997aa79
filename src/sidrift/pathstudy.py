# ----------------------------------------------------------------------
# pathstudy.py  Inverter chain into each shifter, SPICE against STA
# ----------------------------------------------------------------------

import csv
import io
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import aged, build, characterise, config, derate, fit, kit, liberty, netlist, readback, spice, stress, study

INVERTER    = "sd_inv"
STAGES      = 10
LOAD_INPUTS = 4
SLEW_INDEX  = 2
TOP         = "path_study"

# Direct runs and method B on a log-spaced grid, every mission time added
PER_DECADE  = 3
GRID_FIRST  = "1h"
GRID_LAST   = "15y"

# Margin of normalised delay in the level-shifter study's path figure
MARGIN      = 1.30

EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
YEAR  = config.SECONDS["y"]

ESTIMATES = {
    "spice":      "Direct SPICE",
    "method_a":   "Method A STA",
    "method_b":   "Method B STA",
    "method_c":   "Method C",
    "derate_sdc": "Derate SDC",
}
GATED = ("method_a", "method_b")

# Each edge settles in its own window, doubled a fixed number of times
# when the output has not reached its rail by the window's end
WINDOW_NS        = 5.0
WINDOW_DOUBLINGS = 3
SETTLED          = 0.01

# The stage delays of one run add up to its path delay, as both come from
# the same crossings; ngspice echoes each to six digits
TELESCOPE_NS = 1e-5

# OpenSTA against the hand sum of the library's own stage delays, in ns.
# OpenSTA keeps table values in single precision.
HAND_SUM_NS = 1e-4

# Direct SPICE at t = 0 against the sum of the cells' own method A delays
# at the slews and loads the path gives them. A stage driven by the curved
# edge of the stage before it switches later than from the ramp of its
# characterisation, so the direct delay must lie from the sum to this share
# above it; a missing pair of inverters falls below the sum.
CELL_SUM_SHARE = 0.10

# The direct runs' d(t) of the inverter against the study table's, in ns;
# the table is written to 0.01 ps
STUDY_NS = 2e-5


class PathError(Exception):
    pass


# ----------------------------------------------------------------------
# Time grid
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class GridTime:
    label: str
    seconds: float
    mission: bool

    @property
    def years(self):
        return self.seconds / YEAR


def time_grid(mission, per_decade=PER_DECADE, first=GRID_FIRST, last=GRID_LAST):
    """t = 0, points per decade from first to last, last itself and every mission time."""
    start = config.parse_time(first, "path grid")
    end = config.parse_time(last, "path grid")
    if not 0 < start < end or per_decade < 1:
        raise PathError(f"path grid from {first} to {last} at {per_decade} per decade is empty")
    points = {0.0: "0"}
    step = 0
    while start * 10 ** (step / per_decade) < end * (1 - 1e-9):
        points[start * 10 ** (step / per_decade)] = f"g{step:02d}"
        step += 1
    points[end] = last
    times = [GridTime(label, seconds, False) for seconds, label in points.items()]

    # Mission times replace grid points of the same time and keep their names
    named = {entry.seconds: entry.name for entry in mission.times}
    if 0.0 not in named:
        raise PathError(f"{mission.path}: no mission time 0 gives the fresh path")
    times = [time for time in times if time.seconds not in named]
    times += [GridTime(name, seconds, True) for seconds, name in named.items()]
    return sorted(times, key=lambda time: time.seconds)


def mission_grid(mission, corners=None):
    """The mission times only, or those of the named corners with t = 0."""
    chosen = None if corners is None else {mission.corner(name).time.name for name in corners}
    times = [GridTime(entry.name, entry.seconds, True) for entry in mission.times
             if chosen is None or entry.seconds == 0 or entry.name in chosen]
    if not any(time.seconds == 0 for time in times):
        raise PathError(f"{mission.path}: no mission time 0 gives the fresh path")
    return times


# ----------------------------------------------------------------------
# Path
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    cell: str
    input: str
    output: str
    sense: str
    input_supply: str
    supply: str


@dataclass(frozen=True)
class Chain:
    """Ten inverters into one shifter; nodes n0 (the path input) to x."""
    shifter: str
    stages: tuple

    @property
    def nodes(self):
        return ["n0"] + [f"n{index}" for index in range(1, len(self.stages))] + ["x"]

    def edges(self, input_edge):
        """Edge of every node after an input edge."""
        found = [input_edge]
        for stage in self.stages:
            found.append(found[-1] if stage.sense == "positive_unate" else OTHER[found[-1]])
        return found

    def input_edge(self, output_edge):
        """The input edge that gives an output edge."""
        for edge in EDGES:
            if self.edges(edge)[-1] == output_edge:
                return edge
        raise PathError(f"{self.shifter}: no input edge gives an output {output_edge}")


def stage_of(library, name):
    cell = library.cells[name]
    function = library.functions[name]
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise PathError(f"{name}: a path stage needs one input and one output")
    pin = cell.inputs[0]
    sense = function.sense(pin, {})
    return Stage(name, pin, cell.outputs[0], sense, cell.input_supply, cell.output_supply)


def chain(library, shifter, count=STAGES):
    if INVERTER not in library.cells or shifter not in library.cells:
        raise PathError(f"the path needs {INVERTER} and {shifter} in the library")
    if library.cells[shifter].input_supply == library.cells[shifter].output_supply:
        raise PathError(f"{shifter} is not a level shifter")
    stages = (stage_of(library, INVERTER),) * count + (stage_of(library, shifter),)
    found = Chain(shifter, stages)
    if found.edges("rise")[-1] != "rise":
        raise PathError(f"{shifter}: the path of {count} inverters and the shifter inverts")
    return found


def shifters(library):
    return [name for name, cell in library.cells.items() if cell.input_supply != cell.output_supply]


# ----------------------------------------------------------------------
# Aged netlists at any time
# ----------------------------------------------------------------------

def stresses(out, mission, pair, library):
    """Stress of every aged device of the chosen cells at one pair, from the pair's t = 0 shift table.

    The table holds Vstress, |Vth0|, alpha and |Vgs| as method A used them, so
    a shift at any time follows without a stress run.
    """
    try:
        corner = fit.fresh_corner(mission, pair)
    except fit.FitError as error:
        raise PathError(str(error)) from None
    path = Path(out) / "results" / "shifts" / f"{corner}.csv"
    try:
        text = readback.text_of(path)
    except readback.ReadbackError as error:
        raise PathError(str(error)) from None
    found = {name: {} for name in library.cells}
    for number, row in enumerate(csv.DictReader(io.StringIO(text)), start=2):
        name = row.get("cell")
        if name not in found:
            continue
        try:
            device = library.cells[name].device(row["device"])
            vgs = row["vgs_v"].strip()
            entry = stress.DeviceStress(device.name, row["polarity"], float(row["vstress_v"]), float(row["vth0_v"]),
                                        kit.oxide_thickness(mission.kit, device.model), float(row["alpha"]),
                                        float(vgs) if vgs else None)
        except (KeyError, ValueError, TypeError, AttributeError) as error:
            raise PathError(f"{path}:{number}: unreadable row ({error})") from None
        except (netlist.NetlistError, kit.KitError) as error:
            raise PathError(f"{path}:{number}: {error}") from None
        if entry.polarity != device.polarity or not all(math.isfinite(value) for value in
                                                         (entry.vstress, entry.vth0, entry.alpha)):
            raise PathError(f"{path}:{number}: {name}/{device.name} polarity or values do not fit the netlist")
        if device.name in found[name]:
            raise PathError(f"{path}:{number}: {name}/{device.name} appears twice")
        found[name][device.name] = entry
    result = {}
    for name, cell in library.cells.items():
        wanted = [device.name for device in cell.devices if device.polarity in aged.AGED_POLARITIES]
        missing = [device for device in wanted if device not in found[name]]
        if missing:
            raise PathError(f"{path}: no row for {name}/{missing[0]}")
        result[name] = [found[name][device] for device in wanted]
    return result


def aged_texts(mission, pair, time, library, device_stresses):
    """Aged netlist text of every chosen cell at one time."""
    corner = corner_of(pair, time)
    texts = {}
    for name, cell in library.cells.items():
        ages = build.corner_ages(mission, corner, device_stresses[name])
        texts[name] = aged.netlist(cell, corner, ages, mission, f"cells/{name}.spice")
    return texts


def write_netlists(out, mission, pair, time, library, device_stresses):
    """Aged netlists of one time for the direct runs; at a mission corner they must be method A's own."""
    folder = Path(out) / "path" / "aged" / f"{pair.name}_{time.label}"
    texts = aged_texts(mission, pair, time, library, device_stresses)
    if time.mission:
        for name, text in texts.items():
            built = Path(out) / "aged" / f"{pair.name}_{time.label}" / f"{name}.spice"
            if not built.is_file():
                raise PathError(f"{built} missing; build the corner first")
            if built.read_text() != text:
                raise PathError(f"{built}: method A's netlist differs from the one made from the shift table")
    paths = {}
    for name, text in texts.items():
        build.write_file(folder / f"{name}.spice", text)
        paths[name] = (folder / f"{name}.spice").resolve()
    return paths


# ----------------------------------------------------------------------
# Direct SPICE
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Direct:
    """Delay of the whole path and of every stage, and every stage's output slew, per output edge, in ns."""
    delay: dict
    stages: dict
    slews: dict


class NotSettledError(PathError):
    pass


def measure_names(chain):
    names = []
    for edge in EDGES:
        names += [f"path_{edge}", f"end_{edge}"]
        names += [f"stage_{edge}_{index:02d}" for index in range(1, len(chain.stages) + 1)]
        names += [f"slew_{edge}_{index:02d}" for index in range(1, len(chain.stages) + 1)]
    return names


def deck(chain, conditions, netlists, load_pf, slew_ns, window_ns, label):
    """The direct run of one path at one time and what it measures."""
    thresholds = conditions.thresholds
    if thresholds.input != thresholds.output:
        raise PathError("the path delay is the sum of its stage delays only where the input and output "
                        "thresholds are equal")
    vin = conditions.rail(chain.stages[0].input_supply)
    ramp = slew_ns * thresholds.ramp_per_slew * 1e-9
    first = characterise.EDGE_START_NS * 1e-9
    second = first + ramp + window_ns * 1e-9
    stop = second + ramp + window_ns * 1e-9
    nodes = chain.nodes
    rails = [vin] + [conditions.rail(stage.supply) for stage in chain.stages]

    # Instances in each cell's own port order
    ports = {stage.cell: netlists[stage.cell][1] for stage in chain.stages}
    lines = []
    for index, stage in enumerate(chain.stages):
        nets = {stage.input: nodes[index], stage.output: nodes[index + 1]}
        words = [nets.get(port, port.lower()) for port in ports[stage.cell]]
        lines.append(f"XS{index + 1:02d} {' '.join(words)} {stage.cell}")
    supplies = sorted({port for stage in chain.stages for port in ports[stage.cell]
                       if port not in (stage.input, stage.output)})

    # Measures: the first input edge, then the second after its start
    measures = []
    for run, (edge, start, end) in enumerate(((chain.input_edge("rise"), first, second),
                                              (chain.input_edge("fall"), second, stop)), start=1):
        output_edge = chain.edges(edge)[-1]
        node_edges = chain.edges(edge)
        after = f" td={start:.6e}" if run == 2 else ""
        mid = [thresholds.input * rails[0]] + [thresholds.output * rail for rail in rails[1:]]
        measures.append(f"meas tran path_{output_edge} trig v({nodes[0]}) val={mid[0]:g}{after} {node_edges[0]}=1 "
                        f"targ v({nodes[-1]}) val={mid[-1]:g}{after} {node_edges[-1]}=1")
        measures.append(f"meas tran end_{output_edge} find v({nodes[-1]}) at={end - characterise.PROBE_BEFORE:.6e}")
        for index in range(1, len(nodes)):
            measures.append(f"meas tran stage_{output_edge}_{index:02d} trig v({nodes[index - 1]}) "
                            f"val={mid[index - 1]:g}{after} {node_edges[index - 1]}=1 targ v({nodes[index]}) "
                            f"val={mid[index]:g}{after} {node_edges[index]}=1")
            low, high = thresholds.slew_lower * rails[index], thresholds.slew_upper * rails[index]
            begin, finish = (low, high) if node_edges[index] == "rise" else (high, low)
            measures.append(f"meas tran slew_{output_edge}_{index:02d} trig v({nodes[index]}) val={begin:g}{after} "
                            f"{node_edges[index]}=1 targ v({nodes[index]}) val={finish:g}{after} "
                            f"{node_edges[index]}=1")
    names = measure_names(chain)
    low, high = (0.0, vin) if chain.input_edge("rise") == "rise" else (vin, 0.0)
    values = {
        "path":     f"{INVERTER} x{len(chain.stages) - 1} into {chain.shifter}",
        "corner":   label,
        "models":   conditions.models or spice.models(conditions.kit, conditions.section),
        "netlists": "\n".join(f".include {netlists[name][0]}" for name in dict.fromkeys(
                              stage.cell for stage in chain.stages)),
        "temp":     conditions.temperature_c,
        "supplies": "\n".join(f"V{port} {port.lower()} 0 {conditions.rail(port):g}" for port in supplies),
        "input":    nodes[0],
        "waveform": f"0 {low:g} {first:.6e} {low:g} {first + ramp:.6e} {high:g} {second:.6e} {high:g} "
                    f"{second + ramp:.6e} {low:g}",
        "stages":   "\n".join(lines),
        "output":   nodes[-1],
        "load":     f"{load_pf * 1e-12:.6e}",
        "step":     f"{characterise.STEP_NS * 1e-9:.3e}",
        "stop":     f"{stop:.6e}",
        "maxstep":  f"{characterise.MAXSTEP:.3e}",
        "measures": "\n".join(measures),
        "values":   " ".join(f"{name}=$&{name}" for name in names),
    }
    return spice.fill(spice.template("path.spice"), values, "path.spice"), names


def read_direct(output, chain, names, rail_out, where, slew_derate=1.0):
    """Delays and Liberty slews of one run's echo line; a failed or stray measure, or an unsettled output, fails."""
    rows = spice.tagged(output, "@@path")
    if len(rows) != 1:
        raise PathError(f"{where}: no single result line; ngspice said {spice.errors(output)[:2]}")
    values, stray = characterise.read_measures(rows[0], names)
    for edge, settled in (("rise", rail_out), ("fall", 0.0)):
        end = values[f"end_{edge}"]
        if end is not None and abs(end - settled) > SETTLED * rail_out:
            raise NotSettledError(f"{where}: output at {end:.3f} V has not settled after its {edge} edge")
    failed = [name for name, value in values.items() if value is None]
    if stray or failed:
        raise PathError(f"{where}: measure {(failed + stray)[0]} failed; ngspice said {spice.errors(output)[:2]}")
    count = len(chain.stages)
    result = Direct({}, {}, {})
    for edge in EDGES:
        result.delay[edge] = values[f"path_{edge}"] * 1e9
        result.stages[edge] = tuple(values[f"stage_{edge}_{index:02d}"] * 1e9 for index in range(1, count + 1))
        result.slews[edge] = tuple(values[f"slew_{edge}_{index:02d}"] / slew_derate * 1e9
                                   for index in range(1, count + 1))
        if result.delay[edge] <= 0 or min(result.slews[edge]) <= 0:
            raise PathError(f"{where}: {edge} delay or a stage slew is not positive")
        if abs(sum(result.stages[edge]) - result.delay[edge]) > TELESCOPE_NS:
            raise PathError(f"{where}: {edge} stage delays add up to {sum(result.stages[edge]):.6f} ns against "
                            f"the path's {result.delay[edge]:.6f} ns")
    return result


def direct(chain, conditions, netlists, load_pf, slew_ns, folder, label):
    """One direct run of the path, both edges; the window doubles until the output settles."""
    where = f"{chain.shifter} path at {label}"
    rail_out = conditions.rail(chain.stages[-1].supply)
    for doubling in range(WINDOW_DOUBLINGS + 1):
        text, names = deck(chain, conditions, netlists, load_pf, slew_ns, WINDOW_NS * 2 ** doubling, label)
        output = spice.run(text, folder, f"path_{chain.shifter}_{label}")
        try:
            return read_direct(output, chain, names, rail_out, where, conditions.thresholds.slew_derate)
        except NotSettledError:
            if doubling == WINDOW_DOUBLINGS:
                raise


# ----------------------------------------------------------------------
# Table sums
# ----------------------------------------------------------------------

def table_sum(chain, cells, output_edge, input_slew, load, slews=None):
    """Path delay from the library's own tables, and each stage's delay.

    Each stage is looked up at the load of the pin it drives (the fixed load
    for the last) and at its input slew: the slew that the tables hand on,
    as static timing takes it, or the given slews of the stages before it.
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
        if index + 1 < len(chain.stages):
            following = chain.stages[index + 1]
            driven = cells[following.cell].edge_capacitance.get(following.input, {}).get(edges[index + 1])
            if driven is None:
                raise PathError(f"{following.cell}/{following.input} has no {edges[index + 1]} capacitance")
        else:
            driven = load
        if slews is not None and index > 0:
            slew = slews[index - 1]
        delay = arc.tables[f"cell_{edge}"].lookup(slew, driven)
        delays.append(delay)
        total += delay
        slew = arc.tables[f"{edge}_transition"].lookup(slew, driven)
    return total, delays


def check_cell_sum(chain, cells, run, input_slew, load, where, share=CELL_SUM_SHARE):
    """The direct path delay against the sum of the cells' own delays at the slews and loads of the run."""
    problems = []
    sums = {}
    for edge in EDGES:
        total, _ = table_sum(chain, cells, edge, input_slew, load, run.slews[edge])
        sums[edge] = total
        if not total <= run.delay[edge] <= (1 + share) * total:
            problems.append(f"{where}: direct {edge} delay {run.delay[edge] * 1e3:.1f} ps against "
                            f"{total * 1e3:.1f} ps summed from the cells' own tables, outside 0 to "
                            f"{share * 100:g} % above the sum")
    return sums, problems


# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

def verilog(chains, top=TOP):
    """One input and one output port per path, nets and instances named after its shifter."""
    ports = []
    lines = []
    for found in chains:
        tag = found.shifter
        nets = [f"a_{tag}"] + [f"{tag}_n{index}" for index in range(1, len(found.stages))] + [f"x_{tag}"]
        ports += [nets[0], nets[-1]]
        lines.append(f"  input {nets[0]};")
        lines.append(f"  output {nets[-1]};")
        lines.append(f"  wire {', '.join(nets[1:-1])};")
        for index, stage in enumerate(found.stages):
            lines.append(f"  {stage.cell} {tag}_u{index + 1:02d} (.{stage.input}({nets[index]}), "
                         f".{stage.output}({nets[index + 1]}));")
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
            key = (f"a_{found.shifter}", f"x_{found.shifter}", edge, "max")
            if key not in timing.paths:
                raise PathError(f"{folder}: OpenSTA gave no {edge} path through {found.shifter}")
            path = timing.paths[key]
            delays[edge] = path.arrival
            steps = derate.stages(path, timing.instances)
            if [cell for _, cell, _ in steps] != [stage.cell for stage in found.stages]:
                raise PathError(f"{folder}: the {edge} path through {found.shifter} passes "
                                f"{[cell for _, cell, _ in steps]}")
            stages[edge] = tuple(delay for _, _, delay in steps)
        result[found.shifter] = Timed(delays, stages, tuple(timing.warnings))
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


# ----------------------------------------------------------------------
# Normalised delay and crossings
# ----------------------------------------------------------------------

def finite(values, where):
    for value in values:
        if value is None or not math.isfinite(value):
            raise PathError(f"{where}: value {value!r} is not a finite number")
    return values


@dataclass(frozen=True)
class Crossing:
    """First time a curve reaches the margin; None when it stays below within its window."""
    seconds: float | None
    first: bool = False


def crossing(times, values, level=MARGIN, where="curve"):
    """First time of a normalised curve at or above level, linear in log time between the points around it.

    Only positive times take part, because log time has no place for t = 0.
    A curve already at the level at its first positive time crossed at or
    before it.
    """
    points = [(time, value) for time, value in zip(finite(list(times), where), finite(list(values), where))
              if time > 0]
    if not points:
        raise PathError(f"{where}: no positive time to find a crossing on")
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise PathError(f"{where}: times must rise")
    if points[0][1] >= level:
        return Crossing(points[0][0], True)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 == level:
            return Crossing(t1)
        if v1 > level:
            fraction = (level - v0) / (v1 - v0)
            return Crossing(math.exp(math.log(t0) + fraction * (math.log(t1) - math.log(t0))))
    return Crossing(None)


@dataclass(frozen=True)
class Span:
    """A crossing, and the range of times in seconds that the curve's measured error allows."""
    crossing: Crossing
    least: float
    largest: float
    low: Crossing
    high: Crossing
    window: float

    @staticmethod
    def bounds(found, window):
        """A crossing as numbers: at or before its first time from 0, past the window up to infinity."""
        if found.seconds is None:
            return window, math.inf
        return (0.0 if found.first else found.seconds), found.seconds

    @property
    def interval(self):
        return self.bounds(self.low, self.window)[0], self.bounds(self.high, self.window)[1]


def span(times, values, least, largest, level=MARGIN, where="curve"):
    """Crossing of a curve, and the range from the crossings of the curve over 1 + least and over 1 + largest.

    least and largest are the signed normalised errors of the curve against
    the reference, with 0 among them, so the range holds the curve's own
    crossing and, where the error stays between them, the reference's.
    """
    if not (math.isfinite(least) and math.isfinite(largest) and least <= 0 <= largest):
        raise PathError(f"{where}: errors {least!r} and {largest!r} do not bracket 0")
    times = list(times)
    found = crossing(times, values, level, where)
    positive = [time for time in times if time > 0]
    if least <= -1:
        low = Crossing(positive[0], True)
    else:
        low = crossing(times, [value / (1 + least) for value in values], level, where)
    high = crossing(times, [value / (1 + largest) for value in values], level, where)
    return Span(found, least, largest, low, high, max(positive))


def resolved(item, other):
    """The other's crossing lies outside this crossing's range."""
    low, high = item.interval
    first, last = Span.bounds(other.crossing, other.window)
    return last < low or first > high


def duration(seconds):
    """Time in the largest unit that keeps it at one or more."""
    for unit in ("y", "mo", "d", "h"):
        if seconds >= config.SECONDS[unit]:
            return f"{seconds / config.SECONDS[unit]:.3g} {unit}"
    return f"{seconds:.3g} s"


def describe_crossing(found, window):
    if found.seconds is None:
        return f"no crossing within {duration(window)}"
    if found.first:
        return f"at or before {duration(found.seconds)}"
    return duration(found.seconds)


def describe_span(item):
    if item.low.seconds is None:
        return f"beyond {duration(item.window)}"
    low = describe_crossing(item.low, item.window)
    high = f"beyond {duration(item.window)}" if item.high.seconds is None else duration(item.high.seconds)
    return low if low == high else f"{low} to {high}"


# ----------------------------------------------------------------------
# Timed-path gate
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    estimate: str
    pair: str
    shifter: str
    time: str
    edge: str
    sta: float
    spice: float
    bound_pct: float

    @property
    def error(self):
        """Signed error of the estimate against direct SPICE, as a share."""
        return self.sta / self.spice - 1

    @property
    def share(self):
        return abs(self.error) * 100 / self.bound_pct

    @property
    def corner(self):
        return f"{self.pair}_{self.time}"

    def describe(self):
        return (f"{self.shifter} {self.edge} at {self.corner}: {self.sta * 1e3:.1f} ps against "
                f"{self.spice * 1e3:.1f} ps direct ({self.error * 100:+.2f} %)")


def compare(estimate, pair, shifter, time, sta, spice, bound_pct):
    """Both edges of one estimate at one mission corner against direct SPICE."""
    result = []
    for edge in EDGES:
        if edge not in sta or edge not in spice:
            raise PathError(f"{estimate} {shifter} at {pair}_{time}: no {edge} delay to compare")
        values = finite([sta[edge], spice[edge]], f"{estimate} {shifter} {edge} at {pair}_{time}")
        if values[1] <= 0:
            raise PathError(f"{shifter} {edge} at {pair}_{time}: direct delay {values[1]!r} is not positive")
        result.append(Comparison(estimate, pair, shifter, time, edge, values[0], values[1], bound_pct))
    return result


def worst(comparisons):
    """The comparison of largest share of the bound; the first of equals."""
    if not comparisons:
        raise PathError("no path was compared")
    return fit.largest(comparisons, lambda item: item.share, "path")


def misses(comparisons):
    return [item for item in comparisons if item.share > 1.0]


def path_bound(path):
    """The specification's bound on a whole timed path, in percent."""
    try:
        data = config.read_toml(path, ("unseen", "paths"), ("paths",))
    except config.ConfigError as error:
        raise PathError(str(error)) from None
    table = data["paths"]
    unknown = sorted(set(table) - {"delay_pct"})
    if unknown:
        raise PathError(f"{path}: unknown key {unknown[0]!r} in [paths]")
    value = table.get("delay_pct")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PathError(f"{path}: [paths] delay_pct must be a positive number, not {value!r}")
    return float(value)


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

@dataclass
class PathResult:
    """Every estimate of one path, by estimate and time label: output edge to delay in ns."""
    pair: object
    shifter: str
    delays: dict = field(default_factory=dict)
    missing: dict = field(default_factory=dict)
    direct: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.pair.name}_{self.shifter}"


@dataclass
class Study:
    """The paths of one run, the gate's comparisons and the figures of each check."""
    mission: object
    times: list
    pairs: list
    grid: bool
    ci: bool
    bound_pct: float
    slew: float
    loads: dict = field(default_factory=dict)
    results: dict = field(default_factory=dict)
    comparisons: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    hand_sums: list = field(default_factory=list)
    cell_sums: list = field(default_factory=list)
    study_taus: list = field(default_factory=list)
    sdc_warnings: dict = field(default_factory=dict)

    @property
    def zero(self):
        return next(time for time in self.times if time.seconds == 0)


def mean(delays):
    return (delays["rise"] + delays["fall"]) / 2


def normalised(result, estimate, times):
    """Normalised delay of one estimate at each time it holds, over its own value at t = 0."""
    values = result.delays.get(estimate, {})
    fresh = [time for time in times if time.seconds == 0]
    if not fresh or fresh[0].label not in values:
        raise PathError(f"{result.name}: {ESTIMATES.get(estimate, estimate)} has no value at t = 0")
    zero = mean(values[fresh[0].label])
    if not zero > 0:
        raise PathError(f"{result.name}: {ESTIMATES.get(estimate, estimate)} at t = 0 is {zero!r} ns, "
                        f"not positive")
    return {time.label: mean(values[time.label]) / zero for time in times if time.label in values}


def inverter_point(library, mission, conditions, netlist_path, folder):
    """tau_prop of the inverter at the study's reference point, in ns.

    The grid's last load is simulated too, so the reference point's window is
    the one that method A gives it.
    """
    loads = mission.loads_pf[INVERTER]
    centre = study.centre(loads)
    chosen = [centre] if centre == loads[-1] else [centre, loads[-1]]
    model = characterise.characterise(library.cells[INVERTER], library.functions[INVERTER], netlist_path, conditions,
                                      [study.centre(mission.slews_ns)], chosen, mission.settle_ns, folder)
    arc = model.arcs[model.inputs[0]]
    return (float(arc.tables["cell_rise"][0, 0]) + float(arc.tables["cell_fall"][0, 0])) / 2


def fit_left_out(settings, cells, ci, out, pair):
    """Cells of the path that method B does not build at a pair in this run, with the reason.

    A cell that the configuration leaves out and that has no stored fit is
    left out here, as 'sidrift fit liberty' leaves it out.
    """
    found = {}
    for cell in cells:
        if ci and cell not in settings.ci_cells:
            found[cell] = f"not among the CI cells of {settings.path}; make study fits it"
        elif f"{cell}/{pair.name}" in settings.left_out and not fit.model_path(out, pair.name, cell).exists():
            found[cell] = f"left out by {settings.path}: {settings.left_out[f'{cell}/{pair.name}']}"
    return found


def same_tables(written, signed, cells, where):
    """The path study's method B library holds the signed-off library's tables for its cells."""
    _, mine = derate.read_library(written)
    _, theirs = derate.read_library(signed)
    for cell in cells:
        if cell not in theirs:
            raise PathError(f"{where}: {signed} has no {cell}")
        for pin, arc in mine[cell].arcs.items():
            for table, values in arc.tables.items():
                other = theirs[cell].arcs[pin].tables[table]
                if (values.index_1 != other.index_1 or values.index_2 != other.index_2
                        or not (values.values == other.values).all()):
                    raise PathError(f"{where}: {cell} {pin} {table} differs from {signed}")


def corner_of(pair, time):
    return config.Corner(pair, config.MissionTime(time.label, time.seconds))


def prepare(found, mission, library, out):
    """Fixed load of every pair, and the aged netlists of every pair and time."""
    netlists, fresh = {}, {}
    for pair in found.pairs:
        fresh[pair.name] = out / "lib" / f"sidrift_{fit.fresh_corner(mission, pair)}.lib"
        _, cells = derate.read_library(fresh[pair.name])
        pin = library.cells[INVERTER].inputs[0]
        if INVERTER not in cells or pin not in cells[INVERTER].capacitance:
            raise PathError(f"{fresh[pair.name]}: {INVERTER}/{pin} has no capacitance")
        found.loads[pair.name] = LOAD_INPUTS * cells[INVERTER].capacitance[pin]
        device_stresses = stresses(out, mission, pair, library)
        for time in found.times:
            paths = write_netlists(out, mission, pair, time, library, device_stresses)
            netlists[(pair.name, time.label)] = {name: (path, library.cells[name].ports)
                                                 for name, path in paths.items()}
    return netlists, fresh


def simulate(found, mission, library, chains, netlists, workers):
    """Direct runs of every path, and on the grid the inverter's tau_prop for method C."""
    keys = [(pair, time, name) for pair in found.pairs for time in found.times for name in chains]
    jobs = [lambda work, pair=pair, time=time, name=name: direct(
                chains[name], build.conditions(mission, corner_of(pair, time)), netlists[(pair.name, time.label)],
                found.loads[pair.name], found.slew, work, f"{pair.name}_{time.label}")
            for pair, time, name in keys]
    labels = [f"{name} {pair.name}_{time.label}" for pair, time, name in keys]
    points = [(pair, time) for pair in found.pairs for time in found.times] if found.grid else []
    jobs += [lambda work, pair=pair, time=time: inverter_point(
                 library, mission, build.conditions(mission, corner_of(pair, time)),
                 netlists[(pair.name, time.label)][INVERTER][0], work)
             for pair, time in points]
    labels += [f"{INVERTER} reference point {pair.name}_{time.label}" for pair, time in points]
    results = workers.map(jobs, labels, "paths")
    for (pair, time, name), run_ in zip(keys, results):
        path = found.results[(pair.name, name)]
        path.delays.setdefault("spice", {})[time.label] = dict(run_.delay)
        path.direct[time.label] = run_
    return {(pair.name, time.label): tau for (pair, time), tau in zip(points, results[len(keys):])}


def method_b_libraries(found, mission, settings, names, out):
    """Method B's library of the path's cells at every pair and time, with the cells it leaves out."""
    folder = out / "path" / "lib" / "fit"
    origin = liberty.origin(mission)
    wanted = [INVERTER] + names
    libraries = {}
    for pair in found.pairs:
        skipped = fit_left_out(settings, wanted, found.ci, out, pair)
        fitted = [cell for cell in wanted if cell not in skipped]
        fresh = fit.fresh_library(mission, pair, out)
        for time in found.times:
            name = f"sidrift_fit_{pair.name}_{time.label}"
            path = folder / f"{name}.lib"
            reasons = dict(skipped)
            if fitted:
                text, left_out = fit.fitted_library(mission, settings, pair,
                                                    fit.Age(time.label, seconds=time.seconds), name, fitted, out,
                                                    fresh=fresh, origin=origin)
                build.write_file(path, text)
                reasons.update({cell: f"its fit misses at {pair.name}: {reason}" for cell, reason in left_out.items()})
            present = [cell for cell in wanted if cell not in reasons]

            # At a mission corner the tables must be those of the library that is signed off
            if time.mission and present:
                signed = out / "lib" / "fit" / ("ci" if found.ci else "") / f"{name}.lib"
                if not signed.is_file():
                    raise PathError(f"{signed} missing; run 'sidrift fit liberty' first")
                same_tables(path, signed, present, f"{pair.name}_{time.label}")
            libraries[(pair.name, time.label)] = (path, present, reasons)

    for (pair, name), result in found.results.items():
        reasons = libraries[(pair, found.zero.label)][2]
        cell = INVERTER if INVERTER in reasons else name
        if cell in reasons:
            result.missing["method_b"] = f"{cell} {reasons[cell]}"
    return libraries


def time_all(found, chains, fresh, libraries, out, workers):
    """OpenSTA on method A's library and the derate SDC at the mission times, and on method B's at every time."""
    names = list(chains)
    jobs = []
    for pair in found.pairs:
        for time in found.times:
            corner = f"{pair.name}_{time.label}"
            if time.mission:
                jobs.append(("method_a", pair, time, out / "lib" / f"sidrift_{corner}.lib", names, None))
                sdc = out / "sdc" / f"sidrift_{corner}.sdc"
                if not sdc.is_file():
                    raise PathError(f"{sdc} missing; run 'sidrift derate' first")
                jobs.append(("derate_sdc", pair, time, fresh[pair.name], names, sdc))
            path, present, _ = libraries[(pair.name, time.label)]
            timed = [name for name in names if name in present and INVERTER in present]
            if timed:
                jobs.append(("method_b", pair, time, path, timed, None))
    timings = workers.map([lambda _, estimate=estimate, pair=pair, time=time, path=path, timed=timed, sdc=sdc:
                           time_library([chains[name] for name in timed], path,
                                        out / "path" / "sta" / estimate / f"{pair.name}_{time.label}", found.slew,
                                        found.loads[pair.name], sdc)
                           for estimate, pair, time, path, timed, sdc in jobs],
                          [f"{estimate} {pair.name}_{time.label}" for estimate, pair, time, _, _, _ in jobs], "sta")

    # Every library run against the hand sum of its own stage delays
    for (estimate, pair, time, path, timed, sdc), timing in zip(jobs, timings):
        corner = f"{pair.name}_{time.label}"
        if sdc is None:
            _, cells = derate.read_library(path)
            for name in timed:
                where = f"{ESTIMATES[estimate]} {name} at {corner}"
                sums, problems = check_hand_sum(chains[name], cells, timing[name], found.slew, found.loads[pair.name],
                                                where)
                found.problems += problems
                found.hand_sums += [(where, edge, timing[name].delay[edge], sums[edge]) for edge in EDGES]
        for name in timed:
            found.results[(pair.name, name)].delays.setdefault(estimate, {})[time.label] = dict(timing[name].delay)
            if timing[name].warnings:
                found.sdc_warnings[corner] = timing[name].warnings


def check_direct(found, chains, fresh):
    """Each direct run at t = 0 against the sum of the cells' own delays at the slews the run gives them."""
    for pair in found.pairs:
        _, cells = derate.read_library(fresh[pair.name])
        for name, path in chains.items():
            where = f"{name} path at {pair.name}_{found.zero.label}"
            run_ = found.results[(pair.name, name)].direct[found.zero.label]
            sums, problems = check_cell_sum(path, cells, run_, found.slew, found.loads[pair.name], where)
            found.problems += problems
            found.cell_sums += [(where, edge, run_.delay[edge], sums[edge]) for edge in EDGES]


def method_c(found, chains, taus, out):
    """Fresh STA times d(t): the study tables' at the mission times, or the grid's own runs."""
    zero = found.zero
    for pair in found.pairs:
        fresh_study = out / "results" / "study" / f"{pair.name}_{zero.label}.csv"
        factors = {}
        for time in found.times:
            if found.grid:
                factors[time.label] = taus[(pair.name, time.label)] / taus[(pair.name, zero.label)]
            if not time.mission:
                continue
            aged_study = out / "results" / "study" / f"{pair.name}_{time.label}.csv"
            factor = derate.inverter_derate(fresh_study, aged_study)
            if not found.grid:
                factors[time.label] = factor
                continue

            # The grid's run at a mission time against the study table's
            tau = study.read_figure(aged_study, INVERTER, "tau_prop_ps") * 1e-3
            run_ = taus[(pair.name, time.label)]
            found.study_taus.append((f"{pair.name}_{time.label}", run_, tau))
            if abs(run_ - tau) > STUDY_NS:
                found.problems.append(f"{INVERTER} tau_prop at {pair.name}_{time.label}: {run_ * 1e3:.3f} ps in the "
                                      f"path study's run against {tau * 1e3:.2f} ps in {aged_study}")
        for name in chains:
            result = found.results[(pair.name, name)]
            fresh_sta = result.delays["method_a"][zero.label]
            result.delays["method_c"] = {label: {edge: fresh_sta[edge] * factor for edge in EDGES}
                                         for label, factor in factors.items()}


def gate(found):
    """Method A and method B against direct SPICE on both edges at every mission corner."""
    for estimate in GATED:
        found.comparisons[estimate] = []
        for result in found.results.values():
            values = result.delays.get(estimate, {})
            for time in found.times:
                if not time.mission:
                    continue
                if time.label not in values:
                    if estimate in result.missing:
                        continue
                    raise PathError(f"{result.name}: {ESTIMATES[estimate]} has no delay at "
                                    f"{result.pair.name}_{time.label}; the gate cannot run")
                found.comparisons[estimate] += compare(estimate, result.pair.name, result.shifter, time.label,
                                                       values[time.label], result.delays["spice"][time.label],
                                                       found.bound_pct)


def run(mission, settings, bound_pct, out, workers, grid=False, ci=False, corners=None):
    """Direct runs and every estimate of every path, the checks of each, and the gate's comparisons."""
    out = Path(out)
    if grid and corners:
        raise PathError("the log time grid covers every corner; give no corners with it")
    whole = build.Library.load(mission)
    names = shifters(whole)
    if not names or INVERTER not in whole.cells:
        raise PathError(f"{mission.path} holds no level shifter or no {INVERTER}")
    chosen = [INVERTER] + names
    library = build.Library({name: whole.cells[name] for name in chosen},
                            {name: whole.functions[name] for name in chosen}, True)
    chains = {name: chain(library, name) for name in names}
    times = time_grid(mission) if grid else mission_grid(mission, corners)
    pairs = ([pair for pair in mission.pairs if any(mission.corner(name).pair == pair for name in corners)]
             if corners else list(mission.pairs))
    found = Study(mission, times, pairs, grid, ci, bound_pct, mission.slews_ns[SLEW_INDEX])
    found.results = {(pair.name, name): PathResult(pair, name) for pair in pairs for name in names}

    netlists, fresh = prepare(found, mission, library, out)
    taus = simulate(found, mission, library, chains, netlists, workers)
    libraries = method_b_libraries(found, mission, settings, names, out)
    time_all(found, chains, fresh, libraries, out, workers)
    check_direct(found, chains, fresh)
    method_c(found, chains, taus, out)
    gate(found)
    return found


# ----------------------------------------------------------------------
# Tables and report
# ----------------------------------------------------------------------

def curve_table(study, result):
    """Delay, normalised delay and error against direct SPICE of every estimate at every time."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["time", "seconds", "years", "estimate", "rise_ps", "fall_ps", "delay_ps", "normalised",
                     "error_rise_pct", "error_fall_pct", "normalised_error_pct"])
    curves = {estimate: normalised(result, estimate, study.times) for estimate in result.delays}
    spice_delays = result.delays["spice"]
    for time in study.times:
        for estimate in ESTIMATES:
            values = result.delays.get(estimate, {}).get(time.label)
            if values is None:
                continue
            errors = ["", "", ""]
            if estimate != "spice":
                direct_run = spice_delays[time.label]
                errors = [f"{(values[edge] / direct_run[edge] - 1) * 100:.3f}" for edge in EDGES]
                errors.append(f"{(curves[estimate][time.label] / curves['spice'][time.label] - 1) * 100:.3f}")
            writer.writerow([time.label, f"{time.seconds:.0f}", f"{time.years:.6g}", estimate,
                             f"{values['rise'] * 1e3:.2f}", f"{values['fall'] * 1e3:.2f}",
                             f"{mean(values) * 1e3:.2f}", f"{curves[estimate][time.label]:.5f}", *errors])
    return text.getvalue()


def spans(study, result):
    """Crossing and range of every estimate that the path holds."""
    curves = {estimate: normalised(result, estimate, study.times) for estimate in result.delays}
    found = {}
    for estimate, curve in curves.items():
        times = [time for time in study.times if time.label in curve]
        errors = [curve[time.label] / curves["spice"][time.label] - 1 for time in times
                  if time.seconds > 0 and time.label in curves["spice"]]
        if not errors:
            raise PathError(f"{result.name}: {ESTIMATES[estimate]} shares no time with direct SPICE")
        found[estimate] = span([time.seconds for time in times], [curve[time.label] for time in times],
                               min(errors + [0.0]), max(errors + [0.0]), where=f"{result.name} {ESTIMATES[estimate]}")
    return found


@dataclass(frozen=True)
class CrossingRow:
    result: PathResult
    estimate: str
    span: Span = None
    close: tuple = ()
    missing: str = ""

    def describe(self):
        if self.span is None:
            return f"missing: {self.missing}"
        return (f"{describe_crossing(self.span.crossing, self.span.window)} (range {describe_span(self.span)}, "
                f"normalised error {self.span.least * 100:+.2f} to {self.span.largest * 100:+.2f} %)")


def crossing_rows(study):
    """Every estimate's crossing on every path, or the reason it is missing."""
    rows = []
    for result in study.results.values():
        found = spans(study, result)
        for estimate in ESTIMATES:
            if estimate in found:
                close = tuple(other for other in found if other != estimate
                              and not resolved(found[estimate], found[other]))
                rows.append(CrossingRow(result, estimate, found[estimate], close))
            elif estimate in result.missing:
                rows.append(CrossingRow(result, estimate, missing=result.missing[estimate]))
    return rows


def crossing_table(rows):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["pair", "shifter", "estimate", "crossing", "crossing_years", "range", "range_low_years",
                     "range_high_years", "least_normalised_error_pct", "largest_normalised_error_pct",
                     "not_resolved_from", "missing"])
    for row in rows:
        head = [row.result.pair.name, row.result.shifter, row.estimate]
        if row.span is None:
            writer.writerow(head + [""] * 8 + [row.missing])
            continue
        item = row.span
        low, high = item.interval
        writer.writerow(head + [describe_crossing(item.crossing, item.window),
                                "" if item.crossing.seconds is None else f"{item.crossing.seconds / YEAR:.6g}",
                                describe_span(item), f"{low / YEAR:.6g}",
                                "inf" if math.isinf(high) else f"{high / YEAR:.6g}", f"{item.least * 100:.3f}",
                                f"{item.largest * 100:.3f}", " ".join(row.close), ""])
    return text.getvalue()


def gate_table(study):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["estimate", "corner", "shifter", "edge", "sta_ps", "spice_ps", "error_pct", "share_of_bound",
                     "result"])
    for estimate, items in study.comparisons.items():
        for item in items:
            writer.writerow([estimate, item.corner, item.shifter, item.edge, f"{item.sta * 1e3:.2f}",
                             f"{item.spice * 1e3:.2f}", f"{item.error * 100:.3f}", f"{item.share:.4f}",
                             "miss" if item.share > 1 else "pass"])
    return text.getvalue()


def gate_lines(study):
    """One line per gated estimate: the count within the bound, the worst edge, and the paths not built."""
    lines = []
    for estimate, items in study.comparisons.items():
        missing = sorted({f"{result.shifter} at {result.pair.name} ({result.missing[estimate]})"
                          for result in study.results.values() if estimate in result.missing})
        if not items:
            if not missing:
                raise PathError(f"{ESTIMATES[estimate]}: no path was compared")
            lines.append(f"paths: {ESTIMATES[estimate]} built no path; not built: {'; '.join(missing)}")
            continue
        top = worst(items)
        count = sum(item.share <= 1 for item in items)
        corners = len({item.corner for item in items})
        lines.append(f"paths: {ESTIMATES[estimate]} within {study.bound_pct:g} % of direct SPICE on {count} of "
                     f"{len(items)} edges at {corners} corners; worst {top.describe()}"
                     + (f"; not built: {'; '.join(missing)}" if missing else ""))
    return lines


def error_lines(study, result):
    """Normalised delay of every estimate at every time, with its normalised error against direct SPICE."""
    curves = {estimate: normalised(result, estimate, study.times) for estimate in result.delays}
    chosen = [estimate for estimate in ESTIMATES if estimate in curves]
    lines = [f"{result.name}: normalised delay, and error against direct SPICE in %",
             f"  {'time':<6} {'years':>9} " + " ".join(f"{ESTIMATES[estimate]:>20}" for estimate in chosen)]
    for time in study.times:
        cells = []
        for estimate in chosen:
            value = curves[estimate].get(time.label)
            if value is None:
                cells.append(f"{'':>20}")
            elif estimate == "spice":
                cells.append(f"{value:>20.4f}")
            else:
                error = (value / curves["spice"][time.label] - 1) * 100
                cells.append(f"{value:>11.4f} ({error:+6.2f})")
        lines.append(f"  {time.label:<6} {time.years:>9.4g} " + " ".join(cells))
    for estimate, reason in result.missing.items():
        lines.append(f"  {ESTIMATES[estimate]} missing: {reason}")
    return lines


def check_lines(study):
    """The figures of the step's own checks, each against its limit."""
    lines = []
    if study.hand_sums:
        where, edge, sta, total = max(study.hand_sums, key=lambda item: abs(item[2] - item[3]))
        lines.append(f"OpenSTA against the hand sum of the library's stage delays, {len(study.hand_sums)} edges: "
                     f"largest difference {abs(sta - total) * 1e3:.4f} ps ({where}, {edge}), limit "
                     f"{HAND_SUM_NS * 1e3:g} ps.")
    if study.cell_sums:
        shares = [direct_delay / total - 1 for _, _, direct_delay, total in study.cell_sums]
        lines.append(f"Direct SPICE at t = 0 against the sum of the cells' own method A delays at the run's slews, "
                     f"{len(shares)} edges: {min(shares) * 100:+.2f} to {max(shares) * 100:+.2f} %, limit 0 to "
                     f"+{CELL_SUM_SHARE * 100:g} %.")
    if study.study_taus:
        corner, run_, tau = max(study.study_taus, key=lambda item: abs(item[1] - item[2]))
        lines.append(f"{INVERTER} tau_prop of the grid's runs against the study tables at "
                     f"{len(study.study_taus)} mission corners: largest difference {abs(run_ - tau) * 1e3:.4f} ps "
                     f"({corner}), limit {STUDY_NS * 1e3:g} ps.")
    return lines


def report(study, rows):
    lines = ["# Path study", "",
             f"Ten {INVERTER} in the low domain drive each shifter, whose output drives a fixed load of "
             f"{LOAD_INPUTS} {INVERTER} inputs taken from the pair's t = 0 library "
             f"({', '.join(f'{pair} {load * 1e3:.3f} fF' for pair, load in study.loads.items())}). The input is an "
             f"ideal VDDL ramp of {study.slew:g} ns. Normalised delay is the mean of the rise and fall path delays "
             f"over its own value at t = 0.", ""]
    lines += ["## Timed-path gate", ""] + [f"- {line.removeprefix('paths: ')}" for line in gate_lines(study)]
    lines += ["", "| Estimate | Corner | Shifter | Edge | STA (ps) | SPICE (ps) | Error (%) |",
              "|---|---|---|---|---|---|---|"]
    for estimate, items in study.comparisons.items():
        if items:
            top = worst(items)
            lines.append(f"| {ESTIMATES[estimate]} | {top.corner} | {top.shifter} | {top.edge} | "
                         f"{top.sta * 1e3:.1f} | {top.spice * 1e3:.1f} | {top.error * 100:+.2f} |")
    lines += ["", "## Checks", ""] + [f"- {line}" for line in check_lines(study)]
    lines += ["", "Direct SPICE at t = 0 against the sum of the cells' own method A delays at the run's slews, "
              "and against the sum of the other edge's tables:", "",
              "| Path | Edge | Direct (ps) | Sum (ps) | Above the sum (%) | Other edge's sum (ps) |",
              "|---|---|---|---|---|---|"]
    sums = {(where, edge): total for where, edge, _, total in study.cell_sums}
    for where, edge, direct_delay, total in study.cell_sums:
        other = sums[(where, OTHER[edge])]
        lines.append(f"| {where} | {edge} | {direct_delay * 1e3:.1f} | {total * 1e3:.1f} | "
                     f"{(direct_delay / total - 1) * 100:+.2f} | {other * 1e3:.1f} |")
    if rows is not None:
        lines += ["", "## Crossings of the margin", "",
                  f"First time at which each estimate's normalised delay reaches {MARGIN:.2f}, linear in log time "
                  "between the grid points around it. The range runs between the crossings of the estimate's "
                  "curve divided by 1 plus the least and by 1 plus the largest of its normalised errors against "
                  "direct SPICE, 0 included. Another estimate whose crossing lies inside the range is not resolved "
                  "from it.", "",
                  "| Pair | Shifter | Estimate | Crossing | Range | Normalised error (%) | Not resolved from |",
                  "|---|---|---|---|---|---|---|"]
        for row in rows:
            head = f"| {row.result.pair.name} | {row.result.shifter} | {ESTIMATES[row.estimate]} |"
            if row.span is None:
                lines.append(f"{head} missing: {row.missing} | | | |")
                continue
            lines.append(f"{head} {describe_crossing(row.span.crossing, row.span.window)} | "
                         f"{describe_span(row.span)} | {row.span.least * 100:+.2f} to {row.span.largest * 100:+.2f} | "
                         f"{', '.join(ESTIMATES[other] for other in row.close) or 'none'} |")
    else:
        lines += ["", "Crossing times are found on the log time grid of make study; this run holds the mission "
                  "times only."]
    lines += ["", "## Normalised delay", ""]
    for result in study.results.values():
        lines += ["```"] + error_lines(study, result) + ["```", ""]
    if study.sdc_warnings:
        first = sorted(study.sdc_warnings)[0]
        lines += [f"OpenSTA warned on reading the derate SDC of {', '.join(sorted(study.sdc_warnings))}; the first "
                  f"warning of {first} reads '{study.sdc_warnings[first][0]}'.", ""]
    return "\n".join(lines) + "\n"


def write(study, out):
    """CSV of every path, the crossings on the grid, the gate's comparisons and the report."""
    out = Path(out)
    folder = out / "results" / "path"
    for result in study.results.values():
        build.write_file(folder / f"{result.name}.csv", curve_table(study, result))
    rows = crossing_rows(study) if study.grid else None
    if rows is not None:
        build.write_file(folder / "crossings.csv", crossing_table(rows))
    build.write_file(folder / "gate.csv", gate_table(study))
    text = report(study, rows)
    build.write_file(out / "path" / "report.md", text)
    return rows
