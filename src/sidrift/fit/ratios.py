# ----------------------------------------------------------------------
# ratios.py  Method B stress-ratio polynomials and principal axes
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy
from sklearn.preprocessing import PolynomialFeatures

from .. import bti
from .settings import FitError
from .samples import aged_devices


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
