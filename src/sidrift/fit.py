# ----------------------------------------------------------------------
# fit.py  Method B: gate-level polynomial fit of ageing
# ----------------------------------------------------------------------

import csv
import dataclasses
import hashlib
import io
import itertools
import json
import logging
import math
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from sklearn.linear_model import LinearRegression
from sklearn.preprocessing import PolynomialFeatures

from . import aged, bti, build, characterise, config, kit, liberty, pending, readback, stress, study, sweep

log = logging.getLogger("sidrift")

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KINDS  = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}

# Draws tried for each training sample before the exclusion is taken to
# leave too little room
DRAW_LIMIT = 100

# Evaluations of one cell's tables averaged for the speed figure
EVALUATIONS = 200

PRIMES = (2, 3, 5, 7, 11)


class FitError(Exception):
    pass


# ----------------------------------------------------------------------
# Configuration and bounds
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Settings:
    path: Path
    degree: int
    components: int
    ratio_degree: int
    samples: int
    seed: int
    span: tuple
    span_times: tuple
    probability: tuple
    margin_pct: float
    margin_probability: float
    held_out_times: tuple
    held_out: dict
    ci_cells: tuple
    left_out: dict


@dataclass(frozen=True)
class Bounds:
    delay_pct: float
    delay_ps: float
    power_uw: dict

    def timing(self, reference_ns):
        """Bound of one delay or slew entry in ns: the larger of the share and the floor."""
        return max(self.delay_pct / 100 * abs(reference_ns), self.delay_ps * 1e-3)


def _number(table, key, where, kind=float):
    value = table.get(key)
    if value is None:
        raise FitError(f"{where}: {key} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
        raise FitError(f"{where}: {key} must be {'an integer' if kind is int else 'a number'}, got {value!r}")
    if not math.isfinite(value):
        raise FitError(f"{where}: {key} is not finite")
    return kind(value)


def _known(table, keys, where):
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise FitError(f"{where}: unknown key {unknown[0]!r}")


def _probabilities(rows, inputs, where):
    result = []
    if not isinstance(rows, list) or not rows:
        raise FitError(f"{where}: needs a list of probability lists")
    for row in rows:
        if not isinstance(row, list) or len(row) != inputs:
            raise FitError(f"{where}: {row!r} must hold {inputs} probabilities")
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
                raise FitError(f"{where}: probability {value!r} is outside (0, 1)")
        result.append(tuple(float(value) for value in row))
    return tuple(result)


def load(path, mission):
    path = Path(path)
    try:
        data = config.read_toml(path, ("training", "held_out", "ci", "left_out"),
                                ("training", "held_out", "ci", "left_out"))
    except config.ConfigError as error:
        raise FitError(str(error)) from None
    training, held, ci = data["training"], data["held_out"], data["ci"]
    _known(training, ("degree", "components", "ratio_degree", "samples", "seed", "span", "span_times",
                      "probability", "margin_pct", "margin_probability"), f"{path}: [training]")
    _known(held, ("times", "one", "two"), f"{path}: [held_out]")
    _known(ci, ("cells",), f"{path}: [ci]")

    degree = _number(training, "degree", f"{path}: [training]", int)
    components = _number(training, "components", f"{path}: [training]", int)
    ratio_degree = _number(training, "ratio_degree", f"{path}: [training]", int)
    samples = _number(training, "samples", f"{path}: [training]", int)
    seed = _number(training, "seed", f"{path}: [training]", int)
    if degree < 1 or samples < 1 or ratio_degree < 1:
        raise FitError(f"{path}: degree, ratio_degree and samples must be at least 1")
    if components < 0:
        raise FitError(f"{path}: components may not be negative")
    span = training.get("span")
    if (not isinstance(span, list) or len(span) != 2 or not all(isinstance(v, (int, float)) for v in span)
            or not 0 < span[0] < span[1]):
        raise FitError(f"{path}: span must be two rising positive factors")
    times = training.get("span_times")
    if not isinstance(times, list) or len(times) != 2:
        raise FitError(f"{path}: span_times must name two times")
    span_times = tuple(config.parse_time(text, path) for text in times)
    if not 0 < span_times[0] < span_times[1]:
        raise FitError(f"{path}: span_times must be two rising times after 0")
    probability = training.get("probability")
    if (not isinstance(probability, list) or len(probability) != 2
            or not all(isinstance(v, (int, float)) for v in probability) or not 0 < probability[0] < probability[1] < 1):
        raise FitError(f"{path}: probability must be two rising values inside (0, 1)")
    margin_pct = _number(training, "margin_pct", f"{path}: [training]")
    margin_probability = _number(training, "margin_probability", f"{path}: [training]")
    if margin_pct < 0 or margin_probability < 0:
        raise FitError(f"{path}: margins may not be negative")

    # Held-out ages and probabilities
    held_times = held.get("times")
    if not isinstance(held_times, list) or len(held_times) < 1:
        raise FitError(f"{path}: [held_out] times must name at least one age")
    held_out_times = tuple((str(text), config.parse_time(text, path)) for text in held_times)
    for name, seconds in held_out_times:
        if seconds <= 0:
            raise FitError(f"{path}: held-out age {name} is not after 0")
    held_out = {1: _probabilities(held.get("one"), 1, f"{path}: [held_out] one"),
                2: _probabilities(held.get("two"), 2, f"{path}: [held_out] two")}

    cells = ci.get("cells")
    if not isinstance(cells, list) or not cells or any(cell not in mission.cells for cell in cells):
        raise FitError(f"{path}: [ci] cells must be cells of {mission.path}")
    pairs = {pair.name for pair in mission.pairs}
    left_out = {}
    for item, reason in data["left_out"].items():
        cell, _, pair = item.partition("/")
        if cell not in mission.cells or pair not in pairs or not isinstance(reason, str) or not reason.strip():
            raise FitError(f"{path}: left_out item {item!r} must be CELL/PAIR with a reason")
        left_out[item] = reason
    return Settings(path, degree, components, ratio_degree, samples, seed, (float(span[0]), float(span[1])),
                    span_times, (float(probability[0]), float(probability[1])), margin_pct, margin_probability,
                    held_out_times, held_out, tuple(cells), left_out)


def bounds(path):
    """The unseen-point bounds of the specification."""
    try:
        data = config.read_toml(path, ("unseen", "paths"), ("unseen",))
    except config.ConfigError as error:
        raise FitError(str(error)) from None
    unseen = data["unseen"]
    where = f"{path}: [unseen]"
    power = unseen.get("power_uw")
    if not isinstance(power, dict) or set(power) != {"logic", "shifter"}:
        raise FitError(f"{where}: power_uw must give logic and shifter")
    result = Bounds(_number(unseen, "delay_pct", where), _number(unseen, "delay_ps", where),
                    {name: _number(power, name, f"{where}.power_uw") for name in ("logic", "shifter")})
    if min(result.delay_pct, result.delay_ps, *result.power_uw.values()) <= 0:
        raise FitError(f"{where}: every bound must be positive")
    return result


def cell_class(cell):
    return "shifter" if cell.input_supply != cell.output_supply else "logic"


# ----------------------------------------------------------------------
# Reference shift and points
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Reference:
    """A DC-stressed pMOS of the cell's main domain (alpha 1)."""
    stress: bti.Stress
    ageing_c: float

    def shift(self, seconds):
        return bti.shift(self.stress, seconds, self.ageing_c)

    def age(self, dvref):
        return bti.age(self.stress, dvref, self.ageing_c)


def reference_device(cell):
    """The first pMOS whose body is the output's rail, the cell's main domain."""
    for device in cell.devices:
        if device.polarity == "p" and device.body == cell.output_supply:
            return device
    raise FitError(f"{cell.name}: no pMOS on its output rail {cell.output_supply} to take dVref from")


@dataclass(frozen=True)
class Point:
    kind: str
    label: str
    dvref: float
    seconds: float
    probabilities: tuple


def scoring_points(settings, mission, cell, pair, reference):
    """Aged mission corners at the reference workload, and the held-out samples."""
    points = []
    duty = (mission.duty,) * len(cell.inputs)
    for entry in mission.times:
        if entry.seconds > 0:
            points.append(Point("corner", f"{pair.name}_{entry.name}", reference.shift(entry.seconds), entry.seconds,
                                duty))
    rows = settings.held_out.get(len(cell.inputs))
    if rows is None:
        raise FitError(f"{cell.name}: no held-out probabilities for a cell of {len(cell.inputs)} inputs")
    for name, seconds in settings.held_out_times:
        for row in rows:
            label = f"held_{name}_" + "_".join(f"{value:g}" for value in row)
            points.append(Point("held", label, reference.shift(seconds), seconds, row))
    return points


def near(point, other, settings):
    """True when point lies within both margins of other in every input at once."""
    if abs(point.dvref - other.dvref) > settings.margin_pct / 100 * other.dvref:
        return False
    return all(abs(a - b) <= settings.margin_probability for a, b in zip(point.probabilities, other.probabilities))


def halton(index, base):
    result, fraction = 0.0, 1.0
    while index > 0:
        fraction /= base
        index, digit = divmod(index, base)
        result += digit * fraction
    return result


def span(settings, reference):
    return (settings.span[0] * reference.shift(settings.span_times[0]),
            settings.span[1] * reference.shift(settings.span_times[1]))


def training_points(settings, cell, reference, scoring, count=None):
    """The first count draws of a shifted Halton sequence that lie near no scoring point.

    Every prefix of the stream is itself the draw of a smaller count, so a
    study of the sample count scores the configured draw and its prefixes.
    """
    count = settings.samples if count is None else count
    dimensions = 1 + len(cell.inputs)
    if dimensions > len(PRIMES):
        raise FitError(f"{cell.name}: too many inputs for the draw")
    shift = numpy.random.default_rng(settings.seed).random(dimensions)
    low, high = span(settings, reference)
    first, last = settings.probability
    points = []
    index = 0
    while len(points) < count:
        index += 1
        if index > DRAW_LIMIT * count:
            raise FitError(f"{cell.name}: only {len(points)} of {count} draws lie outside the scoring margins")
        unit = [(halton(index, PRIMES[axis]) + shift[axis]) % 1.0 for axis in range(dimensions)]
        dvref = low + unit[0] * (high - low)
        probabilities = tuple(round(first + value * (last - first), 6) for value in unit[1:])
        candidate = Point("train", f"train{len(points):02d}", dvref, reference.age(dvref), probabilities)
        if not any(near(candidate, other, settings) for other in scoring):
            points.append(candidate)
    return points


# ----------------------------------------------------------------------
# Simulation of one point
# ----------------------------------------------------------------------

@dataclass
class Run:
    point: Point
    tables: dict
    power_uw: float
    characterise_s: float
    shifts: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)


