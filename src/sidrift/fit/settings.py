# ----------------------------------------------------------------------
# settings.py  Method B configuration and the specification's bounds
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from .. import config

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KINDS  = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}

# Order of an input pin's two capacitances, as characterise and readback give them
EDGES  = ("rise", "fall")


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Settings:
    path: Path
    degree: int
    coordinate_degree: dict
    components: int
    ratio_degree: int
    samples: int
    seed: int
    span: tuple
    span_times: tuple
    probability: tuple
    design_levels: tuple
    check_levels: tuple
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


def _levels(values, where):
    """Rising places in the dVref span, 0 at its low end and 1 at its high end."""
    if (not isinstance(values, list) or not values
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)
            or not all(0 <= value <= 1 for value in values) or sorted(set(values)) != values):
        raise FitError(f"{where} must be rising places in the span from 0 to 1, got {values!r}")
    return tuple(float(value) for value in values)


def load(path, mission):
    path = Path(path)
    try:
        data = config.read_toml(path, ("training", "held_out", "study", "ci", "left_out"),
                                ("training", "held_out", "study", "ci", "left_out"))
    except config.ConfigError as error:
        raise FitError(str(error)) from None
    training, held, study, ci = data["training"], data["held_out"], data["study"], data["ci"]
    _known(training, ("degree", "coordinate_degree", "components", "ratio_degree", "samples", "seed", "span",
                      "span_times", "probability", "design_levels", "margin_pct", "margin_probability"),
           f"{path}: [training]")
    _known(held, ("times", "one", "two"), f"{path}: [held_out]")
    _known(study, ("check_levels",), f"{path}: [study]")
    _known(ci, ("cells",), f"{path}: [ci]")

    degree = _number(training, "degree", f"{path}: [training]", int)
    orders = training.get("coordinate_degree")
    if not isinstance(orders, dict) or set(orders) != {"one", "two"}:
        raise FitError(f"{path}: [training] coordinate_degree must give one and two, for cells of one and two "
                       "inputs")
    coordinate_degree = {1: _number(orders, "one", f"{path}: [training] coordinate_degree", int),
                         2: _number(orders, "two", f"{path}: [training] coordinate_degree", int)}
    if min(coordinate_degree.values()) < 1:
        raise FitError(f"{path}: [training] coordinate_degree must be at least 1")
    components = _number(training, "components", f"{path}: [training]", int)
    ratio_degree = _number(training, "ratio_degree", f"{path}: [training]", int)
    samples = _number(training, "samples", f"{path}: [training]", int)
    seed = _number(training, "seed", f"{path}: [training]", int)
    if degree < 1 or ratio_degree < 1:
        raise FitError(f"{path}: degree and ratio_degree must be at least 1")
    if components < 0 or samples < 0:
        raise FitError(f"{path}: components and samples may not be negative")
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
    design_levels = _levels(training.get("design_levels"), f"{path}: [training] design_levels")
    if design_levels[0] != 0 or design_levels[-1] != 1:
        raise FitError(f"{path}: [training] design_levels must hold both ends of the span, 0 and 1, so that the "
                       "box's corners are trained at the least and the greatest dVref")
    check_levels = _levels(study.get("check_levels"), f"{path}: [study] check_levels")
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
    return Settings(path, degree, coordinate_degree, components, ratio_degree, samples, seed,
                    (float(span[0]), float(span[1])), span_times, (float(probability[0]), float(probability[1])),
                    design_levels, check_levels, margin_pct, margin_probability, held_out_times, held_out,
                    tuple(cells), left_out)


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
