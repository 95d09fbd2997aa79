# ----------------------------------------------------------------------
# build.py  Aged netlists and libraries for a set of corners
# ----------------------------------------------------------------------

import csv
import io
import logging
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import aged, bti, kit, logic, netlist, stress, sweep, verilog
from . import characterise, liberty, spice, study

log = logging.getLogger("sidrift")

ROOT  = spice.ROOT
CELLS = ROOT / "cells"


class BuildError(Exception):
    pass


# A cell build that fails in one of these ways leaves its corner out; anything
# else is a fault of the program and stops the build
ERRORS = (characterise.CharacterisationError, spice.SpiceError, study.StudyError, liberty.LibertyError)


@dataclass
class Library:
    cells: dict
    functions: dict
    partial: bool = False

    @classmethod
    def load(cls, mission, names=None):
        """Every cell of the mission, or only the named ones."""
        unknown = [name for name in names or [] if name not in mission.cells]
        if unknown:
            raise BuildError(f"{unknown[0]} is not a cell of {mission.path}")
        chosen = [name for name in mission.cells if names is None or name in names]
        cells = {}
        functions = {}
        for name in chosen:
            cells[name] = netlist.parse(CELLS / f"{name}.spice", expect=name)
            functions[name] = logic.read(CELLS / f"{name}.v")
            ports = set(cells[name].inputs) | set(cells[name].outputs)
            declared = set(functions[name].inputs) | {functions[name].output}
            if ports != declared:
                raise netlist.NetlistError(f"{CELLS / (name + '.spice')}: signal ports {sorted(ports)} differ "
                                           f"from the Verilog model's {sorted(declared)}")
        return cls(cells, functions, len(chosen) < len(mission.cells))


def stress_voltage(device, pair, vgs=None):
    """Supply of the device's own domain, which its body ties to, or the measured stressed |Vgs|."""
    if device.polarity == "p":
        if device.body == "VDDH":
            return stress.stress_voltage(pair.vddh, vgs)
        if device.body == "VDDL":
            return stress.stress_voltage(pair.vddl, vgs)
        raise netlist.NetlistError(f"{device.name}: pMOS body {device.body} is not a supply")
    raise netlist.NetlistError(f"{device.name}: nMOS stress domain is defined with PBTI, not yet")


def pair_stress(mission, pair, library, workers):
    """Vth0, alpha and stress voltage of every aged device of every cell at one pair."""
    aged_devices = {name: [device for device in cell.devices if device.polarity in aged.AGED_POLARITIES]
                    for name, cell in library.cells.items()}
    temperature = mission.ageing_temperature_c
    thresholds = {}

    def sweep_new(keys):
        keys = sorted(set(keys) - set(thresholds), key=lambda key: (key[0].model, key[0].params, key[1]))
        thresholds.update(zip(keys, workers.map(
            [lambda folder, key=key: sweep.threshold(key[0], key[1], temperature, mission, folder)
             for key in keys])))

    def vth0(device, vstress):
        return round(thresholds[(sweep.Flavour.of(device), vstress)], 4)

    # Stress run, with |Vth0| at the rail
    sweep_new((sweep.Flavour.of(device), stress_voltage(device, pair))
              for devices in aged_devices.values() for device in devices)
    names = list(library.cells)
    duties = dict(zip(names, workers.map([
        lambda folder, name=name: stress.alphas(
            library.cells[name], pair, {device.name: vth0(device, stress_voltage(device, pair))
                                        for device in aged_devices[name]},
            mission, folder, CELLS / f"{name}.spice", temperature)
        for name in names])))

    # A stress voltage off the rail gets its own |Vth0| at that |Vds|
    vstress = {(name, device.name): stress_voltage(device, pair, duties[name][device.name].vgs)
               for name, devices in aged_devices.items() for device in devices}
    sweep_new((sweep.Flavour.of(device), vstress[(name, device.name)])
              for name, devices in aged_devices.items() for device in devices)
    result = {}
    for name, devices in aged_devices.items():
        result[name] = []
        for device in devices:
            voltage = vstress[(name, device.name)]
            measured = duties[name][device.name]
            result[name].append(stress.DeviceStress(
                device.name, device.polarity, voltage, vth0(device, voltage),
                kit.oxide_thickness(mission.kit, device.model), measured.alpha, measured.vgs))
    return result


