# ----------------------------------------------------------------------
# characterise.py  Method A: grid characterisation of one cell
# ----------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import spice

EDGE_START_NS    = 0.05
STEP_NS          = 0.001
SETTLED          = 0.001
SETTLE_DOUBLINGS = 3

# The settling window after the input ramp grows with the load, from a fifth
# of the configured window at no load to all of it at the largest load,
# because the largest load sets the slowest output of every cell's grid.
SETTLE_FLOOR     = 0.2

# A 5 ps step limit keeps slews within 0.5 ps of a 1 ps limit. The default
# limit, a tenth of the ramp, reads a 1.5 ns input slew's output slew 24 % high.
MAXSTEP          = 5e-12

# Static currents are probed just before a window ends, because a find at
# the very last time point can fall outside the computed range.
PROBE_BEFORE     = 1e-12

# Settled windows. An edge of the first slew runs its whole window, and
# every other point at its load stops SETTLE_MARGIN times later after its
# own ramp than that edge's energy and input charge needed to come within
# SETTLE_EPSILON of their end values. The stop is checked over the last two
# of CHECK_INTERVALS steps back to the ramp.
SETTLE_EPSILON   = 3e-4
SETTLE_MARGIN    = 1.2
SETTLE_LEAST_NS  = 0.05
CHECK_INTERVALS  = 8
DECAY            = 0.5
NOISE            = 1e-6


class CharacterisationError(Exception):
    pass


class NotSettledError(CharacterisationError):
    pass


# ----------------------------------------------------------------------
# Conditions and models
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    """Trip points as shares of the swing, and Liberty's slew derate."""
    input: float
    output: float
    slew_lower: float
    slew_upper: float
    slew_derate: float

    def __post_init__(self):
        for name in ("input", "output", "slew_lower", "slew_upper"):
            value = getattr(self, name)
            if not 0 < value < 1:
                raise CharacterisationError(f"{name} threshold {value:g} is not a share between 0 and 1")
        if self.slew_lower >= self.slew_upper:
            raise CharacterisationError(f"slew thresholds {self.slew_lower:g} and {self.slew_upper:g} "
                                        f"do not rise")
        if not 0 < self.slew_derate <= 1:
            raise CharacterisationError(f"slew derate {self.slew_derate:g} is outside (0, 1]")

    @property
    def ramp_per_slew(self):
        """Full-swing ramp time per unit of the slew index.

        A table slew times the derate is the time between the slew trip
        points, so a straight ramp over the whole swing takes that time over
        the share of the swing between them.
        """
        return self.slew_derate / (self.slew_upper - self.slew_lower)

@dataclass(frozen=True)
class Conditions:
    """A corner's models, temperature and rails, and the input edge of its tables (None: a straight ramp)."""
    corner: str
    kit: str
    section: str
    temperature_c: float
    rails: tuple
    thresholds: Thresholds
    models: str = ""
    edge: object = None

    def ramp(self, slew_ns):
        """Length of an input edge at a table slew, in ns."""
        if self.edge is None:
            return slew_ns * self.thresholds.ramp_per_slew
        return self.edge.duration(slew_ns, self.thresholds.slew_derate)

    def input_points(self, slew_ns, start_ns, low, high, rises):
        """(time in s, volts) of one input edge at a table slew from start_ns."""
        if self.edge is None:
            ramp = self.ramp(slew_ns)
            before, after = (low, high) if rises else (high, low)
            return [(start_ns * 1e-9, before), ((start_ns + ramp) * 1e-9, after)]
        return self.edge.points("rise" if rises else "fall", slew_ns, start_ns, low, high,
                                self.thresholds.slew_derate)

    def rail(self, supply):
        for name, volts in self.rails:
            if name == supply:
                return volts
        raise CharacterisationError(f"corner {self.corner} sets no voltage for {supply}")

    def measured(self, cell):
        """Supplies whose current is measured: every port of the cell off ground."""
        return [port for port in cell.supplies if self.rail(port) != 0]