class Thresholds:
    """|Vth0| by device flavour and |Vds|, swept once and shared by every worker."""

    def __init__(self, mission):
        self.mission = mission
        self.values = {}
        self.lock = threading.Lock()

    def get(self, device, vstress, folder):
        key = (sweep.Flavour.of(device), round(vstress, 4))
        with self.lock:
            if key in self.values:
                return self.values[key]
        value = round(sweep.threshold(key[0], key[1], self.mission.ageing_temperature_c, self.mission, folder), 4)
        with self.lock:
            self.values[key] = value
        return value


@dataclass
class Part:
    """One cell at one pair, with what its runs need."""
    mission: object
    cell: object
    function: object
    pair: object
    reference: Reference = None
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.cell.name}/{self.pair.name}"


def prepare(mission, library, name, pair, thresholds, folder):
    cell = library.cells[name]
    device = reference_device(cell)
    rail = build.stress_voltage(device, pair)
    vth0 = thresholds.get(device, rail, folder)
    stress_entry = bti.Stress(device.name, "p", rail, vth0, kit.oxide_thickness(mission.kit, device.model), 1.0)
    return Part(mission, cell, library.functions[name], pair, Reference(stress_entry, mission.ageing_temperature_c),
                mission.slews(name), mission.loads_pf[name])


def simulate(part, point, thresholds, folder):
    """Stress run at the point's probabilities, shifts at its age, then method A and the study power."""
    mission, cell, pair = part.mission, part.cell, part.pair
    devices = [device for device in cell.devices if device.polarity in aged.AGED_POLARITIES]
    rails = {device.name: thresholds.get(device, build.stress_voltage(device, pair), folder) for device in devices}
    probabilities = dict(zip(cell.inputs, point.probabilities))
    duties = stress.alphas(cell, pair, rails, mission, folder, build.CELLS / f"{cell.name}.spice",
                           mission.ageing_temperature_c, probabilities)
    ages = []
    for device in devices:
        measured = duties[device.name]
        vstress = build.stress_voltage(device, pair, measured.vgs)
        entry = stress.DeviceStress(device.name, device.polarity, vstress, thresholds.get(device, vstress, folder),
                                    kit.oxide_thickness(mission.kit, device.model), measured.alpha, measured.vgs)
        try:
            value = bti.shift(entry, point.seconds, mission.ageing_temperature_c, corner=point.label)
        except bti.ShiftError as error:
            raise bti.ShiftError(f"{part.name}/{error}") from None
        ages.append(aged.DeviceAge(device.name, device.polarity, vstress, measured.vgs, entry.vth0, measured.alpha,
                                   value))
    corner = config.Corner(pair, config.MissionTime(point.label, point.seconds))
    path = (Path(folder) / f"{cell.name}_{pair.name}_{point.label}.spice").resolve()
    path.write_text(aged.netlist(cell, corner, ages, mission, f"cells/{cell.name}.spice"))
    conditions = build.conditions(mission, corner)
    start = time.perf_counter()
    model = characterise.characterise(cell, part.function, path, conditions, part.slews, part.loads,
                                      mission.settle_ns, folder)
    elapsed = time.perf_counter() - start
    # A sample so aged that the output has not returned within the study's
    # fixed window has no study power; it still trains the tables
    try:
        power = study.power(cell, part.function, path, conditions, study.centre(mission.slews_ns),
                            study.centre(part.loads), folder)
    except study.NotReturnedError as error:
        log.warning("%s: no study power, %s", part.name, error)
        power = None
    tables = {(pin, table): numpy.array(arc.tables[table]) for pin, arc in model.arcs.items() for table in TABLES}
    return Run(point, tables, power, elapsed, {entry.device: entry.shift for entry in ages}, dict(model.leakage))


# ----------------------------------------------------------------------
# Stored runs
# ----------------------------------------------------------------------

def entries(cell, slews, loads):
    return [(pin, table, i, j) for pin in cell.inputs for table in TABLES
            for i in range(len(slews)) for j in range(len(loads))]


