# ----------------------------------------------------------------------
# characterise.py  Method A: grid characterisation of one cell
# ----------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, field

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
    corner: str
    kit: str
    section: str
    temperature_c: float
    rails: tuple
    thresholds: Thresholds
    models: str = ""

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
    end: float
    charge: float
    integral: dict
    static: dict
    delay: float
    slew: float

    def energy(self, conditions, window):
        """Supply energy of the edge, less each supply's static current over the window."""
        total = 0.0
        for supply, integral in self.integral.items():
            total += -conditions.rail(supply) * (integral - self.static[supply] * window)
        return total


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def edge_measures(supplies):
    """Names that one edge's echo line gives its measures."""
    per_supply = [f"{kind}_{supply.lower()}" for supply in supplies for kind in ("q", "i")]
    return ["end", "charge", *per_supply, "delay", "slew"]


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


def _edge(values, supplies):
    return Edge(values["end"], values["charge"],
                {supply: values[f"q_{supply.lower()}"] for supply in supplies},
                {supply: values[f"i_{supply.lower()}"] for supply in supplies},
                values["delay"], values["slew"])


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def _waveform(name, before, after, ramp):
    """alter line that sets an input's ramp from one level to another at EDGE_START_NS."""
    start = EDGE_START_NS * 1e-9
    return (f"alter @v{name.lower()}[pwl] = [ 0 {before:g} {start:.6e} {before:g} {start + ramp:.6e} "
            f"{after:g} ]")


def _levels(cell, pin, side, conditions, rising, ramp):
    """alter lines for every input: the pin switches, side inputs hold."""
    high = conditions.rail(cell.input_supply)
    lines = []
    for name in cell.inputs:
        if name == pin:
            before, after = (0.0, high) if rising else (high, 0.0)
        else:
            before = after = high * side[name]
        lines.append(_waveform(name, before, after, ramp))
    return "\n".join(lines)


def _point(cell, function, arc, slew_index, load_index, slew_ns, load_pf, conditions, settle_ns, supplies):
    """Two transients, one per input edge, each from the DC state before it.

    A stack node that floats (the NOR2 pull-up, say) holds its charge from an
    earlier edge, so an edge that follows another in one transient reads up to
    5 % fast; the DC state is the slow one.
    """
    thresholds = conditions.thresholds
    ramp = slew_ns * thresholds.ramp_per_slew * 1e-9
    t1 = EDGE_START_NS * 1e-9
    stop = t1 + ramp + settle_ns * 1e-9
    vin = conditions.rail(cell.input_supply)
    vout = conditions.rail(cell.output_supply)
    rising_first = arc.sense == "positive_unate"
    edge1, edge2 = ("rise", "fall") if rising_first else ("fall", "rise")
    out = function.output.lower()

    def slew_levels(edge):
        low, high = thresholds.slew_lower * vout, thresholds.slew_upper * vout
        return (low, high) if edge == "rise" else (high, low)

    # Energy measures per supply
    energy = {1: [], 2: []}
    energy_values = {1: [], 2: []}
    for run in (1, 2):
        for supply in supplies:
            source = f"V{supply}"
            name = supply.lower()
            energy[run].append(f"meas tran q{run}_{name} integ i({source}) from={t1:.6e} to={stop:.6e}")
            energy[run].append(f"meas tran i{run}_{name} find i({source}) at={stop - PROBE_BEFORE:.6e}")
        energy[run].append(f"meas tran end{run} find v({out}) at={stop - PROBE_BEFORE:.6e}")
        energy_values[run] = [f"{kind}_{supply.lower()}=$&{kind}{run}_{supply.lower()}"
                              for supply in supplies for kind in ("q", "i")]

    slew1, slew2 = slew_levels(edge1), slew_levels(edge2)
    values = {
        "label":          f"{arc.pin} slew {slew_ns:g} ns load {load_pf:g} pF",
        "t1":             f"{t1:.6e}",
        "load":           f"{load_pf * 1e-12:.6e}",
        "levels1":        _levels(cell, arc.pin, arc.side, conditions, True, ramp),
        "levels2":        _levels(cell, arc.pin, arc.side, conditions, False, ramp),
        "step":           f"{STEP_NS * 1e-9:.3e}",
        "stop":           f"{stop:.6e}",
        "maxstep":        f"{MAXSTEP:.3e}",
        "pin":            arc.pin.lower(),
        "output":         out,
        "input_mid":      f"{thresholds.input * vin:g}",
        "output_mid":     f"{thresholds.output * vout:g}",
        "edge1":          edge1,
        "edge2":          edge2,
        "slew1_from":     f"{slew1[0]:g}",
        "slew1_to":       f"{slew1[1]:g}",
        "slew2_from":     f"{slew2[0]:g}",
        "slew2_to":       f"{slew2[1]:g}",
        "energy1":        "\n".join(energy[1]),
        "energy2":        "\n".join(energy[2]),
        "energy_values1": " ".join(energy_values[1]),
        "energy_values2": " ".join(energy_values[2]),
        "slew_index":     slew_index,
        "load_index":     load_index,
    }
    timing = {"t1": t1, "stop": stop}
    return spice.fill(spice.template("arcs_point.spice"), values, "arcs_point.spice"), timing