@dataclass
class Arc:
    pin: str
    sense: str
    side: dict
    tables: dict


@dataclass
class CellModel:
    name: str
    function: str
    output: str
    inputs: list
    input_supply: str
    output_supply: str
    supplies: list
    ground: str
    slews: list
    loads: list
    arcs: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)

    @property
    def level_shifter(self):
        return self.input_supply != self.output_supply


def state_label(inputs, state):
    return "&".join(name if state[name] else f"!{name}" for name in inputs)


# ----------------------------------------------------------------------
# Edge results
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    """One input edge's measures; charge is the input's over the whole window, mid_charge up to the input's
    delay threshold."""
    stop: float
    end: float
    charge: float
    mid_charge: float
    integral: dict
    static: dict
    delay: float
    slew: float
    checks: tuple = ()

    def energy(self, conditions, start):
        """Supply energy of the edge, less each supply's static current over its window."""
        window = self.stop - start
        return sum(-conditions.rail(supply) * (integral - self.static[supply] * window)
                   for supply, integral in self.integral.items())


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


CHECKS = ("a", "b")


def check_measures(supplies):
    """Names of a shortened edge's checks: steps of each supply's integral and input charge, and currents."""
    names = [f"{kind}{check}_{supply.lower()}" for check in CHECKS for supply in supplies for kind in ("dq", "i")]
    names += [f"dcharge{check}" for check in CHECKS]
    return names


def edge_measures(supplies, checked=False):
    """Names that one edge's echo line gives its measures."""
    per_supply = [f"{kind}_{supply.lower()}" for supply in supplies for kind in ("q", "i")]
    return ["end", "charge", "midcharge", *per_supply, *(check_measures(supplies) if checked else ()), "delay", "slew"]


def read_measures(words, names):
    """Values of name=value words and the words that fit no name.

    Every value is echoed with its name, because a failed measure prints
    nothing and would otherwise shift every later word onto the wrong name.
    A failed or unreadable measure reads None.
    """
    values = dict.fromkeys(names)
    seen = set()
    stray = []
    for word in words:
        name, equals, text = word.partition("=")
        if not equals or name not in values or name in seen:
            stray.append(word)
            continue
        seen.add(name)
        values[name] = _number(text)
    return values, stray


def _edge(values, supplies, stop):
    checks = {name: values[name] for name in check_measures(supplies) if name in values}
    return Edge(stop, values["end"], values["charge"], values["midcharge"],
                {supply: values[f"q_{supply.lower()}"] for supply in supplies},
                {supply: values[f"i_{supply.lower()}"] for supply in supplies},
                values["delay"], values["slew"], tuple(sorted(checks.items())))


# ----------------------------------------------------------------------
# Settled windows
# ----------------------------------------------------------------------

def converged(before, after, reference, epsilon=SETTLE_EPSILON):
    """True when the last of two equal steps of a tail adds at most epsilon of the reference.

    The step must also fall to DECAY of the one before, so that a geometric
    tail adds no more than the last step again. A tail that creeps (a stack
    node charging below threshold) fails the decay test and keeps its window.
    Steps below NOISE of the reference pass, since they are the integration's own.
    """
    reference = abs(reference)
    if reference == 0:
        return False
    before, after = abs(before), abs(after)
    if max(before, after) <= NOISE * reference:
        return True
    return after <= epsilon * reference and after <= DECAY * before


def tail_steps(checks, static, times, start, rails):
    """Steps of edge energy and input charge over the last two check intervals.

    checks holds a shortened edge's echoed check measures, static each
    supply's current at the stop, times the two check times and the stop.
    The energy at time t is the one of the tables with the window ending at t.
    """
    currents = [{supply: checks[f"i{check}_{supply.lower()}"] for supply in rails} for check in CHECKS] + [static]
    energy_steps = []
    for index, check in enumerate(CHECKS):
        step = 0.0
        for supply, volts in rails.items():
            flow = checks[f"dq{check}_{supply.lower()}"]
            before = currents[index][supply] * (times[index] - start)
            after = currents[index + 1][supply] * (times[index + 1] - start)
            step -= volts * (flow - (after - before))
        energy_steps.append(step)
    return energy_steps, [checks[f"dcharge{check}"] for check in CHECKS]


