# ----------------------------------------------------------------------
# test_sweep.py  Constant-current threshold and applied-shift check
# ----------------------------------------------------------------------

import math
import re
import subprocess

import numpy
import pytest

from sidrift import sweep
from sidrift.characterisation import spice
from sidrift.netlist import Device

PFET = sweep.Flavour.of(Device("XM", "D", "G", "S", "B", "sky130_fd_pr__pfet_01v8",
                               {"w": "1.2", "l": "0.15", "ad": "0.348", "as": "0.348", "pd": "2.98",
                                "ps": "2.98"}, 0))
NFET = sweep.Flavour.of(Device("XM", "D", "G", "S", "B", "sky130_fd_pr__nfet_01v8",
                               {"w": "0.42", "l": "0.15", "ad": "0.1218", "as": "0.1218", "pd": "1.42",
                                "ps": "1.42"}, 0))


# ----------------------------------------------------------------------
# Crossing finder
# ----------------------------------------------------------------------

def test_crossing_of_an_exponential_curve():
    # |Id| = 1e-9 * 10^(V / 0.1): 1e-7 A is reached at V = 0.2 exactly
    voltage = numpy.arange(0.0, 0.5, 0.01)
    current = 1e-9 * 10 ** (voltage / 0.1)
    assert sweep.constant_current(voltage, current, 1e-7) == pytest.approx(0.2, abs=1e-9)
    assert sweep.constant_current(voltage, -current, 3e-7) == pytest.approx(0.1 * math.log10(300), abs=1e-9)


def test_target_just_above_the_largest_current_fails():
    voltage = numpy.array([0.0, 0.1, 0.2])
    current = numpy.array([1e-9, 1e-8, 1e-7])
    assert sweep.constant_current(voltage, current, 1e-7) == pytest.approx(0.2)
    with pytest.raises(sweep.SweepError, match="never reaches"):
        sweep.constant_current(voltage, current, 1.0001e-7)


def test_current_above_target_at_the_start_fails():
    with pytest.raises(sweep.SweepError, match="at the start"):
        sweep.constant_current([0.0, 0.1], [2e-7, 3e-7], 1e-7)


def test_zero_current_just_below_the_crossing_fails():
    with pytest.raises(sweep.SweepError, match="^zero current below the crossing$"):
        sweep.constant_current([0.0, 0.1, 0.2], [0.0, 0.0, 1e-7], 1e-9)
    with pytest.raises(sweep.SweepError, match="^zero current below the crossing$"):
        sweep.constant_current([0.0, 0.1, 0.2], [1e-12, -0.0, -1e-7], 1e-9)


def test_zero_current_two_points_below_the_crossing_passes():
    # From 1e-12 A at 0.1 V to 1e-7 A at 0.2 V, 1e-9 A lies 3/5 of the way up in log(Id)
    assert sweep.constant_current([0.0, 0.1, 0.2], [0.0, 1e-12, 1e-7], 1e-9) == pytest.approx(0.16, abs=1e-12)


@pytest.mark.parametrize("voltage, current", [
    ([0.0, 0.1, 0.2], [1e-9, float("nan"), 1e-7]),
    ([0.0, 0.2, 0.1], [1e-9, 1e-8, 1e-7]),
    ([0.0, 0.1], [1e-9, 1e-8, 1e-7]),
    ([0.0], [1e-9]),
])
def test_garbled_sweep_fails(voltage, current):
    with pytest.raises(sweep.SweepError):
        sweep.constant_current(voltage, current, 5e-9)


# ----------------------------------------------------------------------
# Device sweeps in ngspice
# ----------------------------------------------------------------------

@pytest.mark.parametrize("flavour", [PFET, NFET], ids=["pfet", "nfet"])
def test_applied_shift_is_measured_within_a_millivolt(mission, tmp_path, flavour):
    fresh, shifted, measured, passed = sweep.check_shift(flavour, 1.2, 75.0, mission, tmp_path, 0.1)
    assert passed
    assert measured == pytest.approx(0.1, abs=1e-3)
    assert shifted > fresh


def test_shift_check_limits():
    assert sweep.shift_passes(0.1009, 0.1)
    assert not sweep.shift_passes(0.1011, 0.1)
    assert not sweep.shift_passes(0.0989, 0.1)
    assert not sweep.shift_passes(-0.1, 0.1)
    assert not sweep.shift_passes(0.1, -0.1)


def test_threshold_against_a_second_simulation(mission, tmp_path):
    # A separate deck finds |Vgs| at 100 nA x W/L with ngspice's own measure,
    # on a linear current scale instead of the product's log interpolation.
    threshold = sweep.threshold(PFET, 1.8, 25.0, mission, tmp_path / "product")
    folder = tmp_path / "second"
    folder.mkdir()
    target = 100e-9 * 1.2 / 0.15
    deck = "\n".join([
        "* second threshold deck",
        spice.models(mission.kit, mission.section),
        ".temp 25",
        "XM 0 g s s sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98",
        "VS s 0 1.8",
        "VG g 0 1.8",
        ".control",
        "dc VG 1.8 0 -0.0005",
        f"meas dc vgate find v(g) when i(VS)={-target:.6e}",
        'echo "@@vgate $&vgate"',
        ".endc",
        ".end",
    ])
    output = spice.run(deck, folder, "second")
    words = spice.tagged(output, "@@vgate")
    assert words and len(words[0]) == 1, output[-2000:]
    second = 1.8 - float(words[0][0])
    assert threshold == pytest.approx(second, abs=1e-3)
    # The pfet_01v8's threshold at |Vds| = 1.8 V and 25 C
    assert threshold == pytest.approx(0.527, abs=0.01)
