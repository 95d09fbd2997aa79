# ----------------------------------------------------------------------
# library.py  Method B aged Liberty from the stored fit
# ----------------------------------------------------------------------

import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import bti, config
from ..characterisation import characterise, liberty, readback
from .settings import FitError, TABLES
from .ratios import check_covered
from .training import capacitance_keys, evaluate, evaluate_capacitance, evaluate_leakage
from .scoring import fresh_corner
from .storage import configuration, model_path, read_stored, sha256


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
    """Refuse a point outside the trained span and box, or whose stress-ratio coordinates the training does not
    cover; t = 0 is exact and allowed at any covered workload."""
    low, high = entry.span
    if dvref != 0 and not low <= dvref <= high:
        raise FitError(f"{entry.part}: dVref {dvref * 1e3:.3f} mV is outside the trained span "
                       f"{low * 1e3:.3f} to {high * 1e3:.3f} mV; method B does not extrapolate")
    first, last = entry.probability
    for pin, value in zip(entry.inputs, probabilities):
        if not first <= value <= last:
            raise FitError(f"{entry.part}: probability {value:g} of {pin} is outside the trained span "
                           f"{first:g} to {last:g}; method B does not extrapolate")
    check_covered(entry.model.ratios, entry.part, entry.inputs, probabilities)


def aged_model(fresh, entry, dvref, probabilities):
    """A copy of the t = 0 cell with fitted delay, slew, leakage and input capacitance; energy stays."""
    tables = {(pin, name): numpy.asarray(arc.tables[name], dtype=float) for pin, arc in fresh.arcs.items()
              for name in TABLES}
    size = sum(tables[key].size for key in entry.model.keys)
    if (sorted(tables) != sorted(entry.model.keys) or size != len(entry.model.coefficients)
            or sorted(fresh.leakage) != sorted(entry.model.states) or min(fresh.leakage.values()) <= 0
            or capacitance_keys(fresh.capacitance) != entry.model.pins):
        raise FitError(f"{entry.part}: the stored fit's tables, leakage states or inputs differ from "
                       f"{fresh.name}'s at t = 0; run 'sidrift fit score' again")
    check_request(entry, dvref, probabilities)
    values, _ = evaluate(entry.model, tables, 0.0, dvref, probabilities)
    leakage = evaluate_leakage(entry.model, fresh.leakage, dvref, probabilities)
    capacitance = evaluate_capacitance(entry.model, fresh.capacitance, dvref, probabilities)
    if dvref == 0 and (leakage != fresh.leakage or capacitance != fresh.capacitance
                       or not all(numpy.array_equal(values[key], tables[key]) for key in tables)):
        raise FitError(f"{entry.part}: method B at t = 0 differs from the unaged tables")
    if min(value for values in capacitance.values() for value in values) <= 0:
        raise FitError(f"{entry.part}: the fitted input capacitance at dVref {dvref * 1e3:.3f} mV is not positive")
    arcs = {pin: characterise.Arc(arc.pin, arc.sense, dict(arc.side),
                                  {name: (values[(pin, name)] if name in TABLES else arc.tables[name])
                                   for name in arc.tables})
            for pin, arc in fresh.arcs.items()}
    return dataclasses.replace(fresh, arcs=arcs, leakage={state: leakage[state] for state in fresh.leakage},
                               capacitance={pin: capacitance[pin] for pin in fresh.capacitance})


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
              f"Delay and slew tables and input pins' rise_capacitance and fall_capacitance are those of "
              f"{fresh_path.name} plus the fitted change, and leakage is its leakage times the fitted ratio; "
              "internal power is that library's, unaged.",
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