def _leakage_block(cell, state, conditions, supplies):
    lines = []
    for name in cell.inputs:
        level = conditions.rail(cell.input_supply) * state[name]
        lines.append(_waveform(name, level, level, STEP_NS * 1e-9))
    currents = [f"let leak_{supply.lower()} = i(V{supply})" for supply in supplies]
    values = {
        "state":    state_label(cell.inputs, state),
        "levels":   "\n".join(lines),
        "currents": "\n".join(currents),
        "values":   " ".join(f"$&leak_{supply.lower()}" for supply in supplies),
    }
    return spice.fill(spice.template("leakage_state.spice"), values, "leakage_state.spice")


def deck(cell, function, netlist_path, conditions, slews, loads, settle_ns, only=None):
    """The whole deck for one cell and corner, and what each point needs to decode.

    With only, a (slew index, load index) pair, the deck holds that grid point
    alone, with the window it has in the whole grid, and no leakage states.
    """
    supplies = conditions.measured(cell)
    arcs = []
    for pin in cell.inputs:
        sides = function.side_states(pin)
        if len(sides) != 1:
            raise CharacterisationError(
                f"{cell.name}: pin {pin} has {len(sides)} sensitising side states; one is supported")
        arcs.append(Arc(pin, function.sense(pin, sides[0]), sides[0], {}))

    # Grid points and leakage states
    points = []
    timings = {}
    for arc in arcs:
        for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
            if only is not None and (i, j) != only:
                continue
            window = settle_ns * (SETTLE_FLOOR + (1 - SETTLE_FLOOR) * load / loads[-1])
            block, timing = _point(cell, function, arc, i, j, slew, load, conditions, window, supplies)
            points.append(block)
            timings[(arc.pin, i, j)] = timing
    states = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    if only is not None:
        states = []
    leakage = [_leakage_block(cell, state, conditions, supplies) for state in states]

    # Deck around them
    first = slews[0] * conditions.thresholds.ramp_per_slew * 1e-9
    sources = [f"V{name} {name.lower()} 0 PWL(0 0 {EDGE_START_NS * 1e-9:.6e} 0 "
               f"{EDGE_START_NS * 1e-9 + first:.6e} 0)" for name in cell.inputs]
    values = {
        **spice.deck_values(cell, conditions, netlist_path),
        "load":    f"{loads[0] * 1e-12:.6e}",
        "sources": "\n".join(sources),
        "output":  function.output.lower(),
        "points":  "\n\n".join(points),
        "leakage": "\n\n".join(leakage),
    }
    text = spice.fill(spice.template("arcs.spice"), values, "arcs.spice")
    return text, arcs, states, timings, supplies


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def characterise(cell, function, netlist_path, conditions, slews, loads, settle_ns, folder):
    """Run method A for one cell at one corner and return its model.

    A heavily aged cell can switch slower than the configured window allows, so
    the window is doubled, a fixed number of times, until every output settles.
    """
    for doubling in range(SETTLE_DOUBLINGS + 1):
        try:
            return _characterise(cell, function, netlist_path, conditions, slews, loads,
                                 settle_ns * 2 ** doubling, folder)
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


