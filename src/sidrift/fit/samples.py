# ----------------------------------------------------------------------
# samples.py  Method B stored runs
# ----------------------------------------------------------------------

import csv
import io
import itertools
import math
from pathlib import Path

import numpy

from .. import aged
from ..characterisation import build, characterise, readback
from .settings import EDGES, FitError, TABLES
from .draw import Point
from .simulation import Run


def entries(cell, slews, loads):
    return [(pin, table, i, j) for pin in cell.inputs for table in TABLES
            for i in range(len(slews)) for j in range(len(loads))]


def aged_devices(cell):
    return [device.name for device in cell.devices if device.polarity in aged.AGED_POLARITIES]


def leakage_states(cell):
    """Input states in the order that method A measures their leakage."""
    return [characterise.state_label(cell.inputs, dict(zip(cell.inputs, levels)))
            for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def capacitances(pins):
    """(pin, edge) of the rise and fall capacitance of every pin given, in that order."""
    return [(pin, edge) for pin in pins for edge in EDGES]


def header(cell, slews, loads):
    return (["kind", "label", "dvref_v", "seconds"] + [f"p_{pin}" for pin in cell.inputs]
            + [f"dvth_{name}" for name in aged_devices(cell)] + ["power_uw", "characterise_s"]
            + [f"{pin}/{table}/{i}/{j}" for pin, table, i, j in entries(cell, slews, loads)]
            + [f"leakage_nw/{state}" for state in leakage_states(cell)]
            + [f"capacitance_pf/{pin}/{edge}" for pin, edge in capacitances(cell.inputs)])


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
                        + [f"{run.leakage[state]:.9g}" for state in leakage_states(part.cell)]
                        + [f"{run.capacitance[pin][EDGES.index(edge)]:.9g}"
                           for pin, edge in capacitances(part.cell.inputs)])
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
        if row[0] not in ("train", "held", "check"):
            raise FitError(f"{path}:{number}: kind {row[0]!r} is not train, held or check")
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
        leakage = dict(zip(states, values[len(keys):len(keys) + len(states)]))
        if any(value <= 0 for value in leakage.values()):
            raise FitError(f"{path}:{number}: a leakage is not positive")
        charges = values[len(keys) + len(states):]
        if any(value <= 0 for value in charges):
            raise FitError(f"{path}:{number}: a capacitance is not positive")
        capacitance = {pin: (charges[2 * index], charges[2 * index + 1])
                       for index, pin in enumerate(part.cell.inputs)}
        runs.append(Run(Point(row[0], row[1], dvref, seconds, probabilities), tables, power, elapsed, shifts,
                        leakage, capacitance))
    return runs
