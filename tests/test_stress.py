# ----------------------------------------------------------------------
# test_stress.py  Stress ratio from simulated duty
# ----------------------------------------------------------------------

import pytest

from sidrift import netlist, stress
from sidrift.characterisation import build, spice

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


@pytest.mark.parametrize("measure", [stress.stress_fraction, stress.stress_mean])
@pytest.mark.parametrize("time, value, start, stop, message", [
    (TIME, VALUE, -1.0, 10.0, "not inside"),
    (TIME, VALUE, 0.0, 10.1, "not inside"),
    (TIME, VALUE, 5.0, 5.0, "not inside"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.0, 1.0, "backwards"),
    ([0.0, 1.0], [0.0, float("nan")], 0.0, 1.0, "not finite"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 1.0, "unequal"),
])
def test_garbled_waveform_fails(measure, time, value, start, stop, message):
    with pytest.raises(stress.StressError, match=message):
        measure(time, value, 0.5, start, stop)


def test_quantise():
    assert stress.quantise(0.50016) == 0.5002
    assert stress.quantise(0.26349) == 0.2635
    assert stress.quantise(1.59786, stress.VGS_RESOLUTION) == 1.5979


# ----------------------------------------------------------------------
# Mean |Vgs| over the stress phase
# ----------------------------------------------------------------------

def test_mean_of_a_trapezoid():
    # Above 0.5 from 4.5 to 9.5: 0.5 * 0.75 + 4 * 1 + 0.5 * 0.75 = 4.75 over 5
    assert stress.stress_mean(TIME, VALUE, 0.5, 0.0, 10.0) == pytest.approx(0.95)
    # Above 0.75 from 4.75 to 9.25: 2 * 0.25 * 0.875 + 4 = 4.4375 over 4.5
    assert stress.stress_mean(TIME, VALUE, 0.75, 0.0, 10.0) == pytest.approx(4.4375 / 4.5)


def test_mean_of_a_stepped_waveform():
    # 1.6 for 2, a slope to 1.2 over 1, 1.2 for 3, then a fall to 0 over 1 that
    # crosses 0.4 two thirds of the way down:
    # (3.2 + 1.4 + 3.6 + (2 / 3) * 0.8) / (20 / 3) = 1.31, where the plain mean over 0..10 is 0.88
    time = [0.0, 2.0, 3.0, 6.0, 7.0, 10.0]
    value = [1.6, 1.6, 1.2, 1.2, 0.0, 0.0]
    assert stress.stress_mean(time, value, 0.4, 0.0, 10.0) == pytest.approx(1.31)
    assert stress.stress_fraction(time, value, 0.4, 0.0, 10.0) == pytest.approx(2.0 / 3.0)
    # Windows over the high plateau and over the low one with its fall
    assert stress.stress_mean(time, value, 0.4, 0.0, 2.0) == pytest.approx(1.6)
    assert stress.stress_mean(time, value, 0.4, 3.0, 10.0) == pytest.approx((3.6 + 0.8 * 2 / 3) / (11 / 3))


def test_mean_of_a_device_never_stressed_is_none():
    assert stress.stress_mean(TIME, VALUE, 1.0, 0.0, 10.0) is None
    assert stress.duty(TIME, VALUE, 1.0, 0.0, 10.0) == stress.Duty(0.0, None)


# ----------------------------------------------------------------------
# Stress voltage: the rail or the measured |Vgs|
# ----------------------------------------------------------------------

@pytest.mark.parametrize("vgs, expected", [
    (1.5901, 1.6),
    (1.5899, 1.5899),
    (1.6099, 1.6),
    (1.6101, 1.6101),
    (1.59, 1.6),
    (1.61, 1.6),
    (None, 1.6),
])
def test_stress_voltage_leaves_the_rail_past_ten_millivolts(vgs, expected):
    assert stress.RAIL_MARGIN == 0.010
    assert stress.stress_voltage(1.6, vgs) == expected