def settled_after(waveform, start, ramp_end, rails, load_energy, epsilon=SETTLE_EPSILON):
    """Time after the ramp from which energy and input charge stay within epsilon of their end values.

    waveform holds the time column and then, by name, each supply's current
    and the switching input's current, as the probe writes them.
    """
    time = waveform["time"]
    keep = time >= start
    if keep.sum() < 2:
        raise CharacterisationError("settling probe: waveform ends before the edge starts")
    time = time[keep]

    def running(current):
        current = current[keep]
        total = numpy.zeros_like(current)
        total[1:] = numpy.cumsum(0.5 * (current[1:] + current[:-1]) * numpy.diff(time))
        return total, current

    energy = numpy.full_like(time, -load_energy)
    for supply, volts in rails.items():
        integral, current = running(waveform[supply])
        energy -= volts * (integral - current * (time - start))
    charge, _ = running(waveform["input"])
    last = start
    for series in (energy, charge):
        outside = numpy.nonzero(numpy.abs(series - series[-1]) > epsilon * abs(series[-1]))[0]
        if len(outside):
            last = max(last, time[min(outside[-1] + 1, len(time) - 1)])
    return max(0.0, last - ramp_end)


def read_waveform(path, names):
    """Columns of a wrdata file with one time column, by the given names in order."""
    try:
        table = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"settling probe: {path} is unreadable ({error})") from None
    if table.shape[1] != len(names) + 1 or table.shape[0] < 2:
        raise CharacterisationError(f"settling probe: {path} has {table.shape[1]} columns, not {len(names) + 1}")
    if not numpy.isfinite(table).all():
        raise CharacterisationError(f"settling probe: {path} holds a value that is not finite")
    return {"time": table[:, 0], **{name: table[:, index + 1] for index, name in enumerate(names)}}


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def _waveform(name, points):
    """alter line that sets an input's PWL: its first level from time 0, then the edge's points."""
    return f"alter @v{name.lower()}[pwl] = [ 0 {points[0][1]:.9g} {spice.pwl(points)} ]"


def _held(level):
    """PWL points of an input that holds its level."""
    return [(EDGE_START_NS * 1e-9, level), ((EDGE_START_NS + STEP_NS) * 1e-9, level)]


def _levels(cell, pin, side, conditions, rising, slew_ns):
    """alter lines for every input: the pin switches on the corner's input edge, side inputs hold."""
    high = conditions.rail(cell.input_supply)
    lines = []
    for name in cell.inputs:
        if name == pin:
            points = conditions.input_points(slew_ns, EDGE_START_NS, 0.0, high, rising)
        else:
            points = _held(high * side[name])
        lines.append(_waveform(name, points))
    return "\n".join(lines)


@dataclass(frozen=True)
class Window:
    """One edge's transient: edge start, ramp end and stop time, and whether the stop is the whole window's."""
    start: float
    ramp_end: float
    stop: float
    whole: bool = True


def windows(slews, loads, conditions, settle_ns):
    """Whole window of every grid point, growing with the load to settle_ns at the largest."""
    start = EDGE_START_NS * 1e-9
    result = {}
    for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
        ramp = conditions.ramp(slew) * 1e-9
        window = settle_ns * (SETTLE_FLOOR + (1 - SETTLE_FLOOR) * load / loads[-1]) * 1e-9
        result[(i, j)] = Window(start, start + ramp, start + ramp + window)
    return result


def check_times(window):
    """Two and one of CHECK_INTERVALS steps back from the stop towards the ramp."""
    step = (window.stop - window.ramp_end) / CHECK_INTERVALS
    return [window.stop - (len(CHECKS) - index) * step for index in range(len(CHECKS))]