def corner_ages(mission, corner, stresses):
    ages = []
    for entry in stresses:
        shift = bti.shift(entry, corner.time.seconds, mission.ageing_temperature_c,
                          corner=f"{corner.name}", chi=None)
        ages.append(aged.DeviceAge(entry.device, entry.polarity, entry.vstress, entry.vgs, entry.vth0,
                                   entry.alpha, shift))
    return ages


def conditions(mission, corner, edge=None):
    """A corner's conditions, with the pair's input edge unless another is given.

    A mission read without its edge file, as the edge's own generator reads
    it, gives a straight ramp.
    """
    rails = (("VDDL", corner.pair.vddl), ("VDDH", corner.pair.vddh), ("VSS", 0.0))
    if edge is None and mission.edges:
        edge = mission.edge(corner.pair)
    return characterise.Conditions(corner.name, mission.kit, mission.section, mission.temperature_c, rails,
                                   mission.thresholds, edge=edge)


# ----------------------------------------------------------------------
# Corner outputs
# ----------------------------------------------------------------------

def outputs(out, name):
    """What one corner's build writes; the Liberty file comes last, so it marks a whole corner."""
    return [out / "aged" / name,
            out / "results" / "shifts" / f"{name}.csv",
            out / "results" / "study" / f"{name}.csv",
            out / "lib" / f"sidrift_{name}.lib"]


def remove(path):
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink(missing_ok=True)