def test_stress_voltage_of_a_device_applies_the_rule_to_its_own_rail(root, mission):
    nor2 = netlist.parse(root / "cells" / "sd_nor2.spice")
    low, high = mission.pairs
    assert build.stress_voltage(nor2.device("XMPB"), low, 1.1652) == 1.1652
    assert build.stress_voltage(nor2.device("XMPB"), low, 1.1901) == 1.2
    assert build.stress_voltage(nor2.device("XMPB"), high, 1.3899) == 1.3899
    assert build.stress_voltage(nor2.device("XMPB"), high, 1.3901) == 1.4
    dsls = netlist.parse(root / "cells" / "sd_dsls.spice")
    assert build.stress_voltage(dsls.device("XMP1"), low, 1.5979) == 1.6


# ----------------------------------------------------------------------
# Stress data as ngspice writes it
# ----------------------------------------------------------------------

def test_waveforms_are_read_in_device_order(root):
    waveforms = stress.read_waveforms(root / "tests" / "cases" / "stress_two_devices.dat", ["XMPA", "XMPB"])
    assert list(waveforms) == ["XMPA", "XMPB"]
    first = stress.duty(*waveforms["XMPA"], 0.5, 0.0, 2e-9)
    second = stress.duty(*waveforms["XMPB"], 0.5, 0.0, 2e-9)
    # XMPA stays above 0.5: mean of 1.175 and 1.125
    assert first == stress.Duty(1.0, 1.15)
    # XMPB falls from 1.2 to 0.3 in 1 ns and crosses 0.5 at 0.7778 ns
    assert second.alpha == pytest.approx(0.7 / 0.9 / 2, abs=1e-4)
    assert second.vgs == pytest.approx(0.85, abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("stress_missing_column.dat", "expected 4 columns"),
    ("stress_garbled.dat", "cannot read"),
    ("stress_absent.dat", "cannot read"),
])
def test_garbled_or_missing_stress_data_fails(root, name, message):
    with pytest.raises(stress.StressError, match=message):
        stress.read_waveforms(root / "tests" / "cases" / name, ["XMPA", "XMPB"])


def test_stress_data_needs_two_rows(root, tmp_path):
    lines = (root / "tests" / "cases" / "stress_two_devices.dat").read_text().splitlines()
    path = tmp_path / "stress.dat"
    for rows, message in ((0, "cannot read"), (1, "two rows or more")):
        path.write_text("".join(line + "\n" for line in lines[:rows]))
        with pytest.raises(stress.StressError, match=message):
            stress.read_waveforms(path, ["XMPA", "XMPB"])
    path.write_text("".join(line + "\n" for line in lines[:2]))
    assert len(stress.read_waveforms(path, ["XMPA", "XMPB"])["XMPB"][0]) == 2


# ----------------------------------------------------------------------
# Stress runs in ngspice
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("sd_inv", {"XMP": (0.5, 1.1993)}),
    ("sd_nand2", {"XMPA": (0.5, 1.1993), "XMPB": (0.5, 1.1996)}),
    # The lower pMOS of the stack: stressed in state A=0,B=0 and while its
    # source node discharges after A rises; 0.2635 and 1.1652 V measured at a
    # 100 ns period. The slow tail of the discharge pulls the mean |Vgs| 35 mV
    # below VDDL, so this device is aged at its measured |Vgs|.
    ("sd_nor2", {"XMPA": (0.5, 1.1993), "XMPB": (0.2635, 1.1652)}),
    ("sd_buf", {"XMP1": (0.5, 1.1993), "XMP2": (0.5, 1.1994)}),
])
def test_alpha_and_vgs_of_every_pmos(root, mission, tmp_path, name, expected):
    cell = netlist.parse(root / "cells" / f"{name}.spice")
    thresholds = {device: 0.4746 for device in expected}
    duties = stress.alphas(cell, mission.pairs[0], thresholds, mission, tmp_path,
                           root / "cells" / f"{name}.spice", mission.ageing_temperature_c)
    assert set(duties) == set(expected)
    for device, (alpha, vgs) in expected.items():
        assert duties[device].alpha == pytest.approx(alpha, abs=0.005), device
        assert duties[device].vgs == pytest.approx(vgs, abs=0.001), device
        on_rail = abs(vgs - 1.2) <= stress.RAIL_MARGIN
        assert build.stress_voltage(cell.device(device), mission.pairs[0], duties[device].vgs) == (
            1.2 if on_rail else duties[device].vgs), device