def crossing_time(points, level):
    """Time in s at which a monotonic PWL edge of (time, volts) points crosses level, linear between points."""
    times = [time for time, _ in points]
    volts = [value for _, value in points]
    if volts[-1] < volts[0]:
        volts = [-value for value in volts]
        level = -level
    if not volts[0] <= level <= volts[-1] or any(b < a for a, b in zip(volts, volts[1:])):
        raise CharacterisationError(f"input edge from {abs(volts[0]):g} to {abs(volts[-1]):g} V does not cross "
                                    f"{abs(level):g} V once")
    return float(numpy.interp(level, volts, times))


def output_rises(sense, run):
    """True when edge run of a point, the input rising in run 1 and falling in run 2, makes the output rise."""
    return (run == 1) == (sense == "positive_unate")


def _edge_block(cell, function, arc, key, slew_ns, run, window, conditions, supplies, dump, maxstep=MAXSTEP):
    """One input edge in a transient of its own, from the DC state before it.

    A stack node that floats (the NOR2 pull-up, say) holds its charge from an
    earlier edge, so an edge that follows another in one transient reads up to
    5 % fast; the DC state is the slow one.
    """
    pin, slew_index, load_index = key
    thresholds = conditions.thresholds
    vin = conditions.rail(cell.input_supply)
    vout = conditions.rail(cell.output_supply)
    input_rises = run == 1
    rises = output_rises(arc.sense, run)
    low, high = thresholds.slew_lower * vout, thresholds.slew_upper * vout
    slew_from, slew_to = (low, high) if rises else (high, low)
    name = pin.lower()
    stop, probe = f"{window.stop:.6e}", f"{window.stop - PROBE_BEFORE:.6e}"

    energy, values = [], []
    for supply in supplies:
        source, label = f"V{supply}", supply.lower()
        energy.append(f"meas tran q{run}_{label} integ i({source}) from={window.start:.6e} to={stop}")
        energy.append(f"meas tran i{run}_{label} find i({source}) at={probe}")
        values += [f"q_{label}=$&q{run}_{label}", f"i_{label}=$&i{run}_{label}"]

    # Checks of a shortened edge: each supply's integral and the input charge
    # over the last two steps, and the currents where they start
    checks = []
    if not window.whole:
        times = [f"{moment:.6e}" for moment in check_times(window)] + [stop]
        for index, check in enumerate(CHECKS):
            begin, end = times[index], times[index + 1]
            for supply in supplies:
                source, label = f"V{supply}", supply.lower()
                checks.append(f"meas tran dq{check}{run}_{label} integ i({source}) from={begin} to={end}")
                checks.append(f"meas tran i{check}{run}_{label} find i({source}) at={begin}")
                values += [f"dq{check}_{label}=$&dq{check}{run}_{label}", f"i{check}_{label}=$&i{check}{run}_{label}"]
            checks.append(f"meas tran dcharge{check}{run} integ i(V{name}) from={begin} to={end}")
            values.append(f"dcharge{check}=$&dcharge{check}{run}")

    # The input charge up to the input's delay threshold is the load that the pin states
    mid_time = crossing_time(conditions.input_points(slew_ns, EDGE_START_NS, 0.0, vin, input_rises),
                             thresholds.input * vin)

    wrdata = ""
    if dump is not None:
        vectors = " ".join([f"i(V{supply})" for supply in supplies] + [f"i(V{name})"])
        wrdata = f"wrdata {dump} {vectors}"
    values_text = {
        "direction":   "rises" if input_rises else "falls",
        "levels":      _levels(cell, pin, arc.side, conditions, input_rises, slew_ns),
        "step":        f"{STEP_NS * 1e-9:.3e}",
        "stop":        stop,
        "maxstep":     f"{maxstep:.3e}",
        "run":         run,
        "probe":       probe,
        "pin":         name,
        "output":      function.output.lower(),
        "input_mid":   f"{thresholds.input * vin:g}",
        "input_mid_time": f"{mid_time:.6e}",
        "input_edge":  "rise" if input_rises else "fall",
        "output_mid":  f"{thresholds.output * vout:g}",
        "edge":        "rise" if rises else "fall",
        "slew_from":   f"{slew_from:g}",
        "slew_to":     f"{slew_to:g}",
        "energy":      "\n".join(energy),
        "t1":          f"{window.start:.6e}",
        "checks":      "".join(line + "\n" for line in checks),
        "values":      " ".join(values),
        "slew_index":  slew_index,
        "load_index":  load_index,
        "dump":        wrdata,
    }
    return spice.fill(spice.template("arcs_edge.spice"), values_text, "arcs_edge.spice")


