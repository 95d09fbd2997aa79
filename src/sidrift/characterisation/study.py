# ----------------------------------------------------------------------
# study.py  Delay and power figures as the level-shifter study defines them
# ----------------------------------------------------------------------

import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

from . import characterise, readback, spice
from .liberty import Table

WINDOW_NS = 4.0
RISE_AT_NS = 0.5
FALL_AT_NS = 2.5
SETTLED = 0.05


class StudyError(Exception):
    pass


class NotReturnedError(StudyError):
    pass


@dataclass(frozen=True)
class Figures:
    cell: str
    corner: str
    tau_01_ns: float
    tau_10_ns: float
    power_uw: float

    @property
    def tau_prop_ns(self):
        return (self.tau_01_ns + self.tau_10_ns) / 2


def centre(values):
    """The reference point of the study's figures: the centre of the common grid."""
    return values[len(values) // 2]


def tau_prop(model, slew, load):
    """Output rise and fall delay of the first input at the reference point, in ns."""
    arc = model.arcs[model.inputs[0]]
    return tuple(Table(model.slews, model.loads, arc.tables[name]).lookup(slew, load)
                 for name in ("cell_rise", "cell_fall"))


def power(cell, function, netlist_path, conditions, slew_ns, load_pf, folder):
    """Average supply power over one input rise and one fall in the fixed window, in uW."""
    pin = cell.inputs[0]
    side = function.side_states(pin)[0]
    sense = function.sense(pin, side)
    vin = conditions.rail(cell.input_supply)
    vout = conditions.rail(cell.output_supply)
    ramp = slew_ns * conditions.thresholds.ramp_per_slew
    if FALL_AT_NS + ramp >= WINDOW_NS or RISE_AT_NS + ramp >= FALL_AT_NS:
        raise StudyError(f"{cell.name}: a {slew_ns:g} ns slew does not fit the study's window")
    sources = []
    for name in cell.inputs:
        if name == pin:
            sources.append(f"V{name} {name.lower()} 0 PWL(0 0 {RISE_AT_NS}n 0 {RISE_AT_NS + ramp:.6g}n {vin:g} "
                           f"{FALL_AT_NS}n {vin:g} {FALL_AT_NS + ramp:.6g}n 0)")
        else:
            sources.append(f"V{name} {name.lower()} 0 {vin * side[name]:g}")
    supplies = conditions.measured(cell)
    energy = [f"meas tran charge_{supply.lower()} integ i(V{supply}) from=0 to={WINDOW_NS}n" for supply in supplies]
    rising = sense == "positive_unate"
    values = {
        **spice.deck_values(cell, conditions, netlist_path),
        "sources": "\n".join(sources),
        "output": function.output.lower(),
        "load": f"{load_pf * 1e-12:.6e}",
        "step": "1p",
        "window": f"{WINDOW_NS}n",
        "maxstep": f"{characterise.MAXSTEP:.3e}",
        "pin": pin.lower(),
        "input_mid": f"{conditions.thresholds.input * vin:g}",
        "output_mid": f"{conditions.thresholds.output * vout:g}",
        "edge_rise": "rise" if rising else "fall",
        "edge_fall": "fall" if rising else "rise",
        "end_at": f"{WINDOW_NS - 0.001}n",
        "energy": "\n".join(energy),
        "energy_values": " ".join(f"$&charge_{supply.lower()}" for supply in supplies),
    }
    deck = spice.fill(spice.template("study.spice"), values, "study.spice")
    output = spice.run(deck, folder, f"study_{cell.name}_{conditions.corner}")
    words = [row for row in spice.tagged(output, "@@study")]
    where = f"{cell.name} at {conditions.corner}"
    numbers = [characterise._number(word) for word in words[0]] if words else []
    if len(numbers) != 3 + len(supplies) or any(value is None for value in numbers):
        raise StudyError(f"{where}: study figure failed ({words}); ngspice said {spice.errors(output)[:2]}")
    end = numbers[0]
    settled = vout * (0 if rising else 1)
    if abs(end - settled) > SETTLED * vout:
        raise NotReturnedError(f"{where}: output at {end:.3f} V has not returned within the {WINDOW_NS:g} ns "
                               f"window")
    joules = sum(-conditions.rail(supply) * charge for supply, charge in zip(supplies, numbers[3:]))
    return joules / (WINDOW_NS * 1e-9) * 1e6


def table(figures):
    """The figures of one corner as CSV text."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["cell", "corner", "tau_01_ps", "tau_10_ps", "tau_prop_ps", "power_uw"])
    for entry in figures:
        writer.writerow([entry.cell, entry.corner, f"{entry.tau_01_ns * 1e3:.2f}", f"{entry.tau_10_ns * 1e3:.2f}",
                         f"{entry.tau_prop_ns * 1e3:.2f}", f"{entry.power_uw:.4f}"])
    return text.getvalue()


def read_figure(path, cell, column):
    """One figure of one cell in a corner's study table, such as tau_prop_ps or power_uw."""
    path = Path(path)
    try:
        text = readback.text_of(path)
    except readback.ReadbackError as error:
        raise StudyError(str(error)) from None
    found = [row for row in csv.DictReader(io.StringIO(text)) if row.get("cell") == cell]
    if len(found) != 1:
        raise StudyError(f"{path}: no single row for {cell}")
    try:
        value = float(found[0][column])
    except (TypeError, ValueError, KeyError):
        raise StudyError(f"{path}: {column} of {cell} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{path}: {column} of {cell} is not finite")
    return value
