# ----------------------------------------------------------------------
# scoring.py  Method B score on unseen points
# ----------------------------------------------------------------------

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from ..characterisation import readback, study
from .settings import EDGES, FitError, KINDS, TABLES, cell_class
from .draw import check_points, design_size, scoring_points, span, training_points
from .samples import leakage_states
from .ratios import check_covered
from .training import evaluate, evaluate_capacitance, evaluate_leakage, train

# Evaluations of one cell's tables averaged for the speed figure
EVALUATIONS = 200


# ----------------------------------------------------------------------
# Method A tables
# ----------------------------------------------------------------------

def method_a(path, part):
    """Delay and slew tables of one cell in a written library, in ns, its leakage of each state in nW and the
    rise and fall capacitance of each input in pF."""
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
    edges = cells[part.cell.name].edge_capacitance
    if sorted(edges) != sorted(part.cell.inputs) or any(edges[pin][edge] <= 0 for pin in edges for edge in EDGES):
        raise FitError(f"{path}: {part.cell.name} does not give a positive capacitance of each input "
                       f"{part.cell.inputs}")
    return tables, leakage, {pin: tuple(edges[pin][edge] for edge in EDGES) for pin in part.cell.inputs}


def study_power(path, cell):
    """The study power figure of one cell in a corner's study table, in uW."""
    try:
        return study.read_figure(path, cell, "power_uw")
    except study.StudyError as error:
        raise FitError(str(error)) from None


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


@dataclass(frozen=True)
class Capacitance:
    """One input's rise or fall capacitance at one point, in pF; reported, not gated."""
    point: str
    pin: str
    edge: str
    predicted: float
    reference: float

    @property
    def error_pct(self):
        return 100 * (self.predicted - self.reference) / self.reference


def worst_capacitance(entries):
    """The capacitance furthest from its reference in per cent, either way; the first of equals."""
    return largest(entries, lambda entry: abs(entry.error_pct), "capacitance")


def compare_capacitance(point, predicted, reference):
    return [Capacitance(point, pin, edge, predicted[pin][index], reference[pin][index])
            for pin in sorted(reference) for index, edge in enumerate(EDGES)]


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
    uncovered: int = 0
    capacitance: list = field(default_factory=list)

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


def same_point(stored, configured, label=True):
    """True when a stored run lies at the configured point, to the digits that the samples file keeps."""
    return ((not label or stored.label == configured.label)
            and math.isclose(stored.dvref, configured.dvref, rel_tol=1e-6)
            and numpy.allclose(stored.probabilities, configured.probabilities, atol=1e-6))