def _leakage_block(cell, state, conditions, supplies):
    lines = []
    for name in cell.inputs:
        level = conditions.rail(cell.input_supply) * state[name]
        lines.append(_waveform(name, _held(level)))
    currents = [f"let leak_{supply.lower()} = i(V{supply})" for supply in supplies]
    values = {
        "state":    state_label(cell.inputs, state),
        "levels":   "\n".join(lines),
        "currents": "\n".join(currents),
        "values":   " ".join(f"$&leak_{supply.lower()}" for supply in supplies),
    }
    return spice.fill(spice.template("leakage_state.spice"), values, "leakage_state.spice")


def arcs_of(cell, function):
    arcs = []
    for pin in cell.inputs:
        sides = function.side_states(pin)
        if len(sides) != 1:
            raise CharacterisationError(
                f"{cell.name}: pin {pin} has {len(sides)} sensitising side states; one is supported")
        arcs.append(Arc(pin, function.sense(pin, sides[0]), sides[0], {}))
    return arcs


def dump_name(key, run):
    pin, slew_index, load_index = key
    return f"settle_{pin.lower()}_{slew_index}_{load_index}_{run}.txt"


def remove_dumps(folder):
    for path in Path(folder).glob(dump_name(("*", "*", "*"), "*")):
        path.unlink()


def deck(cell, function, netlist_path, conditions, slews, loads, settle_ns, only=None, keys=None, stops=None,
         dumps=False, leakage=True, maxstep=MAXSTEP):
    """The deck for one cell and corner, and what each point needs to decode.

    By default the deck holds the whole grid with whole windows and every
    leakage state. With only, a (slew index, load index) pair, it holds that
    grid point alone, with the window it has in the whole grid, and no
    leakage states. keys chooses (pin, slew index, load index) points, stops
    gives an edge an earlier stop time by (key, run), and dumps writes each
    edge's supply and input currents for the settling probe.
    """
    supplies = conditions.measured(cell)
    arcs = arcs_of(cell, function)
    full = windows(slews, loads, conditions, settle_ns)
    if keys is None:
        keys = [(arc.pin, i, j) for arc in arcs for i, j in itertools.product(range(len(slews)), range(len(loads)))
                if only is None or (i, j) == only]
    by_pin = {arc.pin: arc for arc in arcs}
    stops = stops or {}

    # Grid points
    points = []
    plans = {}
    for key in keys:
        pin, i, j = key
        block = [f"* {pin} slew {slews[i]:g} ns load {loads[j]:g} pF", f"alter cload {loads[j] * 1e-12:.6e}"]
        for run in (1, 2):
            window = full[(i, j)]
            stop = stops.get((key, run))
            if stop is not None and stop < window.stop:
                window = Window(window.start, window.ramp_end, stop, whole=False)
            plans[(key, run)] = window
            block.append(_edge_block(cell, function, by_pin[pin], key, slews[i], run, window, conditions, supplies,
                                     dump_name(key, run) if dumps else None, maxstep))
        points.append("\n".join(block))

    # Leakage states
    states = []
    if leakage and only is None:
        states = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    blocks = [_leakage_block(cell, state, conditions, supplies) for state in states]

    first = slews[0] * conditions.thresholds.ramp_per_slew * 1e-9
    sources = [f"V{name} {name.lower()} 0 PWL(0 0 {EDGE_START_NS * 1e-9:.6e} 0 "
               f"{EDGE_START_NS * 1e-9 + first:.6e} 0)" for name in cell.inputs]
    values = {
        **spice.deck_values(cell, conditions, netlist_path),
        "load":    f"{loads[0] * 1e-12:.6e}",
        "sources": "\n".join(sources),
        "output":  function.output.lower(),
        "points":  "\n\n".join(points),
        "leakage": "\n\n".join(blocks),
    }
    text = spice.fill(spice.template("arcs.spice"), values, "arcs.spice")
    return text, arcs, states, plans, supplies


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def characterise(cell, function, netlist_path, conditions, slews, loads, settle_ns, folder, maxstep=MAXSTEP):
    """Run method A for one cell at one corner and return its model.

    A heavily aged cell can switch slower than the configured window allows, so
    the window is doubled, a fixed number of times, until every output settles.
    """
    for doubling in range(SETTLE_DOUBLINGS + 1):
        try:
            return _characterise(cell, function, netlist_path, conditions, slews, loads,
                                 settle_ns * 2 ** doubling, folder, maxstep=maxstep)
        except NotSettledError:
            if doubling == SETTLE_DOUBLINGS:
                raise