def aged_devices(cell):
    return [device.name for device in cell.devices if device.polarity in aged.AGED_POLARITIES]


def leakage_states(cell):
    """Input states in the order that method A measures their leakage."""
    return [characterise.state_label(cell.inputs, dict(zip(cell.inputs, levels)))
            for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def header(cell, slews, loads):
    return (["kind", "label", "dvref_v", "seconds"] + [f"p_{pin}" for pin in cell.inputs]
            + [f"dvth_{name}" for name in aged_devices(cell)] + ["power_uw", "characterise_s"]
            + [f"{pin}/{table}/{i}/{j}" for pin, table, i, j in entries(cell, slews, loads)]
            + [f"leakage_nw/{state}" for state in leakage_states(cell)])


def samples_path(out, pair, cell):
    return Path(out) / "fit" / "samples" / pair / f"{cell}.csv"


def write_runs(path, part, runs):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(header(part.cell, part.slews, part.loads))
    for run in runs:
        point = run.point
        writer.writerow([point.kind, point.label, f"{point.dvref:.9g}", f"{point.seconds:.9g}"]
                        + [f"{value:.6g}" for value in point.probabilities]
                        + [f"{run.shifts[name]:.9g}" for name in aged_devices(part.cell)]
                        + ["" if run.power_uw is None else f"{run.power_uw:.9g}", f"{run.characterise_s:.4f}"]
                        + [f"{run.tables[(pin, table)][i, j]:.9g}"
                           for pin, table, i, j in entries(part.cell, part.slews, part.loads)]
                        + [f"{run.leakage[state]:.9g}" for state in leakage_states(part.cell)])
    build.write_file(Path(path), text.getvalue())


def read_runs(path, part):
    """Stored runs of one part; a missing, cut or garbled file fails."""
    path = Path(path)
    try:
        text = readback.text_of(path)
    except readback.ReadbackError as error:
        raise FitError(f"{error}; run 'sidrift fit samples' first") from None
    rows = list(csv.reader(io.StringIO(text)))
    expected = header(part.cell, part.slews, part.loads)
    if not rows or rows[0] != expected:
        raise FitError(f"{path}: header does not match {part.name}'s inputs and grid")
    inputs = len(part.cell.inputs)
    devices = aged_devices(part.cell)
    keys = entries(part.cell, part.slews, part.loads)
    states = leakage_states(part.cell)
    runs = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(expected):
            raise FitError(f"{path}:{number}: {len(row)} fields, expected {len(expected)}")
        if row[0] not in ("train", "held"):
            raise FitError(f"{path}:{number}: kind {row[0]!r} is neither train nor held")
        # An empty study power marks a sample whose output did not return in the study window
        words = row[2:]
        power_word = words.pop(2 + inputs + len(devices))
        try:
            numbers = [float(word) for word in words]
            power = None if power_word == "" else float(power_word)
        except ValueError:
            raise FitError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in numbers) or (power is not None and not math.isfinite(power)):
            raise FitError(f"{path}:{number}: a field is not finite")
        dvref, seconds = numbers[:2]
        probabilities = tuple(numbers[2:2 + inputs])
        shifts = dict(zip(devices, numbers[2 + inputs:2 + inputs + len(devices)]))
        if dvref <= 0:
            raise FitError(f"{path}:{number}: dVref is not positive")
        if any(value < 0 for value in shifts.values()):
            raise FitError(f"{path}:{number}: a shift is negative")
        elapsed = numbers[2 + inputs + len(devices)]
        values = numbers[3 + inputs + len(devices):]
        tables = {}
        for (pin, table, i, j), value in zip(keys, values):
            tables.setdefault((pin, table), numpy.zeros((len(part.slews), len(part.loads))))[i, j] = value
        leakage = dict(zip(states, values[len(keys):]))
        if any(value <= 0 for value in leakage.values()):
            raise FitError(f"{path}:{number}: a leakage is not positive")
        runs.append(Run(Point(row[0], row[1], dvref, seconds, probabilities), tables, power, elapsed, shifts,
                        leakage))
    return runs


# ----------------------------------------------------------------------
# Method A tables
# ----------------------------------------------------------------------

def method_a(path, part):
    """Delay and slew tables of one cell in a written library, in ns, and its leakage of each state in nW."""
    path = Path(path)
    try:
        _, cells = readback.timing_tables(path)
    except readback.ReadbackError as error:
        raise FitError(str(error)) from None
    if part.cell.name not in cells:
        raise FitError(f"{path}: no cell {part.cell.name}")
    tables = {}
    for related, arc in cells[part.cell.name].arcs.items():
        for name in TABLES:
            table = arc.tables[name]
            for index, found, expected in (("index_1", table.index_1, part.slews),
                                           ("index_2", table.index_2, part.loads)):
                if len(found) != len(expected) or not numpy.allclose(found, expected, rtol=1e-9, atol=0):
                    raise FitError(f"{path}: {part.cell.name} {name} {index} {found} is not the grid {expected}")
            tables[(related, name)] = table.values
    missing = [f"{pin} {name}" for pin in part.cell.inputs for name in TABLES if (pin, name) not in tables]
    if missing:
        raise FitError(f"{path}: {part.cell.name} lacks {', '.join(missing)}")
    leakage = cells[part.cell.name].leakage
    states = leakage_states(part.cell)
    if sorted(leakage) != sorted(states) or any(leakage[state] <= 0 for state in states):
        raise FitError(f"{path}: {part.cell.name} does not give a positive leakage of each state {states}")
    return tables, leakage


def study_power(path, cell):
    """The study power figure of one cell in a corner's study table, in uW."""
    try:
        return study.read_figure(path, cell, "power_uw")
    except study.StudyError as error:
        raise FitError(str(error)) from None


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

@dataclass
class Ratios:
    """Stress ratio of every aged pMOS, its shift over dVref, against the input probabilities.

    The model's shift goes as (alpha t) ** EXPONENT, so each ratio raised to
    1 / EXPONENT is close to a low polynomial in the probabilities, and that
    polynomial is fitted. The coordinates are the ratios projected on the
    leading principal axes of the training samples.
    """
    devices: list
    powers: numpy.ndarray
    coefficients: numpy.ndarray
    mean: numpy.ndarray
    axes: numpy.ndarray

    def ratios(self, probabilities):
        values = numpy.asarray(probabilities, dtype=float).reshape(-1, self.powers.shape[1])
        return numpy.maximum(monomials(values, self.powers) @ self.coefficients, 0.0) ** bti.EXPONENT

    def coordinates(self, probabilities):
        return (self.ratios(probabilities) - self.mean) @ self.axes.T

    def to_dict(self):
        return {"devices": self.devices, "powers": self.powers.tolist(), "coefficients": self.coefficients.tolist(),
                "mean": self.mean.tolist(), "axes": self.axes.tolist()}


def monomials(values, powers):
    """Each row of values raised to each row of powers, multiplied out."""
    return numpy.prod(values[:, None, :] ** powers[None, :, :], axis=2)


# Principal axes whose singular value is below this share of the largest
# carry only rounding, and are dropped
AXIS_FLOOR = 1e-9


