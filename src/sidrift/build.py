# ----------------------------------------------------------------------
# build.py  Aged netlists and libraries for a set of corners
# ----------------------------------------------------------------------

import csv
import logging
from dataclasses import dataclass
from pathlib import Path

from . import aged, bti, characterise, kit, liberty, logic, netlist, spice, stress, sweep, verilog

log = logging.getLogger("sidrift")

ROOT = spice.ROOT
CELLS = ROOT / "cells"


@dataclass
class Library:
    cells: dict
    functions: dict

    @classmethod
    def load(cls, mission):
        cells = {}
        functions = {}
        for name in mission.cells:
            cells[name] = netlist.parse(CELLS / f"{name}.spice", expect=name)
            functions[name] = logic.read(CELLS / f"{name}.v")
            ports = set(cells[name].inputs) | set(cells[name].outputs)
            declared = set(functions[name].inputs) | {functions[name].output}
            if ports != declared:
                raise netlist.NetlistError(f"{CELLS / (name + '.spice')}: signal ports {sorted(ports)} differ "
                                           f"from the Verilog model's {sorted(declared)}")
        return cls(cells, functions)


def stress_voltage(device, pair):
    """Supply of the device's own domain; a pMOS body ties to it."""
    if device.polarity == "p":
        if device.body == "VDDH":
            return pair.vddh
        if device.body == "VDDL":
            return pair.vddl
        raise netlist.NetlistError(f"{device.name}: pMOS body {device.body} is not a supply")
    raise netlist.NetlistError(f"{device.name}: nMOS stress domain is defined with PBTI, not yet")


def pair_stress(mission, pair, library, workers):
    """Vth0 and alpha of every aged device of every cell at one pair."""
    aged_devices = {name: [device for device in cell.devices if device.polarity in aged.AGED_POLARITIES]
                    for name, cell in library.cells.items()}
    keys = sorted({(sweep.Flavour.of(device), stress_voltage(device, pair))
                   for devices in aged_devices.values() for device in devices},
                  key=lambda key: (key[0].model, key[0].params, key[1]))
    temperature = mission.ageing_temperature_c
    thresholds = dict(zip(keys, workers.map(
        [lambda folder, key=key: sweep.threshold(key[0], key[1], temperature, mission, folder) for key in keys])))

    device_thresholds = {}
    for name, devices in aged_devices.items():
        device_thresholds[name] = {device.name: round(thresholds[(sweep.Flavour.of(device),
                                                                 stress_voltage(device, pair))], 4)
                                   for device in devices}
    names = list(library.cells)
    alphas = workers.map([
        lambda folder, name=name: stress.alphas(library.cells[name], pair, device_thresholds[name], mission,
                                                folder, CELLS / f"{name}.spice", temperature)
        for name in names])
    result = {}
    for name, cell_alphas in zip(names, alphas):
        cell = library.cells[name]
        result[name] = [bti.Stress(device.name, device.polarity, stress_voltage(device, pair),
                                   device_thresholds[name][device.name],
                                   kit.oxide_thickness(mission.kit, device.model), cell_alphas[device.name])
                        for device in aged_devices[name]]
    return result


def corner_ages(mission, corner, stresses):
    ages = []
    for entry in stresses:
        shift = bti.shift(entry, corner.time.seconds, mission.ageing_temperature_c,
                          corner=f"{corner.name}", chi=None)
        ages.append(aged.DeviceAge(entry.device, entry.polarity, entry.vstress, entry.vth0, entry.alpha, shift))
    return ages


def write_aged(mission, corner, library, stresses, out):
    """Aged netlists of one corner; returns each cell's ages and file."""
    folder = out / "aged" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for name, cell in library.cells.items():
        try:
            ages = corner_ages(mission, corner, stresses[name])
        except bti.ShiftError as error:
            raise bti.ShiftError(f"{name}/{error}") from None
        path = folder / f"{name}.spice"
        path.write_text(aged.netlist(cell, corner, ages, mission, f"cells/{name}.spice"))
        written[name] = (ages, path)
    return written


def conditions(mission, corner):
    return characterise.Conditions(corner.name, mission.kit, mission.section, mission.temperature_c,
                                   corner.pair.vddl, corner.pair.vddh)


def write_results(mission, corner, written, out):
    folder = out / "results" / "shifts"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{corner.name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "device", "polarity", "vstress_v", "vth0_v", "alpha", "seconds",
                         "ageing_c", "dvth_v", "extrapolated"])
        for name, (ages, _) in written.items():
            for age in ages:
                writer.writerow([corner.name, name, age.device, age.polarity, f"{age.vstress:g}",
                                 f"{age.vth0:.4f}", f"{age.alpha:.4f}", f"{corner.time.seconds:.0f}",
                                 f"{mission.ageing_temperature_c:g}", f"{age.shift:.7f}",
                                 "yes" if mission.extrapolated else "no"])


def build(mission, corners, out, workers):
    """Aged netlists, method A and one Liberty file for each corner."""
    out = Path(out)
    library = Library.load(mission)
    for note in mission.notes:
        log.warning("%s", note)

    pairs = {corner.pair.name: corner.pair for corner in corners}
    stresses = {name: pair_stress(mission, pair, library, workers) for name, pair in pairs.items()}

    written = {corner.name: write_aged(mission, corner, library, stresses[corner.pair.name], out)
               for corner in corners}
    jobs = []
    keys = []
    for corner in corners:
        for name, cell in library.cells.items():
            path = written[corner.name][name][1]
            keys.append((corner.name, name))
            jobs.append(lambda folder, corner=corner, name=name, cell=cell, path=path: characterise.characterise(
                cell, library.functions[name], path.resolve(), conditions(mission, corner), mission.slews(name),
                mission.loads_pf[name], mission.settle_ns, folder))
    models = dict(zip(keys, workers.map(jobs)))

    lib_folder = out / "lib"
    lib_folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        name = f"sidrift_{corner.name}"
        cell_models = [models[(corner.name, cell)] for cell in library.cells]
        ages = {cell: written[corner.name][cell][0] for cell in library.cells}
        (lib_folder / f"{name}.lib").write_text(liberty.library(name, corner, mission, cell_models, ages))
        write_results(mission, corner, written[corner.name], out)
        log.info("%s: %d cells written", corner.name, len(cell_models))

    # Verilog specify delays come from the first pair's unaged library
    reference = mission.corners[0]
    if reference in corners and reference.time.seconds == 0:
        folder = out / "verilog"
        folder.mkdir(parents=True, exist_ok=True)
        for name in library.cells:
            source = (CELLS / f"{name}.v").read_text()
            (folder / f"{name}.v").write_text(verilog.with_specify(source, models[(reference.name, name)]))
    return models