def point_delays(cell, function, netlist_path, conditions, slews, loads, settle_ns, folder, slew_index, load_index):
    """cell_rise and cell_fall of the first input at one grid point, in ns, run as in the whole grid.

    The window doubles only while this point does not settle, so a grid whose
    other points needed a longer window can differ in the last digits.
    """
    if not (0 <= slew_index < len(slews) and 0 <= load_index < len(loads)):
        raise CharacterisationError(f"{cell.name}: grid point ({slew_index}, {load_index}) is outside the "
                                    f"{len(slews)} x {len(loads)} grid")
    only = (slew_index, load_index)
    for doubling in range(SETTLE_DOUBLINGS + 1):
        try:
            model = _characterise(cell, function, netlist_path, conditions, slews, loads,
                                  settle_ns * 2 ** doubling, folder, only)
            break
        except NotSettledError:
            if doubling == SETTLE_DOUBLINGS:
                raise
    tables = model.arcs[cell.inputs[0]].tables
    return float(tables["cell_rise"][only]), float(tables["cell_fall"][only])


def _edge_rows(output, tag):
    return {(words[0].upper(), int(words[1]), int(words[2])): words[3:]
            for words in spice.tagged(output, tag) if len(words) >= 3
            and words[1].isdigit() and words[2].isdigit()}


