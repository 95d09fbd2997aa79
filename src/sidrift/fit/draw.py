# ----------------------------------------------------------------------
# draw.py  Method B reference shift, scoring points and training draw
# ----------------------------------------------------------------------

import itertools
from dataclasses import dataclass

import numpy

from .. import bti
from .settings import FitError


# Draws tried for each training sample before the exclusion is taken to
# leave too little room
DRAW_LIMIT = 100

PRIMES = (2, 3, 5, 7, 11)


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


def box_grid(settings, inputs):
    """The probability box's three-level grid: every corner, every edge midpoint and the centre."""
    first, last = settings.probability
    return list(itertools.product((first, round((first + last) / 2, 6), last), repeat=inputs))


def design_size(settings, cell):
    """Points of the fixed design ahead of the Halton draws."""
    return len(box_grid(settings, len(cell.inputs))) * len(settings.design_levels)


def design(settings, cell, reference, scoring, levels, kind):
    """The box's grid at each level of the dVref span; a point near a scoring point is an error."""
    low, high = span(settings, reference)
    points = []
    for level in levels:
        dvref = low + level * (high - low)
        for row in box_grid(settings, len(cell.inputs)):
            candidate = Point(kind, f"{kind}{len(points):02d}", dvref, reference.age(dvref), row)
            clash = [other.label for other in scoring if near(candidate, other, settings)]
            if clash:
                raise FitError(f"{cell.name}: {kind} point at {level:g} of the dVref span and probabilities "
                               f"{row} lies within the margins of scoring point {clash[0]}; move the level")
            points.append(candidate)
    return points


def training_points(settings, cell, reference, scoring, draws=None):
    """The fixed design on the box's grid, then the first draws of a shifted Halton sequence that lie near no
    scoring point.

    Every prefix of the stream past the design is itself the draw of a
    smaller count, so a study of the count scores the configured draw and
    its prefixes.
    """
    draws = settings.samples if draws is None else draws
    dimensions = 1 + len(cell.inputs)
    if dimensions > len(PRIMES):
        raise FitError(f"{cell.name}: too many inputs for the draw")
    points = design(settings, cell, reference, scoring, settings.design_levels, "train")
    shift = numpy.random.default_rng(settings.seed).random(dimensions)
    low, high = span(settings, reference)
    first, last = settings.probability
    drawn = 0
    index = 0
    while drawn < draws:
        index += 1
        if index > DRAW_LIMIT * draws:
            raise FitError(f"{cell.name}: only {drawn} of {draws} draws lie outside the scoring margins")
        unit = [(halton(index, PRIMES[axis]) + shift[axis]) % 1.0 for axis in range(dimensions)]
        dvref = low + unit[0] * (high - low)
        probabilities = tuple(round(first + value * (last - first), 6) for value in unit[1:])
        candidate = Point("train", f"train{len(points):02d}", dvref, reference.age(dvref), probabilities)
        if not any(near(candidate, other, settings) for other in scoring):
            points.append(candidate)
            drawn += 1
    return points


def check_points(settings, cell, reference, scoring):
    """The box's grid at the study's levels, held back from every fit of the degree and count study."""
    return design(settings, cell, reference, scoring, settings.check_levels, "check")
