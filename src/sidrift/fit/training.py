# ----------------------------------------------------------------------
# training.py  Method B least-squares fit and its evaluation
# ----------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

import numpy
from sklearn.linear_model import LinearRegression

from .settings import FitError
from .samples import leakage_states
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


def train(part, runs, fresh, fresh_power, fresh_leakage, degree, scale, components, ratio_degree,
          coordinate_degree=1):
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
    return Model(part.cell.name, part.pair.name, degree, scale, keys, numpy.atleast_2d(timing.coef_),
                 numpy.ravel(power.coef_), ratios, len(measured), states, numpy.atleast_2d(leakage.coef_),
                 coordinate_degree)


def evaluate_leakage(model, fresh_leakage, dvref, probabilities):
    """Method B's leakage of every state at one point: the fresh leakage times the fitted ratio."""
    row = features([dvref], model.ratios.coordinates([probabilities]), model.degree, model.scale,
                   model.coordinate_degree)[0]
    return {state: fresh_leakage[state] * math.exp(float(model.leakage[index] @ row))
            for index, state in enumerate(model.states)}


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
