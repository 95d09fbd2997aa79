# ----------------------------------------------------------------------
# ratios.py  Method B stress-ratio polynomials and principal axes
# ----------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

import numpy
from scipy.optimize import nnls

from .. import bti
from .settings import FitError
from .samples import aged_devices


@dataclass
class Ratios:
    """Stress ratio of every aged pMOS, its shift over dVref, against the input probabilities.

    The model's shift goes as (alpha t) ** EXPONENT, so each ratio raised to
    1 / EXPONENT is close to a low polynomial in the probabilities, and that
    polynomial is fitted. It is written in the Bernstein basis of its
    degree in each input, with coefficients that are never negative, so it
    cannot fall below zero anywhere on the unit box. The coordinates are the
    ratios projected on the leading principal axes of the training samples,
    and covered holds their least and greatest values over those samples.
    """
    devices: list
    degree: int
    coefficients: numpy.ndarray
    mean: numpy.ndarray
    axes: numpy.ndarray
    covered: numpy.ndarray

    def ratios(self, probabilities):
        values = numpy.asarray(probabilities, dtype=float).reshape(len(numpy.atleast_2d(probabilities)), -1)
        sixth = products(bernstein(values, self.degree), self.coefficients)
        if numpy.any(sixth < 0):
            raise FitError(f"stress ratio below zero at probabilities {values[numpy.any(sixth < 0, axis=1)][0]}; "
                           "method B does not extrapolate")
        return sixth ** bti.EXPONENT

    def coordinates(self, probabilities):
        return products(self.ratios(probabilities) - self.mean, self.axes.T)

    def to_dict(self):
        return {"devices": self.devices, "degree": self.degree, "coefficients": self.coefficients.tolist(),
                "mean": self.mean.tolist(), "axes": self.axes.tolist(), "covered": self.covered.tolist()}


def products(rows, matrix):
    """rows @ matrix, summed in the same order whatever the count of rows.

    A matrix product may round one row differently from a block of rows,
    and a training point's coordinates must come out bit for bit the same
    when the request for its workload is checked against the covered range.
    """
    return (numpy.asarray(rows, dtype=float)[:, :, None] * numpy.asarray(matrix, dtype=float)[None, :, :]).sum(axis=1)


def bernstein(values, degree):
    """Tensor-product Bernstein basis of the degree in each input; a probability outside 0..1 fails."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 2 or not numpy.all((values >= 0) & (values <= 1)):
        raise FitError(f"probabilities {values.tolist()} are not rows of values from 0 to 1")
    orders = numpy.array(list(itertools.product(range(degree + 1), repeat=values.shape[1])), dtype=int)
    weights = numpy.array([math.comb(degree, order) for order in range(degree + 1)], dtype=float)[orders]
    terms = weights[None] * values[:, None, :] ** orders[None] * (1 - values[:, None, :]) ** (degree - orders)[None]
    return numpy.prod(terms, axis=2)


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
    basis = bernstein(probabilities, degree)
    if len(runs) < basis.shape[1]:
        raise FitError(f"{part.name}: {len(runs)} samples cannot fit the {basis.shape[1]} terms of the stress ratios")

    # Least squares with coefficients held at zero or above, device by device
    sixth = measured ** (1.0 / bti.EXPONENT)
    coefficients = numpy.column_stack([nnls(basis, sixth[:, column])[0] for column in range(len(devices))])

    # Principal axes of the fitted ratios, and the range that the draws cover
    empty = numpy.zeros((0, len(devices)))
    ratios = Ratios(devices, degree, coefficients, numpy.zeros(len(devices)), empty, numpy.zeros((2, 0)))
    fitted = ratios.ratios(probabilities)
    mean = fitted.mean(axis=0)
    _, singular, axes = numpy.linalg.svd(fitted - mean, full_matrices=False)
    kept = [index for index in range(min(components, len(singular)))
            if singular[index] > AXIS_FLOOR * singular[0]]
    coordinates = products(fitted - mean, axes[kept].T)
    covered = numpy.vstack([coordinates.min(axis=0), coordinates.max(axis=0)])
    return Ratios(devices, degree, coefficients, mean, axes[kept], covered)


def check_covered(ratios, part, pins, probabilities):
    """Refuse a workload whose stress-ratio coordinates lie outside the range of the training draws."""
    workload = ", ".join(f"{pin} {value:g}" for pin, value in zip(pins, probabilities))
    try:
        coordinates = ratios.coordinates([probabilities])[0]
    except FitError as error:
        raise FitError(f"{part}: {error}") from None
    for index, value in enumerate(coordinates):
        low, high = ratios.covered[:, index]
        if not low <= value <= high:
            raise FitError(f"{part}: workload {workload} puts stress-ratio coordinate z{index + 1} at {value:.6g}, "
                           f"outside the range {low:.6g} to {high:.6g} that the training draws cover; method B "
                           "does not extrapolate")
