# ----------------------------------------------------------------------
# training.py  Method B least-squares fit and its evaluation
# ----------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

import numpy
from sklearn.linear_model import LinearRegression

from .settings import EDGES, FitError
from .samples import capacitances, leakage_states
from .ratios import Ratios, fit_ratios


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
    pins: list
    capacitance: numpy.ndarray
    coordinate_degree: int = 1


def features(dvref, coordinates, degree, scale, coordinate_degree=1):
    """x ** k times every product of the ratio coordinates of order up to the lesser of k and coordinate_degree,
    for k from 1 to degree, with x = dvref / scale.

    Each device's shift is x times its ratio, so a term of order j in the
    coordinates is of order j in the shifts and needs x ** j at least.
    """
    x = numpy.asarray(dvref, dtype=float).reshape(-1) / scale
    coordinates = numpy.asarray(coordinates, dtype=float).reshape(len(x), -1)
    columns = []
    for power in range(1, degree + 1):
        for order in range(min(power, coordinate_degree) + 1):
            for chosen in itertools.combinations_with_replacement(range(coordinates.shape[1]), order):
                columns.append(x ** power * numpy.prod(coordinates[:, list(chosen)], axis=1))
    return numpy.column_stack(columns)


def terms(degree, components, coordinate_degree):
    """Count of the basis terms of features."""
    return sum(math.comb(components + order - 1, order) for power in range(1, degree + 1)
               for order in range(min(power, coordinate_degree) + 1))


def capacitance_keys(capacitance):
    """(pin, edge) of every input's rise and fall capacitance, in the order that the fit stores them."""
    return capacitances(sorted(capacitance))


def train(part, runs, fresh, fresh_power, fresh_leakage, fresh_capacitance, degree, scale, components,
          ratio_degree, coordinate_degree=1):
    """Least squares of every entry's aged-minus-fresh difference, the power's, the leakage's and the input
    capacitance's, with no intercept.

    Leakage falls by orders of magnitude as the pMOS threshold rises, so
    the log of aged over fresh leakage is fitted; it stays positive and
    is exact at t = 0 as the tables are. The input capacitance is the
    charge up to the driver's delay threshold, which moves with the
    receiving gate's thresholds, so it is fitted as the tables are.
    """
    keys = sorted(fresh)
    if not runs:
        raise FitError(f"{part.name}: no training samples")
    ratios = fit_ratios(part, runs, ratio_degree, components)
    matrix = features([run.point.dvref for run in runs],
                      ratios.coordinates([run.point.probabilities for run in runs]), degree, scale, coordinate_degree)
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

    # Rise and fall capacitance of every input pin, in pF
    pins = capacitance_keys(fresh_capacitance)
    if sorted(fresh_capacitance) != sorted(part.cell.inputs) or min(
            value for values in fresh_capacitance.values() for value in values) <= 0:
        raise FitError(f"{part.name}: the fresh capacitance must be positive on every input {part.cell.inputs}")
    missing = [run.point.label for run in runs if sorted(run.capacitance) != sorted(fresh_capacitance)]
    if missing:
        raise FitError(f"{part.name}: sample {missing[0]} does not give the capacitance of every input")
    changes = numpy.array([[run.capacitance[pin][EDGES.index(edge)] - fresh_capacitance[pin][EDGES.index(edge)]
                            for pin, edge in pins] for run in runs])
    capacitance = LinearRegression(fit_intercept=False).fit(matrix, changes)
    return Model(part.cell.name, part.pair.name, degree, scale, keys, numpy.atleast_2d(timing.coef_),
                 numpy.ravel(power.coef_), ratios, len(measured), states, numpy.atleast_2d(leakage.coef_), pins,
                 numpy.atleast_2d(capacitance.coef_), coordinate_degree)


def evaluate_leakage(model, fresh_leakage, dvref, probabilities):
    """Method B's leakage of every state at one point: the fresh leakage times the fitted ratio."""
    row = features([dvref], model.ratios.coordinates([probabilities]), model.degree, model.scale,
                   model.coordinate_degree)[0]
    return {state: fresh_leakage[state] * math.exp(float(model.leakage[index] @ row))
            for index, state in enumerate(model.states)}


def evaluate_capacitance(model, fresh_capacitance, dvref, probabilities):
    """Method B's rise and fall capacitance of every input at one point: the fresh values plus the fitted
    differences, in pF."""
    if capacitance_keys(fresh_capacitance) != model.pins:
        raise FitError(f"{model.cell}/{model.pair}: the fresh capacitance's inputs differ from the fit's")
    row = features([dvref], model.ratios.coordinates([probabilities]), model.degree, model.scale,
                   model.coordinate_degree)[0]
    changes = model.capacitance @ row
    found = {pin: list(values) for pin, values in fresh_capacitance.items()}
    for (pin, edge), change in zip(model.pins, changes):
        found[pin][EDGES.index(edge)] += float(change)
    return {pin: tuple(values) for pin, values in found.items()}


def evaluate(model, fresh, fresh_power, dvref, probabilities):
    """Method B's tables and power at one point: the fresh values plus the fitted differences."""
    row = features([dvref], model.ratios.coordinates([probabilities]), model.degree, model.scale,
                   model.coordinate_degree)[0]
    differences = model.coefficients @ row
    tables = {}
    offset = 0
    for key in model.keys:
        size = fresh[key].size
        tables[key] = fresh[key] + differences[offset:offset + size].reshape(fresh[key].shape)
        offset += size
    return tables, fresh_power + float(model.power @ row)
