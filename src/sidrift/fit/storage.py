# ----------------------------------------------------------------------
# storage.py  Method B stored fit
# ----------------------------------------------------------------------

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import bti
from ..characterisation import readback
from .settings import FitError, TABLES, _number
from .draw import Reference, span
from .ratios import Ratios
from .training import Model, capacitance_keys, terms as basis_terms


STORED_KEYS = ("cell", "pair", "inputs", "configuration", "reference", "span_v", "probability", "fresh_library",
               "fresh_sha256", "shares", "degree", "coordinate_degree", "scale_v", "ratios", "entries",
               "coefficients_ns", "power_uw", "power_samples", "states", "leakage_log", "capacitance_pins",
               "capacitance_pf")
RATIO_KEYS  = ("devices", "degree", "coefficients", "mean", "axes", "covered")
SHARE_KINDS = ("delay", "slew", "power")


def configuration(settings):
    """What a stored fit was made with, wherever the file lies; a fit made otherwise is stale."""
    return {"degree": settings.degree, "coordinate_degree": {"one": settings.coordinate_degree[1],
                                                             "two": settings.coordinate_degree[2]},
            "components": settings.components,
            "ratio_degree": settings.ratio_degree, "samples": settings.samples, "seed": settings.seed,
            "span": list(settings.span), "span_times_s": list(settings.span_times),
            "probability": list(settings.probability), "design_levels": list(settings.design_levels)}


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
            "degree": model.degree, "coordinate_degree": model.coordinate_degree, "scale_v": model.scale,
            "ratios": model.ratios.to_dict(),
            "entries": ["/".join(map(str, key)) for key in model.keys],
            "coefficients_ns": model.coefficients.tolist(), "power_uw": model.power.tolist(),
            "power_samples": model.power_samples, "states": model.states,
            "leakage_log": model.leakage.tolist(),
            "capacitance_pins": ["/".join(key) for key in model.pins],
            "capacitance_pf": model.capacitance.tolist()}, indent=1)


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
    ratio_degree = _number(ratios, "degree", f"{path}: ratios", int)
    if ratio_degree < 1:
        raise FitError(f"{path}: ratios degree must be at least 1")
    coefficients = _array(ratios["coefficients"], f"{path}: ratios coefficients", 2)
    mean = _array(ratios["mean"], f"{path}: ratios mean", 1)
    axes = _array(ratios["axes"], f"{path}: ratios axes", 2) if ratios["axes"] else numpy.zeros((0, len(devices)))
    terms = (ratio_degree + 1) ** len(inputs)
    if (coefficients.shape != (terms, len(devices)) or mean.shape != (len(devices),)
            or axes.shape[1] != len(devices) or len(axes) > len(devices)):
        raise FitError(f"{path}: ratio polynomials and axes do not fit {len(inputs)} inputs and "
                       f"{len(devices)} devices")
    if numpy.any(coefficients < 0):
        raise FitError(f"{path}: a ratio coefficient is negative, so a stress ratio could fall below zero")

    # Range of the coordinates that the training draws cover
    covered = _array(ratios["covered"], f"{path}: ratios covered", 2)
    if covered.shape != (2, len(axes)) or numpy.any(covered[0] > covered[1]):
        raise FitError(f"{path}: ratios covered must give the least and the greatest of each of the "
                       f"{len(axes)} coordinates, least first")

    # Coefficients of the tables and the power
    degree = _number(data, "degree", str(path), int)
    coordinate_degree = _number(data, "coordinate_degree", str(path), int)
    scale = _number(data, "scale_v", str(path))
    if degree < 1 or coordinate_degree < 1 or scale <= 0:
        raise FitError(f"{path}: degree and coordinate_degree must be at least 1 and scale_v positive")
    keys = []
    for text in data["entries"] if isinstance(data["entries"], list) else [None]:
        pin, _, table = str(text).partition("/")
        if pin not in inputs or table not in TABLES or (pin, table) in keys:
            raise FitError(f"{path}: entry {text!r} is not one table of an input")
        keys.append((pin, table))
    terms = basis_terms(degree, len(axes), coordinate_degree)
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

    # Rise and fall capacitance of every input, in the order of capacitance_keys
    pins = [tuple(str(text).split("/")) for text in
            (data["capacitance_pins"] if isinstance(data["capacitance_pins"], list) else [None])]
    if pins != capacitance_keys({pin: None for pin in inputs}):
        raise FitError(f"{path}: capacitance_pins must give the rise and fall of every input, in order")
    capacitance = _array(data["capacitance_pf"], f"{path}: capacitance_pf", 2)
    if capacitance.shape != (len(pins), terms):
        raise FitError(f"{path}: capacitance_pf does not fit {len(pins)} capacitances of {terms} terms")

    model = Model(cell, pair, degree, scale, keys, table_coefficients, power,
                  Ratios(devices, ratio_degree, coefficients, mean, axes, covered), power_samples, states, leakage,
                  pins, capacitance, coordinate_degree)
    return Stored(model, tuple(inputs), Reference(stress_entry, numbers["ageing_c"]),
                  _range(data["span_v"], f"{path}: span_v"),
                  _range(data["probability"], f"{path}: probability", 0.0, 1.0), data["configuration"],
                  data["fresh_library"], data["fresh_sha256"], shares)