def fit_ratios(part, runs, degree, components):
    """The ratio polynomial of every aged pMOS and the principal axes, from the training runs' own shifts."""
    devices = aged_devices(part.cell)
    if not devices:
        raise FitError(f"{part.name}: no aged device to take stress ratios from")
    missing = [run.point.label for run in runs if set(run.shifts) != set(devices)]
    if missing:
        raise FitError(f"{part.name}: sample {missing[0]} does not give the shift of every aged device")
    probabilities = numpy.array([run.point.probabilities for run in runs], dtype=float)
    measured = numpy.array([[run.shifts[name] / run.point.dvref for name in devices] for run in runs])
    powers = PolynomialFeatures(degree, include_bias=True).fit(probabilities).powers_
    if len(runs) < len(powers):
        raise FitError(f"{part.name}: {len(runs)} samples cannot fit the {len(powers)} terms of the stress ratios")
    coefficients, *_ = numpy.linalg.lstsq(monomials(probabilities, powers), measured ** (1.0 / bti.EXPONENT),
                                          rcond=None)

    # Principal axes of the fitted ratios
    ratios = Ratios(devices, powers, coefficients, numpy.zeros(len(devices)), numpy.zeros((0, len(devices))))
    fitted = ratios.ratios(probabilities)
    mean = fitted.mean(axis=0)
    _, singular, axes = numpy.linalg.svd(fitted - mean, full_matrices=False)
    kept = [index for index in range(min(components, len(singular)))
            if singular[index] > AXIS_FLOOR * singular[0]]
    return Ratios(devices, powers, coefficients, mean, axes[kept])


@dataclass
class Model:
    cell: str
    pair: str
    degree: int
    scale: float
    keys: list
    coefficients: numpy.ndarray
    power: numpy.ndarray
    ratios: Ratios
    power_samples: int
    states: list
    leakage: numpy.ndarray


def features(dvref, coordinates, degree, scale):
    """x ** k and x ** k times each ratio coordinate, for k from 1 to degree, with x = dvref / scale."""
    x = numpy.asarray(dvref, dtype=float).reshape(-1, 1) / scale
    factors = numpy.hstack([numpy.ones_like(x), numpy.asarray(coordinates, dtype=float).reshape(len(x), -1)])
    return numpy.hstack([x ** power * factors for power in range(1, degree + 1)])


def train(part, runs, fresh, fresh_power, fresh_leakage, degree, scale, components, ratio_degree):
    """Least squares of every entry's aged-minus-fresh difference, the power's and the leakage's, with no intercept.

    Leakage falls by orders of magnitude as the pMOS threshold rises, so
    the log of aged over fresh leakage is fitted; it stays positive and
    is exact at t = 0 as the tables are.
    """
    keys = sorted(fresh)
    if not runs:
        raise FitError(f"{part.name}: no training samples")
    ratios = fit_ratios(part, runs, ratio_degree, components)
    matrix = features([run.point.dvref for run in runs],
                      ratios.coordinates([run.point.probabilities for run in runs]), degree, scale)
    if len(runs) < matrix.shape[1]:
        raise FitError(f"{part.name}: {len(runs)} samples cannot fit {matrix.shape[1]} terms of degree {degree}")
    targets = numpy.array([numpy.concatenate([(run.tables[key] - fresh[key]).ravel() for key in keys])
                           for run in runs])
    timing = LinearRegression(fit_intercept=False).fit(matrix, targets)

    # Power from the samples that have it
    measured = [index for index, run in enumerate(runs) if run.power_uw is not None]
    if len(measured) < matrix.shape[1]:
        raise FitError(f"{part.name}: {len(measured)} samples with a study power cannot fit {matrix.shape[1]} "
                       f"terms of degree {degree}")
    power = LinearRegression(fit_intercept=False).fit(
        matrix[measured], numpy.array([runs[index].power_uw - fresh_power for index in measured]))

    # Leakage of every input state
    states = leakage_states(part.cell)
    missing = [run.point.label for run in runs if set(run.leakage) != set(states)]
    if missing:
        raise FitError(f"{part.name}: sample {missing[0]} does not give the leakage of every state")
    if set(fresh_leakage) != set(states) or min(fresh_leakage.values()) <= 0:
        raise FitError(f"{part.name}: the fresh leakage must be positive in every state {states}")
    logs = numpy.array([[math.log(run.leakage[state] / fresh_leakage[state]) for state in states] for run in runs])
    leakage = LinearRegression(fit_intercept=False).fit(matrix, logs)
    return Model(part.cell.name, part.pair.name, degree, scale, keys, numpy.atleast_2d(timing.coef_),
                 numpy.ravel(power.coef_), ratios, len(measured), states, numpy.atleast_2d(leakage.coef_))


def evaluate_leakage(model, fresh_leakage, dvref, probabilities):
    """Method B's leakage of every state at one point: the fresh leakage times the fitted ratio."""
    row = features([dvref], model.ratios.coordinates([probabilities]), model.degree, model.scale)[0]
    return {state: fresh_leakage[state] * math.exp(float(model.leakage[index] @ row))
            for index, state in enumerate(model.states)}


def evaluate(model, fresh, fresh_power, dvref, probabilities):
    """Method B's tables and power at one point: the fresh values plus the fitted differences."""
    row = features([dvref], model.ratios.coordinates([probabilities]), model.degree, model.scale)[0]
    differences = model.coefficients @ row
    tables = {}
    offset = 0
    for key in model.keys:
        size = fresh[key].size
        tables[key] = fresh[key] + differences[offset:offset + size].reshape(fresh[key].shape)
        offset += size
    return tables, fresh_power + float(model.power @ row)


# ----------------------------------------------------------------------
# Scoring
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    """One compared value: a table entry in ns or the power figure in uW."""
    part: str
    point: str
    kind: str
    table: str
    pin: str
    slew: float
    load: float
    predicted: float
    reference: float
    bound: float

    @property
    def error(self):
        return self.predicted - self.reference

    @property
    def share(self):
        return abs(self.error) / self.bound


def largest(items, key, what):
    """The item whose key is largest; the first of equals."""
    if not items:
        raise FitError(f"no {what} was compared")
    chosen = items[0]
    for item in items[1:]:
        if key(item) > key(chosen):
            chosen = item
    return chosen


def worst(entries):
    """The entry with the largest share of its bound; the first of equals."""
    return largest(entries, lambda entry: entry.share, "entry")


def compare(part, point, predicted, reference, predicted_power, reference_power, limits):
    """Every table entry and the power figure of one point, each with its bound; no power without a reference."""
    found = []
    for (pin, table), values in sorted(reference.items()):
        for i, j in numpy.ndindex(values.shape):
            found.append(Entry(part.name, point, KINDS[table], table, pin, part.slews[i], part.loads[j],
                               float(predicted[(pin, table)][i, j]), float(values[i, j]),
                               limits.timing(values[i, j])))
    if reference_power is not None:
        found.append(Entry(part.name, point, "power", "power", "", 0.0, 0.0, predicted_power, reference_power,
                           limits.power_uw[cell_class(part.cell)]))
    return found


@dataclass(frozen=True)
class Leakage:
    """One state's leakage at one point, in nW; reported, not gated."""
    point: str
    state: str
    predicted: float
    reference: float

    @property
    def factor(self):
        return max(self.predicted / self.reference, self.reference / self.predicted)


def worst_leakage(entries):
    """The leakage furthest from its reference by factor; the first of equals."""
    return largest(entries, lambda entry: entry.factor, "leakage")


