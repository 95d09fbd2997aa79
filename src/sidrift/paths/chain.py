# ----------------------------------------------------------------------
# chain.py  Inverter chain into each shifter and its aged netlists
# ----------------------------------------------------------------------

import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

from .. import aged, config, fit, kit, netlist, stress
from ..characterisation import build, readback

INVERTER    = "sd_inv"
STAGES      = 10
LOAD_INPUTS = 4
SLEW_INDEX  = 2
TOP         = "path_study"

EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}


class PathError(Exception):
    pass


# ----------------------------------------------------------------------
# Path
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    """One cell of a path: its timed pin and output, and the supply that holds each other input."""
    cell: str
    input: str
    output: str
    sense: str
    input_supply: str
    supply: str
    held: tuple = ()


@dataclass(frozen=True)
class Chain:
    """Stages from the path input n0 to its output x, and the cell that loads x, if any.

    With no fan-out one load cell with a bare output loads x. A fan-out of N
    places N load cells on x, each loaded by one more load cell, so that every
    gate on x switches into a load as it does in a netlist.
    """
    name: str
    stages: tuple
    load: Stage = None
    fanout: int = 0

    @property
    def nodes(self):
        return ["n0"] + [f"n{index}" for index in range(1, len(self.stages))] + ["x"]

    @property
    def cells(self):
        return list(dict.fromkeys([stage.cell for stage in self.stages] + ([self.load.cell] if self.load else [])))

    @property
    def title(self):
        if self.load is None:
            return f"{self.stages[0].cell} x{len(self.stages) - 1} into {self.name}"
        if self.fanout:
            return (f"{self.name}, {len(self.stages)} stages driving {self.fanout} {self.load.cell}, each loaded by "
                    f"one more")
        return f"{self.name}, {len(self.stages)} stages loaded by {self.load.cell}"

    @property
    def load_inputs(self):
        """Inputs of the load cell on x."""
        return 0 if self.load is None else max(self.fanout, 1)

    def loads(self, output):
        """(instance suffix, cell stage, input net, output net) of every load cell, the output x named output."""
        if self.load is None:
            return []
        if not self.fanout:
            return [("load", self.load, output, f"{output}_load")]
        found = []
        for index in range(1, self.fanout + 1):
            found.append((f"load{index:02d}", self.load, output, f"{output}_load{index:02d}"))
            found.append((f"next{index:02d}", self.load, f"{output}_load{index:02d}", f"{output}_next{index:02d}"))
        return found

    def edges(self, input_edge):
        """Edge of every node after an input edge."""
        found = [input_edge]
        for stage in self.stages:
            found.append(found[-1] if stage.sense == "positive_unate" else OTHER[found[-1]])
        return found

    def input_edge(self, output_edge):
        """The input edge that gives an output edge."""
        for edge in EDGES:
            if self.edges(edge)[-1] == output_edge:
                return edge
        raise PathError(f"{self.name}: no input edge gives an output {output_edge}")


def stage_of(library, name):
    """The cell timed from its first input, every other input held at its non-controlling level."""
    if name not in library.cells:
        raise PathError(f"the path needs {name} in the library")
    cell = library.cells[name]
    function = library.functions[name]
    if len(cell.outputs) != 1:
        raise PathError(f"{name}: a path stage needs one output")
    pin = cell.inputs[0]
    sides = function.side_states(pin)
    if len(sides) != 1:
        raise PathError(f"{name}: pin {pin} has {len(sides)} sensitising side states; a path stage needs one")
    held = tuple((other, cell.input_supply if level else cell.ground) for other, level in sorted(sides[0].items()))
    return Stage(name, pin, cell.outputs[0], function.sense(pin, sides[0]), cell.input_supply, cell.output_supply,
                 held)


def chain(library, shifter, count=STAGES):
    if INVERTER not in library.cells or shifter not in library.cells:
        raise PathError(f"the path needs {INVERTER} and {shifter} in the library")
    if library.cells[shifter].input_supply == library.cells[shifter].output_supply:
        raise PathError(f"{shifter} is not a level shifter")
    stages = (stage_of(library, INVERTER),) * count + (stage_of(library, shifter),)
    found = Chain(shifter, stages)
    if found.edges("rise")[-1] != "rise":
        raise PathError(f"{shifter}: the path of {count} inverters and the shifter inverts")
    return found