class _Pass:
    """One ngspice run over chosen points, decoded edge by edge."""

    def __init__(self, cell, function, netlist_path, conditions, slews, loads, settle_ns, folder, name, **choice):
        self.cell, self.conditions, self.slews, self.loads = cell, conditions, slews, loads
        self.folder = Path(folder)
        text, self.arcs, self.states, self.plans, self.supplies = deck(cell, function, netlist_path, conditions,
                                                                       slews, loads, settle_ns, **choice)
        remove_dumps(folder)
        self.output = spice.run(text, folder, name)
        self.rows = {run: _edge_rows(self.output, f"@@edge{run}") for run in (1, 2)}
        self.senses = {arc.pin: arc.sense for arc in self.arcs}
        self.where = f"{cell.name} at {conditions.corner}"
        self.output_name = function.output

    def point(self, key):
        pin, i, j = key
        return (f"{self.where}, arc {pin}->{self.output_name}, slew {self.slews[i]:g} ns, "
                f"load {self.loads[j]:g} pF")

    def level(self, key, run):
        """Output level that edge run of the point settles to."""
        return self.conditions.rail(self.cell.output_supply) if output_rises(self.senses[key[0]], run) else 0.0

    def edge(self, key, run):
        point = self.point(key)
        plan = self.plans[(key, run)]
        rail_out = self.conditions.rail(self.cell.output_supply)
        words = self.rows[run].get(key)
        if words is None:
            raise CharacterisationError(f"{point}: no result for input edge {run}; "
                                        f"ngspice said {spice.errors(self.output)[:2]}")
        values, stray = read_measures(words, edge_measures(self.supplies, not plan.whole))
        end = values["end"]
        if end is not None and abs(end - self.level(key, run)) > SETTLED * rail_out:
            raise NotSettledError(f"{point}: output at {end:.3f} V has not settled to "
                                  f"{self.level(key, run):g} V at the end of its window")
        if stray or any(value is None for value in values.values()):
            raise CharacterisationError(f"{point}: a measure of input edge {run} failed "
                                        f"({' '.join(words) or 'nothing'}); "
                                        f"ngspice said {spice.errors(self.output)[:2]}")
        result = _edge(values, self.supplies, plan.stop)
        if result.slew <= 0:
            raise CharacterisationError(f"{point}: output slew {result.slew:g} s is not positive")
        return result

    def load_energy(self, key, run):
        rail_out = self.conditions.rail(self.cell.output_supply)
        rises = self.level(key, run) != 0
        return self.loads[key[2]] * 1e-12 * rail_out ** 2 if rises else 0.0

    def settled(self, key, run, edge):
        """True when a shortened edge's energy and input charge had stopped changing at its stop."""
        window = self.plans[(key, run)]
        rails = {supply: self.conditions.rail(supply) for supply in self.supplies}
        energy_steps, charge_steps = tail_steps(dict(edge.checks), edge.static, check_times(window) + [window.stop],
                                                window.start, rails)
        energy = edge.energy(self.conditions, window.start) - self.load_energy(key, run)
        return converged(*energy_steps, energy) and converged(*charge_steps, edge.charge)

    def waveform(self, key, run):
        names = [*self.supplies, "input"]
        return read_waveform(self.folder / dump_name(key, run), names)


def _characterise(cell, function, netlist_path, conditions, slews, loads, settle_ns, folder, only=None,
                  maxstep=MAXSTEP):
    """Method A in up to three runs of one ngspice process each.

    The first slew of every arc runs with its whole window and writes its
    currents, from which each load and edge gets the time that its energy and
    input charge need to settle after the ramp. Every other point stops
    SETTLE_MARGIN times that time after its own ramp. A shortened edge whose
    energy or charge was still moving at its stop, or whose output had not
    settled, runs again with its whole window.
    """
    arguments = (cell, function, netlist_path, conditions, slews, loads, settle_ns, folder)
    name = f"arcs_{cell.name}_{conditions.corner}"
    arcs = arcs_of(cell, function)
    if only is not None:
        keys = [(arc.pin, *only) for arc in arcs]
        first = _Pass(*arguments, name, only=only, maxstep=maxstep)
        edges = {(key, run): first.edge(key, run) for key in keys for run in (1, 2)}
        return _model(cell, function, conditions, slews, loads, first, edges, keys)

    keys = [(arc.pin, i, j) for arc in arcs for i, j in itertools.product(range(len(slews)), range(len(loads)))]
    probe_keys = [key for key in keys if key[1] == 0]
    rest = [key for key in keys if key[1] != 0]
    probe = _Pass(*arguments, name, keys=probe_keys, dumps=bool(rest), maxstep=maxstep)
    edges = {(key, run): probe.edge(key, run) for key in probe_keys for run in (1, 2)}

    # Stop of every other point from the probe's settling time at its load
    rails = {supply: conditions.rail(supply) for supply in probe.supplies}
    settling = {}
    for key in probe_keys if rest else []:
        for run in (1, 2):
            window = probe.plans[(key, run)]
            settling[(key, run)] = settled_after(probe.waveform(key, run), window.start, window.ramp_end, rails,
                                                 probe.load_energy(key, run))
    remove_dumps(folder)
    full = windows(slews, loads, conditions, settle_ns)
    stops = {((pin, i, j), run): full[(i, j)].ramp_end + max(SETTLE_MARGIN * settling[((pin, 0, j), run)],
                                                             SETTLE_LEAST_NS * 1e-9)
             for pin, i, j in rest for run in (1, 2)}

    rerun = []
    if rest:
        short = _Pass(*arguments, f"{name}_short", keys=rest, stops=stops, leakage=False, maxstep=maxstep)
        for key in rest:
            try:
                found = {run: short.edge(key, run) for run in (1, 2)}
            except CharacterisationError:
                rerun.append(key)
                continue
            if all(short.plans[(key, run)].whole or short.settled(key, run, found[run]) for run in (1, 2)):
                edges.update({(key, run): found[run] for run in (1, 2)})
            else:
                rerun.append(key)
    if rerun:
        whole = _Pass(*arguments, f"{name}_whole", keys=rerun, leakage=False, maxstep=maxstep)
        edges.update({(key, run): whole.edge(key, run) for key in rerun for run in (1, 2)})
    return _model(cell, function, conditions, slews, loads, probe, edges, keys)