def write_file(path, text):
    """Write through a temporary file and a rename, so a stop leaves either the old file or the new one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.part")
    temporary.write_text(text)
    os.replace(temporary, path)


def prune(out, mission):
    """Remove the outputs of corners that the configuration no longer holds."""
    names = {corner.name for corner in mission.corners}
    found = [(path, path.name) for path in (out / "aged").glob("*") if path.is_dir()]
    found += [(path, path.stem) for folder in ("shifts", "study")
              for path in (out / "results" / folder).glob("*.csv")]
    found += [(path, path.stem.removeprefix("sidrift_")) for path in (out / "lib").glob("sidrift_*.lib")]
    for path, name in found:
        if name not in names:
            log.info("%s: removed, %s is not a corner of %s", path, name, mission.path)
            remove(path)


def shift_table(mission, corner, ages):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["corner", "cell", "device", "polarity", "vstress_v", "vgs_v", "vth0_v", "alpha", "seconds",
                     "ageing_c", "dvth_v", "extrapolated"])
    for name, cell_ages in ages.items():
        for age in cell_ages:
            measured = "" if age.vgs is None else f"{age.vgs:.4f}"
            writer.writerow([corner.name, name, age.device, age.polarity, f"{age.vstress:.4f}", measured,
                             f"{age.vth0:.4f}", f"{age.alpha:.4f}", f"{corner.time.seconds:.0f}",
                             f"{mission.ageing_temperature_c:g}", f"{age.shift:.7f}",
                             "yes" if mission.extrapolated else "no"])
    return text.getvalue()


def write_corner(mission, corner, library, ages, results, staged, out, origin):
    """Aged netlists, shifts, study figures where computed, and Liberty of one finished corner."""
    name = corner.name
    models = [results[cell][0] for cell in library.cells]
    figures = []
    for cell in library.cells:
        model, power = results[cell]
        if power is None:
            continue
        tau_01, tau_10 = study.tau_prop(model, study.centre(mission.slews_ns),
                                        study.centre(mission.loads_pf[cell]))
        figures.append(study.Figures(cell, name, tau_01, tau_10, power))
    text = liberty.library(f"sidrift_{name}", corner, mission, models, ages, origin, library.partial)

    (out / "aged").mkdir(parents=True, exist_ok=True)
    os.replace(staged, out / "aged" / name)
    write_file(out / "results" / "shifts" / f"{name}.csv", shift_table(mission, corner, ages))
    if figures:
        write_file(out / "results" / "study" / f"{name}.csv", study.table(figures))
    write_file(out / "lib" / f"sidrift_{name}.lib", text)

    # Verilog specify delays come from the first pair's unaged library
    if not library.partial and corner == mission.corners[0] and corner.time.seconds == 0:
        for cell in library.cells:
            source = (CELLS / f"{cell}.v").read_text()
            write_file(out / "verilog" / f"{cell}.v", verilog.with_specify(source, results[cell][0]))
    return figures


# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

def build(mission, corners, out, workers, everything=False, figures=True, cells=None):
    """Aged netlists, method A, study figures and one Liberty file for each corner.

    Every corner is written as soon as its cells finish; a failed cell leaves
    its corner out and the others are still written. Without figures the
    study's power runs are left out, and so is each corner's study table.
    Named cells give a partial build, whose corner outputs hold those cells
    alone and which leaves the Verilog specify files as they are.
    """
    out = Path(out)
    if everything and cells is not None:
        raise BuildError("--cells needs the corners named, since the library of every corner is built whole")
    library = Library.load(mission, cells)
    for note in mission.notes:
        log.warning("%s", note)
    if library.partial:
        log.warning("partial build: the Liberty of %s holds %s only; build without --cells for the whole library",
                    ", ".join(corner.name for corner in corners), ", ".join(library.cells))
    origin = liberty.origin(mission)

    # Shifts of every corner, before anything is removed
    pairs = {corner.pair.name: corner.pair for corner in corners}
    stresses = {name: pair_stress(mission, pair, library, workers) for name, pair in pairs.items()}
    ages = {}
    for corner in corners:
        ages[corner.name] = {}
        for name in library.cells:
            try:
                ages[corner.name][name] = corner_ages(mission, corner, stresses[corner.pair.name][name])
            except bti.ShiftError as error:
                raise bti.ShiftError(f"{name}/{error}") from None

    # Old outputs of the chosen corners go first
    if everything:
        prune(out, mission)
    if not figures:
        log.info("study figures are not computed for %s", ", ".join(corner.name for corner in corners))
    staged = {}
    for corner in corners:
        for path in outputs(out, corner.name):
            remove(path)
        staged[corner.name] = out / "stage" / corner.name
        remove(staged[corner.name])
        staged[corner.name].mkdir(parents=True)
        for name, cell in library.cells.items():
            (staged[corner.name] / f"{name}.spice").write_text(
                aged.netlist(cell, corner, ages[corner.name][name], mission, f"cells/{name}.spice"))

    # Method A and the study's power figure, one job per cell and corner
    keys = [(corner, name) for corner in corners for name in library.cells]

    def job(folder, corner, name):
        cell = library.cells[name]
        path = (staged[corner.name] / f"{name}.spice").resolve()
        model = characterise.characterise(cell, library.functions[name], path, conditions(mission, corner),
                                          mission.slews(name), mission.loads_pf[name], mission.settle_ns, folder)
        if not figures:
            return model, None
        power = study.power(cell, library.functions[name], path, conditions(mission, corner),
                            study.centre(mission.slews_ns), study.centre(mission.loads_pf[name]), folder)
        return model, power

    jobs = [lambda folder, corner=corner, name=name: job(folder, corner, name) for corner, name in keys]
    labels = [f"{name} {corner.name}" for corner, name in keys]
    results = {corner.name: {} for corner in corners}
    failures = []
    try:
        for index, result, error in workers.each(jobs, labels, "cells"):
            corner, name = keys[index]
            if error is not None:
                if not isinstance(error, ERRORS):
                    raise error
                failures.append(f"{name} at {corner.name}: {error}")
                results[corner.name] = None
                continue
            if results[corner.name] is None:
                continue
            results[corner.name][name] = result
            if len(results[corner.name]) == len(library.cells):
                written = write_corner(mission, corner, library, ages[corner.name], results[corner.name],
                                       staged[corner.name], out, origin)
                for entry in written:
                    log.info("%-8s %-9s tau_prop %7.1f ps  power %8.3f uW", corner.name, entry.cell,
                             entry.tau_prop_ns * 1e3, entry.power_uw)
                log.info("%s: %d cells written to %s", corner.name, len(library.cells),
                         out / "lib" / f"sidrift_{corner.name}.lib")
    finally:
        # Netlists of corners that were not written
        for path in staged.values():
            remove(path)
        if not any((out / "stage").iterdir()):
            (out / "stage").rmdir()
    if failures:
        left = ", ".join(corner.name for corner in corners if results[corner.name] is None)
        raise BuildError(f"{len(failures)} of {len(keys)} cell builds failed, corners not written: {left}; "
                         + "; ".join(failures[:3]))
    return {corner.name: results[corner.name] for corner in corners}