def _characterise(cell, function, netlist_path, conditions, slews, loads, settle_ns, folder, only=None):
    text, arcs, states, timings, supplies = deck(cell, function, netlist_path, conditions,
                                                 slews, loads, settle_ns, only)
    where = f"{cell.name} at {conditions.corner}"
    output = spice.run(text, folder, f"arcs_{cell.name}_{conditions.corner}")
    rows = {run: _edge_rows(output, f"@@edge{run}") for run in (1, 2)}
    names = edge_measures(supplies)
    rail_in = conditions.rail(cell.input_supply)
    rail_out = conditions.rail(cell.output_supply)
    derate = conditions.thresholds.slew_derate
    shape = (len(slews), len(loads))
    model = CellModel(cell.name, function.liberty, function.output, list(cell.inputs), cell.input_supply,
                      cell.output_supply, list(cell.supplies), cell.ground, list(slews), list(loads))

    def edge(run, key, point, settled_level):
        words = rows[run].get(key)
        if words is None:
            raise CharacterisationError(f"{point}: no result for input edge {run}; "
                                        f"ngspice said {spice.errors(output)[:2]}")
        values, stray = read_measures(words, names)
        end = values["end"]
        if end is not None and abs(end - settled_level) > SETTLED * rail_out:
            raise NotSettledError(f"{point}: output at {end:.3f} V has not settled to "
                                  f"{settled_level:g} V at the end of its window")
        if stray or any(value is None for value in values.values()):
            raise CharacterisationError(f"{point}: a measure of input edge {run} failed "
                                        f"({' '.join(words) or 'nothing'}); ngspice said {spice.errors(output)[:2]}")
        result = _edge(values, supplies)
        if result.slew <= 0:
            raise CharacterisationError(f"{point}: output slew {result.slew:g} s is not positive")
        return result

    # Timing and power tables
    for arc in arcs:
        tables = {name: numpy.full(shape, numpy.nan) for name in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        rising_first = arc.sense == "positive_unate"
        indices = [only] if only is not None else itertools.product(range(shape[0]), range(shape[1]))
        for i, j in indices:
            point = f"{where}, arc {arc.pin}->{function.output}, slew {slews[i]:g} ns, load {loads[j]:g} pF"
            key = (arc.pin.upper(), i, j)
            window = timings[key]["stop"] - timings[key]["t1"]
            first = edge(1, key, point, rail_out if rising_first else 0.0)
            second = edge(2, key, point, 0.0 if rising_first else rail_out)
            rise, fall = (first, second) if rising_first else (second, first)
            load_energy = loads[j] * 1e-12 * rail_out ** 2
            tables["cell_rise"][i, j] = rise.delay * 1e9
            tables["rise_transition"][i, j] = rise.slew / derate * 1e9
            tables["rise_power"][i, j] = (rise.energy(conditions, window) - load_energy) * 1e12
            tables["cell_fall"][i, j] = fall.delay * 1e9
            tables["fall_transition"][i, j] = fall.slew / derate * 1e9
            tables["fall_power"][i, j] = fall.energy(conditions, window) * 1e12
            if i == len(slews) // 2 and j == len(loads) // 2:
                model.capacitance[arc.pin] = (-first.charge / rail_in * 1e12, second.charge / rail_in * 1e12)
        arc.tables = tables
        model.arcs[arc.pin] = arc

    # Leakage per input state
    leakage_rows = {words[0]: words[1:] for words in spice.tagged(output, "@@leakage") if words}
    for state in states:
        label = state_label(cell.inputs, state)
        words = leakage_rows.get(label)
        numbers = [_number(word) for word in words or []]
        if words is None or len(numbers) != len(supplies) or any(value is None for value in numbers):
            raise CharacterisationError(f"{where}: leakage in state {label} failed ({words}); "
                                        f"ngspice said {spice.errors(output)[:2]}")
        power = sum(-current * conditions.rail(supply) for current, supply in zip(numbers, supplies))
        model.leakage[label] = power * 1e9
    if [] not in spice.tagged(output, "@@done"):
        raise CharacterisationError(f"{where}: deck did not finish; ngspice said {spice.errors(output)[:2]}")
    return model