def _model(cell, function, conditions, slews, loads, probe, edges, keys):
    """Tables, capacitance and leakage from the decoded edges and the probe's leakage states."""
    rail_in = conditions.rail(cell.input_supply)
    rail_out = conditions.rail(cell.output_supply)
    derate = conditions.thresholds.slew_derate
    shape = (len(slews), len(loads))
    model = CellModel(cell.name, function.liberty, function.output, list(cell.inputs), cell.input_supply,
                      cell.output_supply, list(cell.supplies), cell.ground, list(slews), list(loads))
    start = EDGE_START_NS * 1e-9

    # Timing and power tables
    for arc in probe.arcs:
        tables = {name: numpy.full(shape, numpy.nan) for name in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        for key in [key for key in keys if key[0] == arc.pin]:
            _, i, j = key
            first, second = edges[(key, 1)], edges[(key, 2)]
            rise, fall = (first, second) if output_rises(arc.sense, 1) else (second, first)
            load_energy = loads[j] * 1e-12 * rail_out ** 2
            tables["cell_rise"][i, j] = rise.delay * 1e9
            tables["rise_transition"][i, j] = rise.slew / derate * 1e9
            tables["rise_power"][i, j] = (rise.energy(conditions, start) - load_energy) * 1e12
            tables["cell_fall"][i, j] = fall.delay * 1e9
            tables["fall_transition"][i, j] = fall.slew / derate * 1e9
            tables["fall_power"][i, j] = fall.energy(conditions, start) * 1e12
            # A gate's 50 % delay sees only the charge that its loads take up to that point, which is less
            # than the charge over the whole swing, most of all on a falling input
            if i == len(slews) // 2 and j == len(loads) // 2:
                rising = conditions.thresholds.input * rail_in
                model.capacitance[arc.pin] = (-first.mid_charge / rising * 1e12,
                                              second.mid_charge / (rail_in - rising) * 1e12)
        arc.tables = tables
        model.arcs[arc.pin] = arc

    # Leakage per input state
    output = probe.output
    leakage_rows = {words[0]: words[1:] for words in spice.tagged(output, "@@leakage") if words}
    for state in probe.states:
        label = state_label(cell.inputs, state)
        words = leakage_rows.get(label)
        numbers = [_number(word) for word in words or []]
        if words is None or len(numbers) != len(probe.supplies) or any(value is None for value in numbers):
            raise CharacterisationError(f"{probe.where}: leakage in state {label} failed ({words}); "
                                        f"ngspice said {spice.errors(output)[:2]}")
        power = sum(-current * conditions.rail(supply) for current, supply in zip(numbers, probe.supplies))
        model.leakage[label] = power * 1e9
    if [] not in spice.tagged(output, "@@done"):
        raise CharacterisationError(f"{probe.where}: deck did not finish; ngspice said {spice.errors(output)[:2]}")
    return model