@dataclass
class Score:
    part: str
    cell_class: str
    entries: list
    power_change: float
    method_a_s: float
    method_b_s: float
    validation: list = field(default_factory=list)
    power_samples: int = 0
    leakage: list = field(default_factory=list)

    def worst(self, kind, points=None):
        chosen = [entry for entry in self.entries if entry.kind == kind
                  and (points is None or entry.point.startswith(points))]
        return worst(chosen)

    @property
    def passed(self):
        return all(self.worst(kind).share <= 1.0 for kind in ("delay", "slew", "power"))


def largest_change(changes):
    """The change of largest size, with its sign; the first of equal sizes."""
    return largest(changes, abs, "power change")


def fresh_corner(mission, pair):
    for entry in mission.times:
        if entry.seconds == 0:
            return f"{pair.name}_{entry.name}"
    raise FitError(f"{mission.path}: no mission time 0 gives the fresh tables")


def score(part, runs, settings, limits, out, degree=None, count=None, cache=None, validation=0):
    """Fit on the stored training runs and score on the mission corners and held-out runs.

    With validation, the last stored training runs are held back from the
    fit and compared too, apart from the scoring points.
    """
    mission = part.mission
    out = Path(out)
    cache = {} if cache is None else cache

    def tables(name):
        if (name, part.cell.name) not in cache:
            timing, leakage = method_a(out / "lib" / f"sidrift_{name}.lib", part)
            cache[(name, part.cell.name)] = (timing, study_power(out / "results" / "study" / f"{name}.csv",
                                                                 part.cell.name), leakage)
        return cache[(name, part.cell.name)]

    degree = settings.degree if degree is None else degree
    count = settings.samples if count is None else count
    scoring = scoring_points(settings, mission, part.cell, part.pair, part.reference)
    stored = [run for run in runs if run.point.kind == "train"]
    training = stored[:count]
    checked = stored[len(stored) - validation:] if validation else []
    if len(training) < count or count + validation > len(stored):
        raise FitError(f"{part.name}: {len(stored)} stored training samples, {count + validation} needed")
    expected = training_points(settings, part.cell, part.reference, scoring, len(stored))
    for run, point in zip(stored, expected):
        if (run.point.label != point.label or not math.isclose(run.point.dvref, point.dvref, rel_tol=1e-6)
                or not numpy.allclose(run.point.probabilities, point.probabilities, atol=1e-6)):
            raise FitError(f"{part.name}: stored sample {run.point.label} is not the configured draw; "
                           f"simulate the samples again")
    held = {run.point.label: run for run in runs if run.point.kind == "held"}
    wanted = [point for point in scoring if point.kind == "held"]
    missing = [point.label for point in wanted if point.label not in held]
    if missing:
        raise FitError(f"{part.name}: no stored held-out run {missing[0]}")

    fresh_name = fresh_corner(mission, part.pair)
    fresh, fresh_power, fresh_leakage = tables(fresh_name)
    model = train(part, training, fresh, fresh_power, fresh_leakage, degree, span(settings, part.reference)[1],
                  settings.components, settings.ratio_degree)

    # At t = 0 method B is method A's unaged corner, entry for entry
    duty = (mission.duty,) * len(part.cell.inputs)
    unaged, unaged_power = evaluate(model, fresh, fresh_power, 0.0, duty)
    if (unaged_power != fresh_power or not all(numpy.array_equal(unaged[key], fresh[key]) for key in fresh)
            or evaluate_leakage(model, fresh_leakage, 0.0, duty) != fresh_leakage):
        raise FitError(f"{part.name}: method B at {fresh_name} differs from method A's unaged tables")

    found = []
    changes = []
    leakage = []
    for point in scoring:
        predicted, predicted_power = evaluate(model, fresh, fresh_power, point.dvref, point.probabilities)
        if point.kind == "corner":
            reference, reference_power, reference_leakage = tables(point.label)
        else:
            run = held[point.label]
            if (not math.isclose(run.point.dvref, point.dvref, rel_tol=1e-6)
                    or not numpy.allclose(run.point.probabilities, point.probabilities, atol=1e-6)):
                raise FitError(f"{part.name}: stored held-out run {point.label} is not at the configured point")
            if run.power_uw is None:
                raise FitError(f"{part.name}: held-out run {point.label} has no study power")
            reference, reference_power, reference_leakage = run.tables, run.power_uw, run.leakage
        changes.append(reference_power - fresh_power)
        found += compare(part, point.label, predicted, reference, predicted_power, reference_power, limits)
        values = evaluate_leakage(model, fresh_leakage, point.dvref, point.probabilities)
        leakage += [Leakage(point.label, state, values[state], reference_leakage[state]) for state in model.states]
    held_back = []
    for run in checked:
        predicted, predicted_power = evaluate(model, fresh, fresh_power, run.point.dvref, run.point.probabilities)
        held_back += compare(part, run.point.label, predicted, run.tables, predicted_power, run.power_uw, limits)

    # Speed: one cell's tables at the last corner against method A's runs of the same tables
    last = [point for point in scoring if point.kind == "corner"][-1]
    start = time.perf_counter()
    for _ in range(EVALUATIONS):
        evaluate(model, fresh, fresh_power, last.dvref, last.probabilities)
    method_b_s = (time.perf_counter() - start) / EVALUATIONS
    method_a_s = float(numpy.mean([run.characterise_s for run in held.values()]))
    largest = largest_change(changes)
    result = Score(part.name, cell_class(part.cell), found, largest, method_a_s, method_b_s, held_back,
                   model.power_samples, leakage)
    return result, model


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def describe(entry):
    if entry.kind == "power":
        return (f"{entry.error:+.4f} uW of {entry.bound:g} uW at {entry.point} "
                f"({entry.predicted:.4f} against {entry.reference:.4f} uW)")
    percent = 100 * entry.error / abs(entry.reference) if entry.reference else math.inf
    return (f"{entry.error * 1e3:+.2f} ps ({percent:+.2f} %) at {entry.point}, {entry.pin} {entry.table}, "
            f"slew {entry.slew:g} ns, load {entry.load:g} pF ({entry.predicted * 1e3:.2f} against "
            f"{entry.reference * 1e3:.2f} ps)")


def score_table(scores):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["part", "class", "points", "kind", "share_of_bound", "error", "unit", "point", "pin", "table",
                     "slew_ns", "load_pf", "predicted", "reference", "bound"])
    for entry in scores:
        for points in ("all", "corners", "held"):
            for kind in ("delay", "slew", "power"):
                chosen = [item for item in entry.entries if item.kind == kind and (
                    points == "all" or (points == "held") == item.point.startswith("held_"))]
                top = worst(chosen)
                scale, unit = (1.0, "uW") if kind == "power" else (1e3, "ps")
                writer.writerow([entry.part, entry.cell_class, points, kind, f"{top.share:.4f}",
                                 f"{top.error * scale:.4f}", unit, top.point, top.pin, top.table, f"{top.slew:g}",
                                 f"{top.load:g}", f"{top.predicted * scale:.4f}", f"{top.reference * scale:.4f}",
                                 f"{top.bound * scale:.4f}"])
    return text.getvalue()