def score(part, runs, settings, limits, out, degree=None, count=None, cache=None, validation=None,
          coordinate_degree=None):
    """Fit on the fixed design and the first count Halton draws, and score on the mission corners and held-out
    runs.

    With validation, a count for the study, the last validation stored
    training runs and every stored run of the study's box design are held
    back from the fit and compared too, apart from the scoring points. A
    held-back run whose workload the
    training does not cover is counted and not compared, as the product
    would refuse it.
    """
    mission = part.mission
    out = Path(out)
    cache = {} if cache is None else cache

    def tables(name):
        if (name, part.cell.name) not in cache:
            timing, leakage, capacitance = method_a(out / "lib" / f"sidrift_{name}.lib", part)
            cache[(name, part.cell.name)] = (timing, study_power(out / "results" / "study" / f"{name}.csv",
                                                                 part.cell.name), leakage, capacitance)
        return cache[(name, part.cell.name)]

    degree = settings.degree if degree is None else degree
    if coordinate_degree is None:
        coordinate_degree = settings.coordinate_degree.get(len(part.cell.inputs))
    if coordinate_degree is None:
        raise FitError(f"{part.name}: no coordinate degree for a cell of {len(part.cell.inputs)} inputs")
    count = settings.samples if count is None else count
    scoring = scoring_points(settings, mission, part.cell, part.pair, part.reference)
    stored = [run for run in runs if run.point.kind == "train"]
    size = design_size(settings, part.cell)
    training = stored[:size + count]
    kept = validation or 0
    checked = stored[len(stored) - kept:] if kept else []
    if size + count + kept > len(stored):
        raise FitError(f"{part.name}: {len(stored)} stored training samples, {size + count + kept} needed, "
                       f"the fixed design's {size} among them")
    expected = training_points(settings, part.cell, part.reference, scoring, len(stored) - size)
    for run, point in zip(stored, expected):
        if not same_point(run.point, point):
            raise FitError(f"{part.name}: stored sample {run.point.label} is not the configured draw; "
                           f"simulate the samples again")
    if validation is not None:
        stored_checks = [run for run in runs if run.point.kind == "check"]
        configured = check_points(settings, part.cell, part.reference, scoring)
        if len(stored_checks) != len(configured) or not all(
                same_point(run.point, point) for run, point in zip(stored_checks, configured)):
            raise FitError(f"{part.name}: the stored runs do not hold the study's box design of "
                           f"{len(configured)} points; simulate them with 'sidrift fit samples --check'")
        checked += stored_checks
    held = {run.point.label: run for run in runs if run.point.kind == "held"}
    wanted = [point for point in scoring if point.kind == "held"]
    missing = [point.label for point in wanted if point.label not in held]
    if missing:
        raise FitError(f"{part.name}: no stored held-out run {missing[0]}")

    fresh_name = fresh_corner(mission, part.pair)
    fresh, fresh_power, fresh_leakage, fresh_capacitance = tables(fresh_name)
    model = train(part, training, fresh, fresh_power, fresh_leakage, fresh_capacitance, degree,
                  span(settings, part.reference)[1], settings.components, settings.ratio_degree, coordinate_degree)

    # At t = 0 method B is method A's unaged corner, entry for entry
    duty = (mission.duty,) * len(part.cell.inputs)
    unaged, unaged_power = evaluate(model, fresh, fresh_power, 0.0, duty)
    if (unaged_power != fresh_power or not all(numpy.array_equal(unaged[key], fresh[key]) for key in fresh)
            or evaluate_leakage(model, fresh_leakage, 0.0, duty) != fresh_leakage
            or evaluate_capacitance(model, fresh_capacitance, 0.0, duty) != fresh_capacitance):
        raise FitError(f"{part.name}: method B at {fresh_name} differs from method A's unaged tables")

    found = []
    changes = []
    leakage = []
    capacitance = []
    for point in scoring:
        check_covered(model.ratios, f"{part.name} scoring point {point.label}", part.cell.inputs, point.probabilities)
        predicted, predicted_power = evaluate(model, fresh, fresh_power, point.dvref, point.probabilities)
        if point.kind == "corner":
            reference, reference_power, reference_leakage, reference_capacitance = tables(point.label)
        else:
            run = held[point.label]
            if not same_point(run.point, point, label=False):
                raise FitError(f"{part.name}: stored held-out run {point.label} is not at the configured point")
            if run.power_uw is None:
                raise FitError(f"{part.name}: held-out run {point.label} has no study power")
            reference, reference_power, reference_leakage = run.tables, run.power_uw, run.leakage
            reference_capacitance = run.capacitance
        changes.append(reference_power - fresh_power)
        found += compare(part, point.label, predicted, reference, predicted_power, reference_power, limits)
        values = evaluate_leakage(model, fresh_leakage, point.dvref, point.probabilities)
        leakage += [Leakage(point.label, state, values[state], reference_leakage[state]) for state in model.states]
        capacitance += compare_capacitance(point.label, evaluate_capacitance(model, fresh_capacitance, point.dvref,
                                                                             point.probabilities),
                                           reference_capacitance)
    held_back = []
    uncovered = 0
    for run in checked:
        try:
            check_covered(model.ratios, part.name, part.cell.inputs, run.point.probabilities)
        except FitError:
            uncovered += 1
            continue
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
                   model.power_samples, leakage, uncovered, capacitance)
    return result, model
