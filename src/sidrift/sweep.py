# ----------------------------------------------------------------------
# sweep.py  Constant-current threshold and applied-shift check
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy

from . import aged
from .characterisation import spice
from .netlist import Cell, Device

CURRENT_PER_SQUARE = 100e-9
SWEEP_STEP = 1e-3
SHIFT_TOLERANCE = 1e-3


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Flavour:
    model: str
    params: tuple

    @classmethod
    def of(cls, device):
        return cls(device.model, tuple(sorted(device.params.items())))

    def device(self):
        return Device("XM", "D", "G", "S", "B", self.model, dict(self.params), 0)

    @property
    def label(self):
        values = dict(self.params)
        return f"{self.model} w={values['w']} l={values['l']}"


def constant_current(gate_overdrive, drain_current, target):
    """|Vgs| at which |Id| first reaches the target, interpolated in log(Id)."""
    voltage = numpy.asarray(gate_overdrive, dtype=float)
    current = numpy.abs(numpy.asarray(drain_current, dtype=float))
    if voltage.size < 2 or voltage.size != current.size:
        raise SweepError("sweep has too few points or unequal columns")
    if not numpy.all(numpy.isfinite(current)) or not numpy.all(numpy.diff(voltage) > 0):
        raise SweepError("sweep is not a rising, finite Id-Vg curve")
    above = numpy.nonzero(current >= target)[0]
    if above.size == 0:
        raise SweepError(f"|Id| never reaches {target:.3e} A (largest {current.max():.3e} A)")
    index = above[0]
    if index == 0:
        raise SweepError(f"|Id| is {current[0]:.3e} A at the start, above {target:.3e} A")
    low, high = current[index - 1], current[index]
    if low <= 0:
        raise SweepError("zero current below the crossing")
    share = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
    return float(voltage[index - 1] + share * (voltage[index] - voltage[index - 1]))


def _deck(flavour, shift, vstress, temp, mission, name):
    device = flavour.device()
    cell = Cell("sweep_dut", ["D", "G", "S", "B"], [device], None)
    netlist = "\n".join(aged.subcircuit(cell, {"XM": shift})) + "\n"
    if device.polarity == "p":
        bias = {"vdrain": 0.0, "vsource": vstress, "start": vstress, "stop": 0.0, "step": -SWEEP_STEP}
    else:
        bias = {"vdrain": vstress, "vsource": 0.0, "start": 0.0, "stop": vstress, "step": SWEEP_STEP}
    values = dict(bias, name=name, models=spice.models(mission.kit, mission.section),
                  netlist="sweep_dut.spice", temp=temp, subckt="sweep_dut", output="sweep.dat")
    return netlist, spice.fill(spice.template("sweep.spice"), values, "sweep.spice")


def threshold(flavour, vstress, temp, mission, folder, shift=0.0):
    """|Vth| by constant current at |Vds| = vstress, in volts."""
    name = f"sweep_{flavour.model[-9:]}_{vstress:g}_{shift:g}".replace(".", "p")
    netlist, deck = _deck(flavour, shift, vstress, temp, mission, name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep_dut.spice").write_text(netlist)
    data_path = folder / "sweep.dat"
    data_path.unlink(missing_ok=True)
    output = spice.run(deck, folder, name)
    problems = spice.errors(output)
    if problems or [] not in spice.tagged(output, "@@done"):
        raise SweepError(f"{flavour.label} at {vstress} V: {problems[:1] or 'sweep did not finish'}")
    if not data_path.is_file():
        raise SweepError(f"{flavour.label} at {vstress} V: no sweep data written")
    data = numpy.loadtxt(data_path, ndmin=2)
    gate = data[:, 0]
    overdrive = vstress - gate if flavour.device().polarity == "p" else gate
    order = numpy.argsort(overdrive)
    values = dict(flavour.params)
    target = CURRENT_PER_SQUARE * float(values["w"]) / float(values["l"])
    try:
        return constant_current(overdrive[order], data[order, 1], target)
    except SweepError as error:
        raise SweepError(f"{flavour.label} at {vstress} V: {error}") from None


def shift_passes(measured, applied):
    same_sign = math.copysign(1, measured) == math.copysign(1, applied)
    return same_sign and abs(measured - applied) <= SHIFT_TOLERANCE


def check_shift(flavour, vstress, temp, mission, folder, shift):
    """Measured change of |Vth| with a series source of the given value."""
    fresh = threshold(flavour, vstress, temp, mission, folder)
    shifted = threshold(flavour, vstress, temp, mission, folder, shift=shift)
    measured = shifted - fresh
    return fresh, shifted, measured, shift_passes(measured, shift)
