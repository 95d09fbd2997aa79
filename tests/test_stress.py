# ----------------------------------------------------------------------
# test_stress.py  Stress ratio from simulated duty
# ----------------------------------------------------------------------

import pytest

from sidrift import build, netlist, stress

# A trapezoid of period 10: low 0..4, rise 4..5, high 5..9, fall 9..10
TIME = [0.0, 4.0, 5.0, 9.0, 10.0]
VALUE = [0.0, 0.0, 1.0, 1.0, 0.0]


def test_fraction_of_a_trapezoid():
    # Above 0.5: from 4.5 to 9.5, half the period
    assert stress.stress_fraction(TIME, VALUE, 0.5, 0.0, 10.0) == pytest.approx(0.5)
    # Above 0.75: from 4.75 to 9.25
    assert stress.stress_fraction(TIME, VALUE, 0.75, 0.0, 10.0) == pytest.approx(0.45)
    # A window of part of the waveform
    assert stress.stress_fraction(TIME, VALUE, 0.5, 4.0, 6.0) == pytest.approx(0.75)


def test_threshold_just_past_the_plateau():
    assert stress.stress_fraction(TIME, VALUE, 0.999, 0.0, 10.0) > 0.39
    assert stress.stress_fraction(TIME, VALUE, 1.0, 0.0, 10.0) == 0.0
    assert stress.stress_fraction(TIME, VALUE, -0.001, 0.0, 10.0) == 1.0


def test_unequal_windows_in_both_orders():
    early = stress.stress_fraction(TIME, VALUE, 0.5, 0.0, 5.0)
    late = stress.stress_fraction(TIME, VALUE, 0.5, 5.0, 10.0)
    assert early == pytest.approx(0.1)
    assert late == pytest.approx(0.9)


@pytest.mark.parametrize("time, value, start, stop, message", [
    (TIME, VALUE, -1.0, 10.0, "not inside"),
    (TIME, VALUE, 0.0, 10.1, "not inside"),
    (TIME, VALUE, 5.0, 5.0, "not inside"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.0, 1.0, "backwards"),
    ([0.0, 1.0], [0.0, float("nan")], 0.0, 1.0, "not finite"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 1.0, "unequal"),
])
def test_garbled_waveform_fails(time, value, start, stop, message):
    with pytest.raises(stress.StressError, match=message):
        stress.stress_fraction(time, value, 0.5, start, stop)


def test_quantise():
    assert stress.quantise(0.50016) == 0.5002
    assert stress.quantise(0.26349) == 0.2635


# ----------------------------------------------------------------------
# Stress runs in ngspice
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("sd_inv", {"XMP": 0.5}),
    ("sd_nand2", {"XMPA": 0.5, "XMPB": 0.5}),
    # The lower pMOS of the stack: stressed in state A=0,B=0 and while its
    # source node discharges after A rises; 0.2635 measured at a 100 ns period
    ("sd_nor2", {"XMPA": 0.5, "XMPB": 0.2635}),
    ("sd_buf", {"XMP1": 0.5, "XMP2": 0.5}),
])
def test_alpha_of_every_pmos(root, mission, tmp_path, name, expected):
    cell = netlist.parse(root / "cells" / f"{name}.spice")
    thresholds = {device: 0.4746 for device in expected}
    alphas = stress.alphas(cell, mission.pairs[0], thresholds, mission, tmp_path,
                           root / "cells" / f"{name}.spice", mission.ageing_temperature_c)
    assert set(alphas) == set(expected)
    for device, value in expected.items():
        assert alphas[device] == pytest.approx(value, abs=0.005), device


def test_stress_voltage_follows_the_body(root, mission):
    cell = netlist.parse(root / "cells" / "sd_inv.spice")
    assert build.stress_voltage(cell.device("XMP"), mission.pairs[1]) == 1.4
    with pytest.raises(netlist.NetlistError, match="nMOS stress domain"):
        build.stress_voltage(cell.device("XMN"), mission.pairs[1])
