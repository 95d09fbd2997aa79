# ----------------------------------------------------------------------
# simulation.py  Method B simulation of one point
# ----------------------------------------------------------------------

import logging
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import aged, bti, config, kit, stress, sweep
from ..characterisation import build, characterise, study
from .settings import TABLES
from .draw import Point, Reference, reference_device

log = logging.getLogger("sidrift")


@dataclass
class Run:
    point: Point
    tables: dict
    power_uw: float
    characterise_s: float
    shifts: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)


class Thresholds:
    """|Vth0| by device flavour and |Vds|, swept once and shared by every worker."""

    def __init__(self, mission):
        self.mission = mission
        self.values = {}
        self.lock = threading.Lock()

    def get(self, device, vstress, folder):
        key = (sweep.Flavour.of(device), round(vstress, 4))
        with self.lock:
            if key in self.values:
                return self.values[key]
        value = round(sweep.threshold(key[0], key[1], self.mission.ageing_temperature_c, self.mission, folder), 4)
        with self.lock:
            self.values[key] = value
        return value


@dataclass
class Part:
    """One cell at one pair, with what its runs need."""
    mission: object
    cell: object
    function: object
    pair: object
    reference: Reference = None
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.cell.name}/{self.pair.name}"


def prepare(mission, library, name, pair, thresholds, folder):
    cell = library.cells[name]
    device = reference_device(cell)
    rail = build.stress_voltage(device, pair)
    vth0 = thresholds.get(device, rail, folder)
    stress_entry = bti.Stress(device.name, "p", rail, vth0, kit.oxide_thickness(mission.kit, device.model), 1.0)
    return Part(mission, cell, library.functions[name], pair, Reference(stress_entry, mission.ageing_temperature_c),
                mission.slews(name), mission.loads_pf[name])


def simulate(part, point, thresholds, folder):
    """Stress run at the point's probabilities, shifts at its age, then method A and the study power."""
    mission, cell, pair = part.mission, part.cell, part.pair
    devices = [device for device in cell.devices if device.polarity in aged.AGED_POLARITIES]
    rails = {device.name: thresholds.get(device, build.stress_voltage(device, pair), folder) for device in devices}
    probabilities = dict(zip(cell.inputs, point.probabilities))
    duties = stress.alphas(cell, pair, rails, mission, folder, build.CELLS / f"{cell.name}.spice",
                           mission.ageing_temperature_c, probabilities)
    ages = []
    for device in devices:
        measured = duties[device.name]
        vstress = build.stress_voltage(device, pair, measured.vgs)
        entry = stress.DeviceStress(device.name, device.polarity, vstress, thresholds.get(device, vstress, folder),
                                    kit.oxide_thickness(mission.kit, device.model), measured.alpha, measured.vgs)
        try:
            value = bti.shift(entry, point.seconds, mission.ageing_temperature_c, corner=point.label)
        except bti.ShiftError as error:
            raise bti.ShiftError(f"{part.name}/{error}") from None
        ages.append(aged.DeviceAge(device.name, device.polarity, vstress, measured.vgs, entry.vth0, measured.alpha,
                                   value))
    corner = config.Corner(pair, config.MissionTime(point.label, point.seconds))
    path = (Path(folder) / f"{cell.name}_{pair.name}_{point.label}.spice").resolve()
    path.write_text(aged.netlist(cell, corner, ages, mission, f"cells/{cell.name}.spice"))
    conditions = build.conditions(mission, corner)
    start = time.perf_counter()
    model = characterise.characterise(cell, part.function, path, conditions, part.slews, part.loads,
                                      mission.settle_ns, folder)
    elapsed = time.perf_counter() - start
    # A sample so aged that the output has not returned within the study's
    # fixed window has no study power; it still trains the tables
    try:
        power = study.power(cell, part.function, path, conditions, study.centre(mission.slews_ns),
                            study.centre(part.loads), folder)
    except study.NotReturnedError as error:
        log.warning("%s: no study power, %s", part.name, error)
        power = None
    tables = {(pin, table): numpy.array(arc.tables[table]) for pin, arc in model.arcs.items() for table in TABLES}
    return Run(point, tables, power, elapsed, {entry.device: entry.shift for entry in ages}, dict(model.leakage),
               dict(model.capacitance))