def logic_chain(library, name, pattern, count, fanout=0):
    """count stages of the pattern's cells in turn, all in one domain, loaded by one inverter or by a fan-out of
    inverters, each loaded by one more."""
    if not pattern or count < 1:
        raise PathError(f"path {name}: no stages")
    if isinstance(fanout, bool) or not isinstance(fanout, int) or fanout < 0:
        raise PathError(f"path {name}: fan-out {fanout!r} is not a count")
    stages = tuple(stage_of(library, pattern[index % len(pattern)]) for index in range(count))
    load = stage_of(library, INVERTER)
    domains = {supply for stage in stages + (load,) for supply in (stage.input_supply, stage.supply)}
    if len(domains) != 1:
        raise PathError(f"path {name}: a logic path stays in one domain, not {sorted(domains)}")
    return Chain(name, stages, load, fanout)


def shifters(library):
    return [name for name, cell in library.cells.items() if cell.input_supply != cell.output_supply]


# ----------------------------------------------------------------------
# Aged netlists at any time
# ----------------------------------------------------------------------

def stresses(out, mission, pair, library):
    """Stress of every aged device of the chosen cells at one pair, from the pair's t = 0 shift table.

    The table holds Vstress, |Vth0|, alpha and |Vgs| as method A used them, so
    a shift at any time follows without a stress run.
    """
    try:
        corner = fit.fresh_corner(mission, pair)
    except fit.FitError as error:
        raise PathError(str(error)) from None
    path = Path(out) / "results" / "shifts" / f"{corner}.csv"
    try:
        text = readback.text_of(path)
    except readback.ReadbackError as error:
        raise PathError(str(error)) from None
    found = {name: {} for name in library.cells}
    for number, row in enumerate(csv.DictReader(io.StringIO(text)), start=2):
        name = row.get("cell")
        if name not in found:
            continue
        try:
            device = library.cells[name].device(row["device"])
            vgs = row["vgs_v"].strip()
            entry = stress.DeviceStress(device.name, row["polarity"], float(row["vstress_v"]), float(row["vth0_v"]),
                                        kit.oxide_thickness(mission.kit, device.model), float(row["alpha"]),
                                        float(vgs) if vgs else None)
        except (KeyError, ValueError, TypeError, AttributeError) as error:
            raise PathError(f"{path}:{number}: unreadable row ({error})") from None
        except (netlist.NetlistError, kit.KitError) as error:
            raise PathError(f"{path}:{number}: {error}") from None
        if entry.polarity != device.polarity or not all(math.isfinite(value) for value in
                                                         (entry.vstress, entry.vth0, entry.alpha)):
            raise PathError(f"{path}:{number}: {name}/{device.name} polarity or values do not fit the netlist")
        if device.name in found[name]:
            raise PathError(f"{path}:{number}: {name}/{device.name} appears twice")
        found[name][device.name] = entry
    result = {}
    for name, cell in library.cells.items():
        wanted = [device.name for device in cell.devices if device.polarity in aged.AGED_POLARITIES]
        missing = [device for device in wanted if device not in found[name]]
        if missing:
            raise PathError(f"{path}: no row for {name}/{missing[0]}")
        result[name] = [found[name][device] for device in wanted]
    return result


def corner_of(pair, time):
    return config.Corner(pair, config.MissionTime(time.label, time.seconds))


def aged_texts(mission, pair, time, library, device_stresses):
    """Aged netlist text of every chosen cell at one time."""
    corner = corner_of(pair, time)
    texts = {}
    for name, cell in library.cells.items():
        ages = build.corner_ages(mission, corner, device_stresses[name])
        texts[name] = aged.netlist(cell, corner, ages, mission, f"cells/{name}.spice")
    return texts


def write_netlists(out, mission, pair, time, library, device_stresses, root="path"):
    """Aged netlists of one time for the direct runs; at a mission corner they must be method A's own."""
    folder = Path(out) / root / "aged" / f"{pair.name}_{time.label}"
    texts = aged_texts(mission, pair, time, library, device_stresses)
    if time.mission:
        for name, text in texts.items():
            built = Path(out) / "aged" / f"{pair.name}_{time.label}" / f"{name}.spice"
            if not built.is_file():
                raise PathError(f"{built} missing; build the corner first")
            if built.read_text() != text:
                raise PathError(f"{built}: method A's netlist differs from the one made from the shift table")
    paths = {}
    for name, text in texts.items():
        build.write_file(folder / f"{name}.spice", text)
        paths[name] = (folder / f"{name}.spice").resolve()
    return paths