def error_table(scores):
    """Every compared entry of every part on its unseen points, for the study report's histograms."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["part", "class", "point", "kind", "table", "pin", "slew_ns", "load_pf", "predicted",
                     "reference", "error", "unit", "bound", "share_of_bound"])
    for entry in scores:
        for item in entry.entries:
            scale, unit = (1.0, "uW") if item.kind == "power" else (1e3, "ps")
            writer.writerow([entry.part, entry.cell_class, item.point, item.kind, item.table, item.pin,
                             f"{item.slew:g}", f"{item.load:g}", f"{item.predicted * scale:.4f}",
                             f"{item.reference * scale:.4f}", f"{item.error * scale:.4f}", unit,
                             f"{item.bound * scale:.4f}", f"{item.share:.4f}"])
    return text.getvalue()


def report(scores, settings, limits, left_out):
    lines = ["# Method B on unseen points", "",
             f"Degree {settings.degree}, {settings.samples} training samples per cell and pair, seed "
             f"{settings.seed}. Bounds: {limits.delay_pct:g} % or {limits.delay_ps:g} ps for delay and slew, "
             f"power {limits.power_uw['logic']:g} uW (logic) and {limits.power_uw['shifter']:g} uW (shifters). "
             "Power samples counts the training samples whose output returned within the study's window.", "",
             "| Part | Delay, share of bound | Slew, share of bound | Power error (uW) | Largest power change (uW) | "
             "Power bound (uW) | Power samples | Method A (s) | Method B (s) | Ratio | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in scores:
        delay, slew, power = (entry.worst(kind) for kind in ("delay", "slew", "power"))
        verdict = "pass" if entry.passed else ("miss, left out" if entry.part in left_out else "MISS")
        lines.append(f"| {entry.part} | {delay.share:.3f} | {slew.share:.3f} | {power.error:+.4f} | "
                     f"{entry.power_change:+.4f} | {power.bound:g} | {entry.power_samples} | {entry.method_a_s:.2f} | "
                     f"{entry.method_b_s * 1e6:.1f}e-6 | {entry.method_a_s / entry.method_b_s:.0f} | {verdict} |")
    lines += ["", "Worst entries:", ""]
    for entry in scores:
        for kind in ("delay", "slew", "power"):
            lines.append(f"- {entry.part} {kind}: {describe(entry.worst(kind))}")
    lines += ["", "Held-out samples at unequal probabilities:", ""]
    for entry in scores:
        for kind in ("delay", "slew", "power"):
            top = entry.worst(kind, "held_")
            lines.append(f"- {entry.part} {kind}: share {top.share:.3f}, {describe(top)}")
    lines += ["", "Leakage of every input state at the same points, fitted as the log of aged over fresh leakage. "
              "It is reported here and not gated; sign-off compares the written libraries' leakage with ngspice.",
              ""]
    for entry in scores:
        top = worst_leakage(entry.leakage)
        lines.append(f"- {entry.part}: worst factor {top.factor:.3f} at {top.point}, state {top.state} "
                     f"({top.predicted * 1e3:.4g} against {top.reference * 1e3:.4g} pW)")
    return "\n".join(lines) + "\n"


def pending_key(item):
    return f"method-b:left-out:{item}"


def check_left_out(settings, scores, pending_path):
    """Every left-out part misses and stands on the list; every other part passes."""
    problems = []
    try:
        listed = {":".join(parts) for _, parts, _ in pending.rows(pending_path)}
    except pending.PendingError as error:
        raise FitError(str(error)) from None
    for item in settings.left_out:
        if pending_key(item) not in listed:
            problems.append(f"{item} is left out in {settings.path} but {pending_key(item)} is not in {pending_path}")
    for entry in scores:
        if entry.part in settings.left_out:
            if entry.passed:
                problems.append(f"{entry.part} passes now; remove it from left_out and {pending_path}")
        else:
            for kind in ("delay", "slew", "power"):
                top = entry.worst(kind)
                if top.share > 1.0:
                    problems.append(f"{entry.part} {kind} misses the unseen-point bound ({top.share:.2f} of it): "
                                    f"{describe(top)}")
    return problems


def gate_summary(scores, left_out, pending_path):
    """The gate's last line, with the left-out parts counted and named apart from the passes."""
    scored = {entry.part for entry in scores}
    missed = [item for item in left_out if item in scored]
    passed = len(scored) - len(missed)
    line = f"method B: unseen-point gate passed on {passed} part{'' if passed == 1 else 's'}"
    if not missed:
        return f"{line}; none left out"
    return f"{line}; {len(missed)} left out and listed on {pending_path}: {', '.join(missed)}"


# ----------------------------------------------------------------------
# Stored fit
# ----------------------------------------------------------------------

STORED_KEYS = ("cell", "pair", "inputs", "configuration", "reference", "span_v", "probability", "fresh_library",
               "fresh_sha256", "shares", "degree", "scale_v", "ratios", "entries", "coefficients_ns", "power_uw",
               "power_samples", "states", "leakage_log")
RATIO_KEYS  = ("devices", "powers", "coefficients", "mean", "axes")
SHARE_KINDS = ("delay", "slew", "power")


def configuration(settings):
    """What a stored fit was made with, wherever the file lies; a fit made otherwise is stale."""
    return {"degree": settings.degree, "components": settings.components,
            "ratio_degree": settings.ratio_degree, "samples": settings.samples, "seed": settings.seed,
            "span": list(settings.span), "span_times_s": list(settings.span_times),
            "probability": list(settings.probability)}


def sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None


@dataclass
class Stored:
    """One part's fit, with the span it was trained on and the t = 0 library it adds to."""
    model: Model
    inputs: tuple
    reference: Reference
    span: tuple
    probability: tuple
    configuration: dict
    fresh_library: str
    fresh_sha256: str
    shares: dict

    @property
    def part(self):
        return f"{self.model.cell}/{self.model.pair}"

    @property
    def timing_passed(self):
        return self.shares["delay"] <= 1.0 and self.shares["slew"] <= 1.0

    def to_json(self):
        model, stress_entry = self.model, self.reference.stress
        return json.dumps({
            "cell": model.cell, "pair": model.pair, "inputs": list(self.inputs),
            "configuration": self.configuration,
            "reference": {"device": stress_entry.device, "vstress_v": stress_entry.vstress,
                          "vth0_v": stress_entry.vth0, "toxe_m": stress_entry.toxe,
                          "ageing_c": self.reference.ageing_c},
            "span_v": list(self.span), "probability": list(self.probability),
            "fresh_library": self.fresh_library, "fresh_sha256": self.fresh_sha256, "shares": self.shares,
            "degree": model.degree, "scale_v": model.scale, "ratios": model.ratios.to_dict(),
            "entries": ["/".join(map(str, key)) for key in model.keys],
            "coefficients_ns": model.coefficients.tolist(), "power_uw": model.power.tolist(),
            "power_samples": model.power_samples, "states": model.states,
            "leakage_log": model.leakage.tolist()}, indent=1)


def stored(part, model, settings, result, fresh_library):
    return Stored(model, tuple(part.cell.inputs), part.reference, span(settings, part.reference),
                  settings.probability, configuration(settings), str(fresh_library), sha256(fresh_library),
                  {kind: round(result.worst(kind).share, 6) for kind in SHARE_KINDS})


def model_path(out, pair, cell):
    return Path(out) / "fit" / "model" / pair / f"{cell}.json"