def test_stress_voltage_follows_the_body(root, mission):
    cell = netlist.parse(root / "cells" / "sd_inv.spice")
    assert build.stress_voltage(cell.device("XMP"), mission.pairs[1]) == 1.4
    with pytest.raises(netlist.NetlistError, match="nMOS stress domain"):
        build.stress_voltage(cell.device("XMN"), mission.pairs[1])


# ----------------------------------------------------------------------
# Stress voltage of sd_dsls MP1 against a second simulation
# ----------------------------------------------------------------------

def test_dsls_mp1_vgs_against_its_source_node(root, mission, tmp_path):
    # MP1's source is vx, behind MPX, not VDDH. The testbench probes vx and A
    # directly at a tenth of the stress run's time step and integrates in ngspice.
    pair = mission.pair("lo")
    assert (pair.vddl, pair.vddh) == (1.2, 1.6)
    temp = mission.ageing_temperature_c
    assert temp == 75
    dsls = netlist.parse(root / "cells" / "sd_dsls.spice")
    threshold = 0.4266
    duties = stress.alphas(dsls, pair, {"XMPX": 0.4477, "XMP1": threshold, "XMP2": threshold}, mission,
                           tmp_path / "stress", root / "cells" / "sd_dsls.spice", temp)

    period = mission.period_ns * 1e-9
    ramp = mission.stress_slew_ns * 1e-9 / 0.6
    stop = mission.stress_periods * period
    start = stop - period
    values = {
        "models": spice.models(mission.kit, mission.section),
        "netlist": root / "cells" / "sd_dsls.spice",
        "temp": temp,
        "vddl": pair.vddl,
        "vddh": pair.vddh,
        "ramp": f"{ramp:.6e}",
        "width": f"{mission.duty * period - ramp:.6e}",
        "period": f"{period:.6e}",
        "step": f"{ramp / 200:.4e}",
        "stop": f"{stop:.6e}",
        "maxstep": f"{ramp / 40:.4e}",
        "vth": threshold,
        "start": f"{start:.6e}",
        "low_from": f"{start + mission.duty * period + 2 * ramp:.6e}",
        "low_to": f"{stop:.6e}",
    }
    deck = spice.fill((root / "tests" / "cases" / "dsls_vx.spice").read_text(), values, "dsls_vx.spice")
    output = spice.run(deck, tmp_path / "second", "dsls_vx")
    assert not spice.errors(output)
    charge, stressed_time, low_vx = (float(word) for word in spice.tagged(output, "@@vx")[0])

    assert duties["XMP1"].vgs == pytest.approx(charge / stressed_time, abs=1e-3)
    assert duties["XMP1"].alpha == pytest.approx(stressed_time / period, abs=5e-4)
    # vx holds VDDH while A is low, so the 2 mV below the rail come from the input edges
    assert low_vx == pytest.approx(pair.vddh, abs=1e-4)
    assert build.stress_voltage(dsls.device("XMP1"), pair, duties["XMP1"].vgs) == pair.vddh


# ----------------------------------------------------------------------
# Workload at any signal probability
# ----------------------------------------------------------------------

def pwl_points(line):
    """Time and level of a PWL source, flattened in pairs."""
    return [float(word) for word in line.split("PWL(")[1].split(")")[0].split()]



def high_time(points, high, start, stop):
    """Time in [start, stop] that a repeated PWL spends above half of high."""
    time, value = points[::2], points[1::2]
    return stress.stress_fraction(time, value, high / 2, start, stop) * (stop - start)


def test_states_run_in_square_wave_order():
    assert stress.states(1) == [(True,), (False,)]
    assert stress.states(2) == [(True, True), (False, True), (True, False), (False, False)]


def test_equal_shares_give_the_square_wave_of_each_input():
    ramp = 0.05e-9 / 0.6
    sources, cycle = stress.workload(["A", "B"], {"A": 0.5, "B": 0.5}, 100e-9, ramp, 1.2)
    assert cycle == pytest.approx(200e-9)
    first, second = (pwl_points(line) for line in sources)
    assert first == pytest.approx([0, 0, ramp, 1.2, 50e-9, 1.2, 50e-9 + ramp, 0, 100e-9, 0,
                                   100e-9 + ramp, 1.2, 150e-9, 1.2, 150e-9 + ramp, 0, 200e-9, 0])
    assert second == pytest.approx([0, 0, ramp, 1.2, 100e-9, 1.2, 100e-9 + ramp, 0, 200e-9, 0])
    assert all(line.endswith(" r=0") for line in sources)


@pytest.mark.parametrize("first, second", [(0.1, 0.7), (0.7, 0.1), (0.9, 0.2)])
def test_unequal_shares_hold_each_state_for_its_probability(first, second):
    ramp = 0.05e-9 / 0.6
    sources, cycle = stress.workload(["A", "B"], {"A": first, "B": second}, 100e-9, ramp, 1.2)
    a, b = (pwl_points(line) for line in sources)
    assert high_time(a, 1.2, 0, cycle) == pytest.approx(first * cycle, rel=1e-6)
    assert high_time(b, 1.2, 0, cycle) == pytest.approx(second * cycle, rel=1e-6)

    # State (A high, B high) first, then (A low, B high): B is high in the first
    # two slots, so A's high time inside B's first high span is the product
    both = high_time(a, 1.2, 0, second * cycle)
    assert both == pytest.approx(first * second * cycle, rel=1e-6)


def test_a_one_input_workload_is_one_period():
    sources, cycle = stress.workload(["A"], {"A": 0.1}, 100e-9, 1e-10, 1.4)
    assert cycle == pytest.approx(100e-9)
    assert pwl_points(sources[0]) == pytest.approx([0, 0, 1e-10, 1.4, 10e-9, 1.4, 10e-9 + 1e-10, 0, 100e-9, 0])


@pytest.mark.parametrize("probabilities, message", [
    ({"A": 0.0, "B": 0.5}, "outside"),
    ({"A": 0.5, "B": 1.0}, "outside"),
    ({"A": 0.001, "B": 0.001}, "shorter than two input ramps"),
])
def test_a_workload_that_cannot_be_drawn_fails(probabilities, message):
    with pytest.raises(stress.StressError, match=message):
        stress.workload(["A", "B"], probabilities, 100e-9, 0.05e-9 / 0.6, 1.2)


def test_unequal_probabilities_age_the_stack_by_the_joint_state(root, mission, tmp_path):
    # The lower NOR2 pMOS is stressed while A and B are both low: 0.9 x 0.3 = 0.27,
    # plus the discharge tail of its source node
    cell = netlist.parse(root / "cells" / "sd_nor2.spice")
    thresholds = {"XMPA": 0.4746, "XMPB": 0.4788}
    duties = stress.alphas(cell, mission.pairs[0], thresholds, mission, tmp_path, root / "cells" / "sd_nor2.spice",
                           mission.ageing_temperature_c, {"A": 0.1, "B": 0.7})
    assert duties["XMPA"].alpha == pytest.approx(0.9, abs=0.002)
    assert 0.27 <= duties["XMPB"].alpha <= 0.29