def _array(value, where, dimensions, kind=float):
    try:
        array = numpy.array(value, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{where} is not an array of numbers") from None
    if array.ndim != dimensions or not numpy.all(numpy.isfinite(array)):
        raise FitError(f"{where} is not a finite array of {dimensions} dimensions")
    if kind is int:
        if not numpy.array_equal(array, numpy.round(array)):
            raise FitError(f"{where} is not an array of integers")
        array = array.astype(int)
    return array


def _range(value, where, low=0.0, high=math.inf):
    if (not isinstance(value, list) or len(value) != 2 or not all(isinstance(v, (int, float)) for v in value)
            or not low < value[0] < value[1] < high):
        raise FitError(f"{where} must be two rising numbers inside ({low:g}, {high:g})")
    return float(value[0]), float(value[1])


def read_stored(path, cell, pair):
    """A part's stored fit; a missing, cut or garbled file fails with its name, and nothing is taken from it."""
    path = Path(path)
    try:
        data = json.loads(readback.text_of(path))
    except readback.ReadbackError as error:
        raise FitError(f"{error}; run 'sidrift fit score' first") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not a stored fit ({error})") from None
    if not isinstance(data, dict) or set(data) != set(STORED_KEYS):
        found = set(data) if isinstance(data, dict) else set()
        missing = [key for key in STORED_KEYS if key not in found]
        unknown = sorted(found - set(STORED_KEYS))
        raise FitError(f"{path}: not a whole stored fit, "
                       + (f"{missing[0]} is missing" if missing else f"unknown key {unknown[0]}"))
    if data["cell"] != cell or data["pair"] != pair:
        raise FitError(f"{path}: holds {data['cell']}/{data['pair']}, not {cell}/{pair}")
    inputs = data["inputs"]
    if not isinstance(inputs, list) or not inputs or not all(isinstance(pin, str) for pin in inputs):
        raise FitError(f"{path}: inputs must name the cell's input pins")

    # Reference pMOS, span and score
    reference = data["reference"]
    if not isinstance(reference, dict) or set(reference) != {"device", "vstress_v", "vth0_v", "toxe_m", "ageing_c"}:
        raise FitError(f"{path}: reference must give device, vstress_v, vth0_v, toxe_m and ageing_c")
    numbers = {key: _number(reference, key, f"{path}: reference") for key in ("vstress_v", "vth0_v", "toxe_m",
                                                                                 "ageing_c")}
    if numbers["vstress_v"] <= 0 or numbers["toxe_m"] <= 0:
        raise FitError(f"{path}: reference stress and oxide thickness must be positive")
    stress_entry = bti.Stress(str(reference["device"]), "p", numbers["vstress_v"], numbers["vth0_v"],
                              numbers["toxe_m"], 1.0)
    shares = data["shares"]
    if not isinstance(shares, dict) or set(shares) != set(SHARE_KINDS):
        raise FitError(f"{path}: shares must give delay, slew and power")
    shares = {kind: _number(shares, kind, f"{path}: shares") for kind in SHARE_KINDS}
    if min(shares.values()) < 0:
        raise FitError(f"{path}: a share of the bound is negative")
    if not isinstance(data["configuration"], dict) or not isinstance(data["fresh_library"], str):
        raise FitError(f"{path}: configuration and fresh_library are garbled")
    if not isinstance(data["fresh_sha256"], str) or len(data["fresh_sha256"]) != 64:
        raise FitError(f"{path}: fresh_sha256 is not a SHA-256 digest")

    # Ratio polynomials and axes
    ratios = data["ratios"]
    if not isinstance(ratios, dict) or set(ratios) != set(RATIO_KEYS):
        raise FitError(f"{path}: ratios must give {', '.join(RATIO_KEYS)}")
    devices = ratios["devices"]
    if not isinstance(devices, list) or not devices or not all(isinstance(name, str) for name in devices):
        raise FitError(f"{path}: ratios devices must name the aged pMOS")
    powers = _array(ratios["powers"], f"{path}: ratios powers", 2, int)
    coefficients = _array(ratios["coefficients"], f"{path}: ratios coefficients", 2)
    mean = _array(ratios["mean"], f"{path}: ratios mean", 1)
    axes = _array(ratios["axes"], f"{path}: ratios axes", 2) if ratios["axes"] else numpy.zeros((0, len(devices)))
    if (powers.shape[1] != len(inputs) or coefficients.shape != (len(powers), len(devices))
            or mean.shape != (len(devices),) or axes.shape[1] != len(devices) or len(axes) > len(devices)):
        raise FitError(f"{path}: ratio polynomials and axes do not fit {len(inputs)} inputs and "
                       f"{len(devices)} devices")

    # Coefficients of the tables and the power
    degree = _number(data, "degree", str(path), int)
    scale = _number(data, "scale_v", str(path))
    if degree < 1 or scale <= 0:
        raise FitError(f"{path}: degree must be at least 1 and scale_v positive")
    keys = []
    for text in data["entries"] if isinstance(data["entries"], list) else [None]:
        pin, _, table = str(text).partition("/")
        if pin not in inputs or table not in TABLES or (pin, table) in keys:
            raise FitError(f"{path}: entry {text!r} is not one table of an input")
        keys.append((pin, table))
    terms = degree * (1 + len(axes))
    table_coefficients = _array(data["coefficients_ns"], f"{path}: coefficients_ns", 2)
    power = _array(data["power_uw"], f"{path}: power_uw", 1)
    if table_coefficients.shape[1] != terms or power.shape != (terms,) or len(table_coefficients) % len(keys):
        raise FitError(f"{path}: coefficients do not fit {len(keys)} tables of {terms} terms")
    power_samples = _number(data, "power_samples", str(path), int)
    states = data["states"]
    if (not isinstance(states, list) or not states or not all(isinstance(state, str) for state in states)
            or len(set(states)) != len(states)):
        raise FitError(f"{path}: states must name each input state once")
    leakage = _array(data["leakage_log"], f"{path}: leakage_log", 2)
    if leakage.shape != (len(states), terms):
        raise FitError(f"{path}: leakage_log does not fit {len(states)} states of {terms} terms")

    model = Model(cell, pair, degree, scale, keys, table_coefficients, power,
                  Ratios(devices, powers, coefficients, mean, axes), power_samples, states, leakage)
    return Stored(model, tuple(inputs), Reference(stress_entry, numbers["ageing_c"]),
                  _range(data["span_v"], f"{path}: span_v"),
                  _range(data["probability"], f"{path}: probability", 0.0, 1.0), data["configuration"],
                  data["fresh_library"], data["fresh_sha256"], shares)


# ----------------------------------------------------------------------
# Aged Liberty from the fit
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Age:
    """A mission time, or the reference shift itself for every cell."""
    label: str
    seconds: float = None
    dvref: float = None

    def of(self, entry):
        """dVref of one stored part; 0 at t = 0."""
        if self.dvref is not None:
            return self.dvref
        return entry.reference.shift(self.seconds) if self.seconds > 0 else 0.0


def check_request(entry, dvref, probabilities):
    """Refuse a point outside the trained span; t = 0 is exact and always allowed."""
    low, high = entry.span
    if dvref != 0 and not low <= dvref <= high:
        raise FitError(f"{entry.part}: dVref {dvref * 1e3:.3f} mV is outside the trained span "
                       f"{low * 1e3:.3f} to {high * 1e3:.3f} mV; method B does not extrapolate")
    first, last = entry.probability
    for pin, value in zip(entry.inputs, probabilities):
        if not first <= value <= last:
            raise FitError(f"{entry.part}: probability {value:g} of {pin} is outside the trained span "
                           f"{first:g} to {last:g}; method B does not extrapolate")


def aged_model(fresh, entry, dvref, probabilities):
    """A copy of the t = 0 cell with fitted delay, slew and leakage; capacitance and energy stay."""
    tables = {(pin, name): numpy.asarray(arc.tables[name], dtype=float) for pin, arc in fresh.arcs.items()
              for name in TABLES}
    size = sum(tables[key].size for key in entry.model.keys)
    if (sorted(tables) != sorted(entry.model.keys) or size != len(entry.model.coefficients)
            or sorted(fresh.leakage) != sorted(entry.model.states) or min(fresh.leakage.values()) <= 0):
        raise FitError(f"{entry.part}: the stored fit's tables or leakage states differ from {fresh.name}'s at "
                       "t = 0; run 'sidrift fit score' again")
    check_request(entry, dvref, probabilities)
    values, _ = evaluate(entry.model, tables, 0.0, dvref, probabilities)
    leakage = evaluate_leakage(entry.model, fresh.leakage, dvref, probabilities)
    if dvref == 0 and (leakage != fresh.leakage
                       or not all(numpy.array_equal(values[key], tables[key]) for key in tables)):
        raise FitError(f"{entry.part}: method B at t = 0 differs from the unaged tables")
    arcs = {pin: characterise.Arc(arc.pin, arc.sense, dict(arc.side),
                                  {name: (values[(pin, name)] if name in TABLES else arc.tables[name])
                                   for name in arc.tables})
            for pin, arc in fresh.arcs.items()}
    return dataclasses.replace(fresh, arcs=arcs, leakage={state: leakage[state] for state in fresh.leakage})


def probabilities_of(words, cells, inputs, duty):
    """Signal probability of every input, the reference workload unless CELL/PIN=P says otherwise."""
    chosen = {cell: [duty] * len(inputs[cell]) for cell in cells}
    for word in words:
        name, _, value = word.partition("=")
        cell, _, pin = name.partition("/")
        if cell not in chosen or pin not in inputs[cell]:
            raise FitError(f"probability {word!r}: {name} is not an input of a chosen cell")
        try:
            number = float(value)
        except ValueError:
            raise FitError(f"probability {word!r}: {value!r} is not a number") from None
        if not 0 < number < 1:
            raise FitError(f"probability {word!r}: {number:g} is outside (0, 1)")
        chosen[cell][inputs[cell].index(pin)] = number
    return {cell: tuple(values) for cell, values in chosen.items()}


@dataclass(frozen=True)
class Fresh:
    """A pair's t = 0 library, read back once for every library written from it."""
    path: Path
    models: dict
    digest: str


def fresh_library(mission, pair, out):
    path = Path(out) / "lib" / f"sidrift_{fresh_corner(mission, pair)}.lib"
    try:
        models = readback.cell_models(path)
    except readback.ReadbackError as error:
        raise FitError(str(error)) from None
    return Fresh(path, models, sha256(path))


def fitted_library(mission, settings, pair, age, name, cells, out, probabilities=None, scope=None, fresh=None,
                   origin=None):
    """Text of one method B library of the chosen cells at one age, and the cells left out with their reasons.

    The pair's t = 0 library and the generator's origin are read here unless they are given.
    """
    out = Path(out)
    fresh = fresh or fresh_library(mission, pair, out)
    origin = origin or liberty.origin(mission)
    fresh_path, digest = fresh.path, fresh.digest
    probabilities = probabilities or {}

    models, dvrefs, workload, left_out, notes = [], {}, {}, {}, []
    for cell in cells:
        item = f"{cell}/{pair.name}"
        path = model_path(out, pair.name, cell)
        if not path.exists() and item in settings.left_out:
            left_out[cell] = settings.left_out[item]
            continue
        entry = read_stored(path, cell, pair.name)
        if entry.configuration != configuration(settings):
            raise FitError(f"{path}: fitted with another configuration than {settings.path}; "
                           "run 'sidrift fit score' again")
        if entry.fresh_sha256 != digest:
            raise FitError(f"{path}: {fresh_path} changed since the fit; run 'sidrift fit score' again")
        if not entry.timing_passed:
            left_out[cell] = (f"delay {entry.shares['delay']:.2f} and slew {entry.shares['slew']:.2f} of the "
                              "unseen-point bound")
            continue
        if cell not in fresh.models:
            raise FitError(f"{fresh_path}: no cell {cell}")
        model = fresh.models[cell]
        if tuple(model.inputs) != entry.inputs:
            raise FitError(f"{path}: inputs {list(entry.inputs)} differ from {fresh_path}'s {model.inputs}")
        dvrefs[cell] = age.of(entry)
        workload[cell] = probabilities.get(cell, (mission.duty,) * len(entry.inputs))
        models.append(aged_model(model, entry, dvrefs[cell], workload[cell]))
        if entry.shares["power"] > 1.0:
            notes.append(f"{cell}: study power missed the unseen-point bound ({entry.shares['power']:.2f} of it); "
                         "no Liberty group holds the study power, so its tables are kept.")
    if not models:
        raise FitError(f"{pair.name} at {age.label}: no chosen cell has a fit whose timing passed; nothing written")

    # Header
    when = (f"dVref {age.dvref * 1e3:.2f} mV at every cell's reference pMOS" if age.dvref is not None
            else f"mission time {age.label} ({age.seconds:.0f} s)")
    signals = "; ".join(f"{model.name} " + ", ".join(f"{pin} {value:g}" for pin, value in
                                                     zip(model.inputs, workload[model.name])) for model in models)
    header = [f"Generated by sidrift.fit with method B, the gate-level fit, without simulation; edit the "
              "generator, not this file.",
              f"Generator commit {origin.commit}.",
              f"Fit of {settings.path}: degree {settings.degree}, {settings.components} stress-ratio components, "
              f"ratio degree {settings.ratio_degree}, {settings.samples} training samples, seed {settings.seed}; "
              f"trained on {origin.simulator} runs, kit {origin.kit}, process section {mission.section}.",
              f"Corner {pair.name}_{age.label}: pair {pair.name} (VDDL {pair.vddl:g} V, VDDH {pair.vddh:g} V), "
              f"{when}.",
              "dVref: " + ", ".join(f"{cell} {value * 1e3:.2f} mV" for cell, value in dvrefs.items()) + ".",
              f"Signal probabilities: {signals}.",
              f"Delay and slew tables are those of {fresh_path.name} plus the fitted change, and leakage is its "
              "leakage times the fitted ratio; capacitance and internal power are that library's, unaged.",
              f"Ageing: NBTI at T_A {mission.ageing_temperature_c:g} C, K {bti.K:g}, n {bti.EXPONENT:.6f}, "
              f"Ea {bti.ACTIVATION_EV:g} eV, constants of a 32 nm process.",
              f"Model extrapolation: {'yes, T_A is outside -40..125 C' if mission.extrapolated else 'no'}."]
    if scope:
        header.append(scope)
    for cell, reason in left_out.items():
        header.append(f"Left out: {cell}, its fit misses at {pair.name}: {reason}.")
    header += notes
    corner = config.Corner(pair, config.MissionTime(age.label, age.seconds if age.seconds is not None else 0.0))
    return liberty.own_library(name, corner, mission, models, header), left_out
