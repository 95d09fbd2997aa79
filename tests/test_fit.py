# ----------------------------------------------------------------------
# test_fit.py  Method B: draw, fit, stored runs and scoring
# ----------------------------------------------------------------------

import dataclasses
import itertools
import math

import numpy
import pytest

from sidrift import bti, fit, netlist
from sidrift.characterisation import build

SLEWS = [0.1, 0.2]
LOADS = [0.001, 0.002]

# The lo pair's sd_inv pull-up stressed at DC: 0.4746 V |Vth0| at 1.2 V
REFERENCE = fit.Reference(bti.Stress("XMP", "p", 1.2, 0.4746, 4.23e-9, 1.0), 75.0)


@pytest.fixture
def settings(root, mission):
    return fit.load(root / "config" / "fit.toml", mission)


@pytest.fixture
def limits(root):
    return fit.bounds(root / "config" / "bounds.toml")


def part_of(root, mission, name="sd_inv", slews=SLEWS, loads=LOADS):
    cell = netlist.parse(root / "cells" / f"{name}.spice")
    return fit.Part(mission, cell, None, mission.pairs[0], REFERENCE, list(slews), list(loads))


def table(first):
    """A 2 x 2 table whose corners all differ."""
    return numpy.array([[first, first + 0.001], [first + 0.002, first + 0.003]])


# ----------------------------------------------------------------------
# Configuration and bounds
# ----------------------------------------------------------------------

def test_the_configuration_and_the_specification_bounds_load(settings, limits):
    assert settings.degree >= 1 and settings.samples >= 1
    # The path gate's cells, and the two-input cell whose power change sets the logic bound
    assert set(settings.ci_cells) >= {"sd_inv", "sd_nor2", "sd_lhstd"}
    # Unequal probabilities away from 0.5, and every corner of the accepted box
    first, last = settings.probability
    assert {(0.1,), (0.9,), (first,), (last,)} <= set(settings.held_out[1])
    assert {(0.1, 0.9), (0.9, 0.1), (0.2, 0.3)} <= set(settings.held_out[2])
    assert set(itertools.product((first, last), repeat=2)) <= set(settings.held_out[2])
    assert settings.design_levels[0] == 0.0 and settings.design_levels[-1] == 1.0 and len(settings.design_levels) >= 3
    assert (limits.delay_pct, limits.delay_ps) == (5.0, 2.0)
    assert limits.power_uw == {"logic": 0.015, "shifter": 0.14}


@pytest.mark.parametrize("old, new, message", [
    ("degree       = 3", "degree       = 0", "at least 1"),
    ("degree       = 3", "degree       = 2.5", "integer"),
    ("ratio_degree = 2", "ratio_degree = 0", "at least 1"),
    ("components   = 2", "components   = -1", "may not be negative"),
    ("samples      = 8", "samples      = -1", "may not be negative"),
    ("coordinate_degree = {one = 1, two = 2}", "coordinate_degree = {one = 1}", "must give one and two"),
    ("coordinate_degree = {one = 1, two = 2}", "coordinate_degree = {one = 0, two = 2}", "at least 1"),
    ("coordinate_degree = {one = 1, two = 2}", "coordinate_degree = {one = 1, two = 1.5}", "integer"),
    ("components   = 2", "", "components is missing"),
    ("probability  = [0.05, 0.95]", "probability  = [0.05, 1.0]", "inside"),
    ("span         = [0.5, 1.1]", "span         = [1.1, 0.5]", "rising"),
    ("one   = [[0.1], [0.9], [0.05], [0.95]]", "one   = [[0.1, 0.2]]", "must hold 1"),
    ("two   = [[0.1, 0.9], [0.9, 0.1],", "two   = [[0.1, 1.9], [0.9, 0.1],", "outside"),
    ("design_levels = [0.0, 0.68, 1.0]", "design_levels = [1.0, 0.68, 0.0]", "rising places"),
    ("design_levels = [0.0, 0.68, 1.0]", "design_levels = [0.0, 0.68, 1.01]", "rising places"),
    ("design_levels = [0.0, 0.68, 1.0]", "design_levels = []", "rising places"),
    ("design_levels = [0.0, 0.68, 1.0]", "design_levels = [0.0, 0.68, 0.9]", "both ends of the span"),
    ("design_levels = [0.0, 0.68, 1.0]", "design_levels = [0.1, 0.68, 1.0]", "both ends of the span"),
    ("design_levels = [0.0, 0.68, 1.0]", "", "design_levels must be"),
    ("check_levels = [0.4, 0.9]", "check_levels = [0.4, \"high\"]", "rising places"),
    ("[study]", "[checks]", "checks"),
    ('cells = ["sd_inv", "sd_nor2", "sd_lhstd"]', 'cells = ["sd_nokit"]', "must be cells"),
    ("[left_out]", '[left_out]\n"sd_inv" = "no pair"', "CELL/PAIR"),
    ("seed         = 20261220", "seed         = 20261220\nwindow = 3", "unknown key"),
    ("seed         = 20261220", "", "seed is missing"),
])
def test_a_garbled_configuration_fails(root, mission, tmp_path, old, new, message):
    text = (root / "config" / "fit.toml").read_text()
    assert old in text
    path = tmp_path / "fit.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(fit.FitError, match=message):
        fit.load(path, mission)


def test_missing_or_garbled_bounds_fail(root, tmp_path):
    text = (root / "config" / "bounds.toml").read_text()
    with pytest.raises(fit.FitError, match="no such file"):
        fit.bounds(tmp_path / "absent.toml")
    path = tmp_path / "bounds.toml"
    path.write_text(text.replace("shifter = 0.14", ""))
    with pytest.raises(fit.FitError, match="logic and shifter"):
        fit.bounds(path)
    path.write_text(text.replace("delay_ps  = 2.0", "delay_ps  = -2.0"))
    with pytest.raises(fit.FitError, match="positive"):
        fit.bounds(path)


# ----------------------------------------------------------------------
# Bounds and the worst entry
# ----------------------------------------------------------------------

def entry(predicted, reference, bound=None, kind="delay", label="lo_1y"):
    bound = fit.Bounds(5.0, 2.0, {}).timing(reference) if bound is None else bound
    return fit.Entry("sd_inv/lo", label, kind, "cell_rise", "A", 0.1, 0.001, predicted, reference, bound)


@pytest.mark.parametrize("predicted, inside", [
    (0.1051, False), (0.1049, True), (0.0949, False), (0.0951, True),
])
def test_five_percent_bound_either_way(predicted, inside):
    # 100 ps: 5 % is 5 ps, above the 2 ps floor
    assert (entry(predicted, 0.100).share <= 1.0) is inside


@pytest.mark.parametrize("predicted, inside", [
    (0.02201, False), (0.02199, True), (0.01799, False), (0.01801, True),
])
def test_two_picosecond_floor_either_way(predicted, inside):
    # 20 ps: 5 % is 1 ps, so the 2 ps floor holds
    assert (entry(predicted, 0.020).share <= 1.0) is inside


def test_the_floor_holds_for_a_negative_entry():
    assert fit.Bounds(5.0, 2.0, {}).timing(-0.1268) == pytest.approx(0.1268 * 0.05)
    assert fit.Bounds(5.0, 2.0, {}).timing(-0.010) == pytest.approx(0.002)


def test_worst_picks_the_largest_share_in_either_order():
    small, large = entry(0.101, 0.100), entry(0.104, 0.100)
    assert fit.worst([small, large]) is large
    assert fit.worst([large, small]) is large
    low, high = entry(0.097, 0.100), entry(0.0961, 0.100)
    assert fit.worst([low, high]) is high
    assert fit.worst([high, low]) is high
    first, second = entry(0.103, 0.100), entry(0.103, 0.100, label="lo_2y")
    assert fit.worst([first, second]) is first
    assert fit.worst([second, first]) is second
    with pytest.raises(fit.FitError, match="no entry"):
        fit.worst([])


def test_worst_leakage_takes_the_larger_factor_either_way_and_order():
    # 3.0 against 2.0 is a factor of 1.5 above; 2.0 against 3.2 is 1.6 below
    above = fit.Leakage("lo_1y", "A", 3.0, 2.0)
    below = fit.Leakage("lo_10y", "!A", 2.0, 3.2)
    assert above.factor == pytest.approx(1.5) and below.factor == pytest.approx(1.6)
    assert fit.worst_leakage([above, below]) is below
    assert fit.worst_leakage([below, above]) is below
    with pytest.raises(fit.FitError, match="no leakage"):
        fit.worst_leakage([])


def test_worst_capacitance_takes_the_larger_error_either_way_and_order():
    # 1.62 against 1.60 fF is 1.25 % above; 1.57 against 1.60 fF is 1.875 % below
    above = fit.Capacitance("lo_1y", "A", "rise", 0.00162, 0.0016)
    below = fit.Capacitance("lo_10y", "B", "fall", 0.00157, 0.0016)
    assert above.error_pct == pytest.approx(1.25) and below.error_pct == pytest.approx(-1.875)
    assert fit.worst_capacitance([above, below]) is below
    assert fit.worst_capacitance([below, above]) is below
    with pytest.raises(fit.FitError, match="no capacitance"):
        fit.worst_capacitance([])


def test_capacitance_is_compared_pin_by_pin_and_edge_by_edge():
    predicted = {"B": (0.0017, 0.0014), "A": (0.0016, 0.0015)}
    reference = {"A": (0.0015, 0.0016), "B": (0.0017, 0.0016)}
    found = fit.compare_capacitance("lo_10y", predicted, reference)
    assert [(entry.pin, entry.edge, entry.predicted, entry.reference) for entry in found] == [
        ("A", "rise", 0.0016, 0.0015), ("A", "fall", 0.0015, 0.0016),
        ("B", "rise", 0.0017, 0.0017), ("B", "fall", 0.0014, 0.0016)]
    assert fit.worst_capacitance(found).error_pct == pytest.approx(-12.5)


def test_the_largest_power_change_keeps_its_sign_in_either_order():
    assert fit.largest_change([0.01, -0.02, 0.015]) == -0.02
    assert fit.largest_change([0.015, -0.02, 0.01]) == -0.02
    assert fit.largest_change([-0.01, 0.03]) == 0.03
    assert fit.largest_change([0.03, -0.01]) == 0.03
    assert fit.largest_change([0.02, -0.02]) == 0.02
    with pytest.raises(fit.FitError, match="no power change"):
        fit.largest_change([])


def test_error_figure_against_a_hand_calculation(root, mission, limits):
    part = part_of(root, mission)
    reference = {("A", name): table(0.1 * (index + 1)) for index, name in enumerate(fit.TABLES)}
    predicted = {key: values.copy() for key, values in reference.items()}
    # cell_fall at slew 0.2 ns, load 0.001 pF: 0.202 ns against 0.209 ns
    predicted[("A", "cell_fall")][1, 0] = 0.209
    found = fit.compare(part, "lo_10y", predicted, reference, 2.80, 2.77, limits)
    top = fit.worst([item for item in found if item.kind == "delay"])
    # error 7 ps; bound max(5 % of 202 ps, 2 ps) = 10.1 ps; share 0.6931
    assert (top.table, top.slew, top.load) == ("cell_fall", 0.2, 0.001)
    assert top.error * 1e3 == pytest.approx(7.0)
    assert top.bound * 1e3 == pytest.approx(10.1)
    assert top.share == pytest.approx(0.693069, rel=1e-5)
    power = [item for item in found if item.kind == "power"][0]
    # logic class: 0.03 uW against the 0.015 uW bound
    assert power.error == pytest.approx(0.03) and power.share == pytest.approx(2.0)


def test_shifters_take_the_shifter_power_bound(root, mission, limits):
    part = part_of(root, mission, "sd_lhstd")
    assert fit.cell_class(part.cell) == "shifter"
    assert fit.cell_class(part_of(root, mission, "sd_nor2").cell) == "logic"
    found = fit.compare(part, "lo_1y", {}, {}, 27.1, 27.0, limits)
    assert found[-1].bound == 0.14


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def test_every_term_carries_dvref():
    rows = fit.features([0.0, 0.0], [(0.1, 0.9), (0.7, 0.2)], 3, 0.2)
    assert rows.shape == (2, 9)
    assert not rows.any()
    # x = 0.5 and coordinate 0.4: x, x z, x ** 2, x ** 2 z
    assert fit.features([0.1], [(0.4,)], 2, 0.2).tolist() == [[0.5, 0.2, 0.25, 0.1]]
    assert fit.features([0.1], numpy.zeros((1, 0)), 1, 0.2).tolist() == [[0.5]]
    rows = fit.features([0.0, 0.0], [(0.1, 0.9), (0.7, 0.2)], 3, 0.2, 2)
    assert rows.shape == (2, fit.terms(3, 2, 2)) and not rows.any()


def test_products_of_the_coordinates_against_a_hand_calculation():
    # x = 0.5, z1 = 0.4 and z2 = -0.2 at order 2: x (1, z1, z2), then x ** 2 and x ** 3 each times
    # (1, z1, z2, z1 z1, z1 z2, z2 z2); no x z1 z1, whose order in the shifts would exceed that of x
    row = fit.features([0.1], [(0.4, -0.2)], 3, 0.2, 2)[0]
    products = [1, 0.4, -0.2, 0.16, -0.08, 0.04]
    expected = [0.5, 0.2, -0.1] + [0.25 * value for value in products] + [0.125 * value for value in products]
    assert row.tolist() == pytest.approx(expected, rel=1e-12)
    assert fit.terms(3, 2, 2) == 15 and fit.terms(3, 2, 1) == 9 and fit.terms(2, 1, 5) == 5
    # Order 1 is the basis x ** k times (1, z1, z2)
    assert fit.features([0.1], [(0.4, -0.2)], 2, 0.2, 1)[0].tolist() == pytest.approx([0.5, 0.2, -0.1, 0.25, 0.1,
                                                                                          -0.05], rel=1e-12)


def test_a_surface_quadratic_in_the_shifts_is_recovered_only_at_order_2(root, mission):
    # Two devices whose change goes as the product of their shifts: order 1 cannot follow it
    part = part_of(root, mission, "sd_nand2")
    fresh = {(pin, name): table(0.1 * (index + 1)) for pin in ("A", "B")
             for index, name in enumerate(fit.TABLES)}
    runs = []
    rng = numpy.random.default_rng(3)
    for index in range(30):
        dvref, first, second = 0.02 + 0.2 * rng.random(), 0.05 + 0.9 * rng.random(), 0.05 + 0.9 * rng.random()
        shifts = {"XMPA": dvref * (1 - first) ** bti.EXPONENT, "XMPB": dvref * (1 - second) ** bti.EXPONENT}
        change = 40 * shifts["XMPA"] * shifts["XMPB"]
        tables = {key: values + change for key, values in fresh.items()}
        runs.append(fit.Run(fit.Point("train", f"train{index:02d}", dvref, 0.0, (first, second)), tables, 2.7,
                            1.0, shifts, {"!A&!B": 0.01, "!A&B": 0.02, "A&!B": 0.03, "A&B": 60.0},
                            {"A": (0.0018 - change, 0.0015), "B": (0.0017, 0.0016 - change)}))
    leakage = {"!A&!B": 0.01, "!A&B": 0.02, "A&!B": 0.03, "A&B": 60.0}
    point = (0.2, 0.85)
    change = 40 * (0.15 * 0.8 ** bti.EXPONENT) * (0.15 * 0.15 ** bti.EXPONENT)
    errors = {}
    for order in (1, 2):
        model = fit.train(part, runs, fresh, 2.7, leakage, {"A": (0.0018, 0.0015), "B": (0.0017, 0.0016)}, 2, 0.25,
                          2, 1, order)
        tables, _ = fit.evaluate(model, fresh, 2.7, 0.15, point)
        errors[order] = abs(tables[("A", "cell_rise")][0, 0] - fresh[("A", "cell_rise")][0, 0] - change)
    assert errors[2] < 1e-9 < 1e-4 < errors[1]


def inverter_ratio(probability):
    """The pull-up's stress ratio when its alpha is 1 - p at the reference's own stress voltage."""
    return (1 - probability) ** bti.EXPONENT


# Fresh leakage in nW; the synthetic runs' leakage of state A falls as
# exp(-20 change), and that of !A stays
LEAKAGE = {"!A": 0.02, "A": 80.0}

# Fresh rise and fall capacitance in pF; the synthetic runs' rise falls by
# 0.002 change and their fall by 0.001 change
CAPACITANCE = {"A": (0.0018, 0.0015)}


def synthetic_runs(part, fresh, count, rule):
    runs = []
    rng = numpy.random.default_rng(7)
    for index in range(count):
        dvref, probability = 0.02 + 0.2 * rng.random(), 0.05 + 0.9 * rng.random()
        change = rule(dvref, inverter_ratio(probability))
        tables = {key: values + change * (1 + offset) for offset, (key, values) in enumerate(sorted(fresh.items()))}
        runs.append(fit.Run(fit.Point("train", f"train{index:02d}", dvref, 0.0, (probability,)), tables,
                            2.7 + 10 * change, 1.0, {"XMP": dvref * inverter_ratio(probability)},
                            {"!A": 0.02, "A": 80.0 * math.exp(-20 * change)},
                            {"A": (0.0018 - 0.002 * change, 0.0015 - 0.001 * change)}))
    return runs


def test_a_polynomial_in_the_basis_is_recovered_and_t0_is_exact(root, mission):
    part = part_of(root, mission)
    fresh = {("A", name): table(0.1 * (index + 1)) for index, name in enumerate(fit.TABLES)}

    def rule(dvref, ratio):
        return dvref * (0.3 - 0.2 * ratio + 1.5 * dvref * ratio)

    model = fit.train(part, synthetic_runs(part, fresh, 8, rule), fresh, 2.7, LEAKAGE, CAPACITANCE, 2, 0.25, 2, 2)
    tables, power = fit.evaluate(model, fresh, 2.7, 0.123, (0.37,))
    change = rule(0.123, inverter_ratio(0.37))
    for offset, key in enumerate(sorted(fresh)):
        assert tables[key] == pytest.approx(fresh[key] + change * (1 + offset), abs=1e-12)
    assert power == pytest.approx(2.7 + 10 * change, abs=1e-12)
    leakage = fit.evaluate_leakage(model, LEAKAGE, 0.123, (0.37,))
    assert leakage == pytest.approx({"!A": 0.02, "A": 80.0 * math.exp(-20 * change)}, rel=1e-12)
    rise, fall = fit.evaluate_capacitance(model, CAPACITANCE, 0.123, (0.37,))["A"]
    assert (rise, fall) == pytest.approx((0.0018 - 0.002 * change, 0.0015 - 0.001 * change), abs=1e-15)

    # No age, no change: the fresh tables come back exactly
    tables, power = fit.evaluate(model, fresh, 2.7, 0.0, (0.37,))
    assert all(numpy.array_equal(tables[key], fresh[key]) for key in fresh)
    assert power == 2.7
    assert fit.evaluate_leakage(model, LEAKAGE, 0.0, (0.37,)) == LEAKAGE
    assert fit.evaluate_capacitance(model, CAPACITANCE, 0.0, (0.37,)) == CAPACITANCE


def test_the_fit_follows_the_ratio_where_a_polynomial_in_p_flattens(root, mission):
    # A change that goes as the pull-up's own shift is fitted exactly, up to
    # p = 0.95 where (1 - p) ** (1/6) is steepest
    part = part_of(root, mission)
    fresh = {("A", name): table(0.1 * (index + 1)) for index, name in enumerate(fit.TABLES)}
    model = fit.train(part, synthetic_runs(part, fresh, 8, lambda dvref, ratio: 0.8 * dvref * ratio), fresh, 2.7,
                      LEAKAGE, CAPACITANCE, 1, 0.25, 2, 2)
    tables, _ = fit.evaluate(model, fresh, 2.7, 0.2, (0.95,))
    # 0.8 x 0.2 V x 0.05 ** (1/6) = 0.16 x 0.60696 = 0.097114 ns on cell_fall, the first key
    assert tables[("A", "cell_fall")][0, 0] - fresh[("A", "cell_fall")][0, 0] == pytest.approx(0.097114, abs=1e-6)


def hinge_runs(devices):
    """Runs whose stress ratio to the sixth is 0.55 - p up to p = 0.55 and zero above, for every device."""
    runs = []
    for index, probability in enumerate(numpy.linspace(0.05, 0.95, 10)):
        sixth = max(0.55 - probability, 0.0)
        runs.append(fit.Run(fit.Point("train", f"train{index:02d}", 0.1, 0.0, (float(probability),)), {}, None, 1.0,
                            {name: 0.1 * sixth ** bti.EXPONENT for name in devices}))
    return runs


def test_a_ratio_that_a_quadratic_takes_below_zero_stays_at_or_above_it(root, mission):
    part = part_of(root, mission, "sd_buf")
    runs = hinge_runs(["XMP1", "XMP2"])
    probabilities = numpy.array([run.point.probabilities[0] for run in runs])
    sixth = numpy.maximum(0.55 - probabilities, 0.0)
    box = numpy.linspace(0.05, 0.95, 901)

    # A plain least-squares quadratic dips below zero inside the box
    assert numpy.polyval(numpy.polyfit(probabilities, sixth, 2), box).min() < -0.01
    ratios = fit.fit_ratios(part, runs, 2, 2)
    fitted = ratios.ratios(box.reshape(-1, 1))
    assert numpy.all(fitted >= 0) and numpy.all(numpy.isfinite(fitted))
    assert numpy.all(ratios.coefficients >= 0)
    # It still follows the ratio where the device is stressed
    assert ratios.ratios([(0.05,)])[0, 0] ** 6 == pytest.approx(0.5, abs=0.05)


def test_a_ratio_below_zero_or_outside_the_unit_box_is_refused(root, mission):
    ratios = fit.Ratios(["XMP"], 1, numpy.array([[0.2], [-0.1]]), numpy.zeros(1), numpy.eye(1), numpy.zeros((2, 1)))
    # (1 - p) 0.2 - 0.1 p is 0.05 at p = 0.5 and below zero past p = 2/3
    assert ratios.ratios([(0.5,)])[0, 0] == pytest.approx(0.05 ** bti.EXPONENT, rel=1e-12)
    with pytest.raises(fit.FitError, match="stress ratio below zero at probabilities"):
        ratios.ratios([(0.7,)])
    with pytest.raises(fit.FitError, match="not rows of values from 0 to 1"):
        fit.bernstein([(1.01,)], 2)


def test_the_bernstein_basis_against_a_hand_calculation():
    # Degree 2 at p = 0.3 and q = 0.6, orders (i, j) in row-major order
    row = fit.bernstein([(0.3, 0.6)], 2)[0]
    first = [0.7 ** 2, 2 * 0.3 * 0.7, 0.3 ** 2]
    second = [0.4 ** 2, 2 * 0.6 * 0.4, 0.6 ** 2]
    assert row == pytest.approx([a * b for a in first for b in second], rel=1e-12)
    assert row.sum() == pytest.approx(1.0, rel=1e-12)


def test_the_covered_range_is_that_of_the_training_coordinates(root, mission):
    part = part_of(root, mission, "sd_buf")
    runs = []
    for index, probability in enumerate((0.05, 0.3, 0.6, 0.95)):
        shifts = {"XMP1": 0.1 * (1 - probability) ** bti.EXPONENT, "XMP2": 0.1 * (0.5 * probability) ** bti.EXPONENT}
        runs.append(fit.Run(fit.Point("train", f"train{index:02d}", 0.1, 0.0, (probability,)), {}, None, 1.0, shifts))
    ratios = fit.fit_ratios(part, runs, 2, 1)
    coordinates = ratios.coordinates([run.point.probabilities for run in runs])[:, 0]
    assert ratios.covered.tolist() == [[coordinates.min()], [coordinates.max()]]
    # The ends of the draw give the ends of the range, either way round
    assert {float(coordinates[0]), float(coordinates[-1])} == {coordinates.min(), coordinates.max()}
    fit.check_covered(ratios, "sd_buf/lo", ["A"], (0.05,))
    fit.check_covered(ratios, "sd_buf/lo", ["A"], (0.95,))
    with pytest.raises(fit.FitError, match="sd_buf/lo: workload A 0.04 puts stress-ratio coordinate z1 at"):
        fit.check_covered(ratios, "sd_buf/lo", ["A"], (0.04,))


def test_the_ratio_model_against_a_hand_calculation(root, mission):
    # Two devices whose ratios raised to the sixth are 1 - p and 0.5 p; at p = 0.5
    # the ratios are 0.5 ** (1/6) = 0.8909 and 0.25 ** (1/6) = 0.7937
    part = part_of(root, mission, "sd_buf")
    runs = []
    for index, probability in enumerate((0.1, 0.3, 0.6, 0.9)):
        shifts = {"XMP1": 0.1 * (1 - probability) ** bti.EXPONENT, "XMP2": 0.1 * (0.5 * probability) ** bti.EXPONENT}
        runs.append(fit.Run(fit.Point("train", f"train{index:02d}", 0.1, 0.0, (probability,)), {}, None, 1.0, shifts))
    ratios = fit.fit_ratios(part, runs, 2, 2)
    assert ratios.devices == ["XMP1", "XMP2"]
    assert ratios.degree == 2 and ratios.coefficients.shape == (3, 2)
    assert ratios.ratios([(0.5,)])[0] == pytest.approx([0.890899, 0.793701], abs=1e-6)
    # Sixth powers are affine in p, so the ratios lie on a curve and both axes are kept
    assert ratios.axes.shape == (2, 2)
    assert numpy.allclose(ratios.axes @ ratios.axes.T, numpy.eye(2))
    assert numpy.allclose(ratios.coordinates([(run.point.probabilities) for run in runs]).mean(axis=0), 0.0)
    assert fit.fit_ratios(part, runs, 2, 1).axes.shape == (1, 2)


def test_a_sample_without_every_shift_fails(root, mission):
    part = part_of(root, mission, "sd_buf")
    runs = [fit.Run(fit.Point("train", "train00", 0.1, 0.0, (0.5,)), {}, None, 1.0, {"XMP1": 0.09})]
    with pytest.raises(fit.FitError, match="train00 does not give the shift of every aged device"):
        fit.fit_ratios(part, runs, 1, 2)
    runs = [fit.Run(fit.Point("train", f"train{index:02d}", 0.1, 0.0, (0.5,)), {}, None, 1.0,
                    {"XMP1": 0.09, "XMP2": 0.08}) for index in range(2)]
    with pytest.raises(fit.FitError, match="2 samples cannot fit the 3 terms of the stress ratios"):
        fit.fit_ratios(part, runs, 2, 2)


def test_samples_without_study_power_train_the_tables_only(root, mission, tmp_path):
    part = part_of(root, mission)
    fresh = {("A", name): table(0.1 * (index + 1)) for index, name in enumerate(fit.TABLES)}

    def rule(dvref, ratio):
        return dvref * (0.3 - 0.2 * ratio)

    runs = synthetic_runs(part, fresh, 6, rule)
    runs[2].power_uw = None
    model = fit.train(part, runs, fresh, 2.7, LEAKAGE, CAPACITANCE, 1, 0.25, 2, 2)
    assert model.power_samples == 5
    _, power = fit.evaluate(model, fresh, 2.7, 0.1, (0.4,))
    assert power == pytest.approx(2.7 + 10 * rule(0.1, inverter_ratio(0.4)), abs=1e-12)

    path = tmp_path / "sd_inv.csv"
    fit.write_runs(path, part, runs)
    assert [run.power_uw is None for run in fit.read_runs(path, part)] == [False, False, True, False, False, False]
    for run in runs[:5]:
        run.power_uw = None
    with pytest.raises(fit.FitError, match="1 samples with a study power cannot fit 2 terms"):
        fit.train(part, runs, fresh, 2.7, LEAKAGE, CAPACITANCE, 1, 0.25, 2, 2)


def test_too_few_samples_for_the_degree_fail(root, mission):
    part = part_of(root, mission)
    fresh = {("A", name): table(0.1) for name in fit.TABLES}
    runs = synthetic_runs(part, fresh, 5, lambda dvref, ratio: dvref)
    with pytest.raises(fit.FitError, match="5 samples cannot fit 6 terms"):
        fit.train(part, runs, fresh, 2.7, LEAKAGE, CAPACITANCE, 3, 0.25, 2, 2)
    with pytest.raises(fit.FitError, match="no training"):
        fit.train(part, [], fresh, 2.7, LEAKAGE, CAPACITANCE, 1, 0.25, 2, 2)


@pytest.mark.parametrize("fresh_capacitance, change, message", [
    ({"A": (0.0018, 0.0)}, None, "fresh capacitance must be positive on every input"),
    ({"B": (0.0018, 0.0015)}, None, "fresh capacitance must be positive on every input"),
    (CAPACITANCE, lambda run: run.capacitance.clear(), "sample train02 does not give the capacitance"),
])
def test_a_missing_or_garbled_capacitance_fails(root, mission, fresh_capacitance, change, message):
    part = part_of(root, mission)
    fresh = {("A", name): table(0.1) for name in fit.TABLES}
    runs = synthetic_runs(part, fresh, 6, lambda dvref, ratio: dvref)
    if change:
        change(runs[2])
    with pytest.raises(fit.FitError, match=message):
        fit.train(part, runs, fresh, 2.7, LEAKAGE, fresh_capacitance, 1, 0.25, 2, 2)


def test_capacitance_of_other_inputs_than_the_fit_is_refused(root, mission):
    part = part_of(root, mission)
    fresh = {("A", name): table(0.1) for name in fit.TABLES}
    model = fit.train(part, synthetic_runs(part, fresh, 6, lambda dvref, ratio: dvref), fresh, 2.7, LEAKAGE,
                      CAPACITANCE, 1, 0.25, 2, 2)
    with pytest.raises(fit.FitError, match="fresh capacitance's inputs differ from the fit's"):
        fit.evaluate_capacitance(model, {"B": (0.0018, 0.0015)}, 0.1, (0.5,))


# ----------------------------------------------------------------------
# Training draw and scoring points
# ----------------------------------------------------------------------

def two_input_part(root, mission):
    return part_of(root, mission, "sd_nand2")


def test_scoring_points_are_the_aged_corners_and_the_held_out_list(root, mission, settings):
    part = two_input_part(root, mission)
    points = fit.scoring_points(settings, mission, part.cell, part.pair, REFERENCE)
    corners = [point for point in points if point.kind == "corner"]
    held = [point for point in points if point.kind == "held"]
    assert [point.label for point in corners] == [f"lo_{name}" for name in ("1h", "1mo", "6mo", "1y", "2y", "5y",
                                                                            "10y")]
    assert all(point.probabilities == (0.5, 0.5) for point in corners)
    assert len(held) == len(settings.held_out_times) * len(settings.held_out[2])
    assert corners[-1].dvref == pytest.approx(REFERENCE.shift(10 * 365.25 * 86400))


def test_every_scoring_point_lies_inside_the_training_span(root, mission, settings):
    part = two_input_part(root, mission)
    low, high = fit.span(settings, REFERENCE)
    points = fit.scoring_points(settings, mission, part.cell, part.pair, REFERENCE)
    assert all(low < point.dvref < high for point in points)
    # The path study's last point, 15 y, too
    assert REFERENCE.shift(15 * 365.25 * 86400) < high


def test_training_draw_avoids_scoring_points_and_keeps_its_prefix(root, mission, settings):
    part = two_input_part(root, mission)
    scoring = fit.scoring_points(settings, mission, part.cell, part.pair, REFERENCE)
    size = fit.design_size(settings, part.cell)
    assert size == 27
    drawn = fit.training_points(settings, part.cell, REFERENCE, scoring, 40)
    assert len(drawn) == size + 40
    assert fit.training_points(settings, part.cell, REFERENCE, scoring, 12) == drawn[:size + 12]
    assert fit.training_points(settings, part.cell, REFERENCE, scoring, 0) == drawn[:size]
    low, high = fit.span(settings, REFERENCE)
    first, last = settings.probability
    for point in drawn:
        assert low <= point.dvref <= high
        assert all(first <= value <= last for value in point.probabilities)
        assert not any(fit.near(point, other, settings) for other in scoring)
        assert point.seconds == pytest.approx(REFERENCE.age(point.dvref))


def test_a_draw_near_a_scoring_point_is_dropped(root, mission, settings):
    # One scoring point that covers a band of the draw: every draw inside it is dropped
    part = part_of(root, mission)
    centre = fit.Point("corner", "lo_1y", 0.15, 0.0, (0.5,))
    drawn = fit.training_points(settings, part.cell, REFERENCE, [centre], 60)
    assert not any(fit.near(point, centre, settings) for point in drawn)
    assert len({point.label for point in drawn}) == fit.design_size(settings, part.cell) + 60


def test_a_draw_that_every_margin_covers_fails(root, mission, settings):
    # Two scoring points whose margins cover the whole span but its two ends, where the fixed design lies
    part = part_of(root, mission)
    low, high = fit.span(settings, REFERENCE)
    wide = dataclasses.replace(settings, margin_pct=60.0, margin_probability=1.0, design_levels=(0.0, 1.0))
    scoring = [fit.Point("corner", "lo_1y", low * (1 + 1e-9) / 0.4, 0.0, (0.5,)),
               fit.Point("corner", "lo_10y", high * (1 - 1e-9) / 1.6, 0.0, (0.5,))]
    with pytest.raises(fit.FitError, match="only 0 of 3 draws"):
        fit.training_points(wide, part.cell, REFERENCE, scoring, 3)


def test_a_design_point_near_a_scoring_point_fails(root, mission, settings):
    part = two_input_part(root, mission)
    low, _ = fit.span(settings, REFERENCE)
    clash = fit.Point("held", "held_1h_0.05_0.95", low * 1.04, 0.0, (0.08, 0.92))
    with pytest.raises(fit.FitError, match="train point at 0 of the dVref span and probabilities "
                                           r"\(0.05, 0.95\) lies within the margins of scoring point "
                                           "held_1h_0.05_0.95"):
        fit.training_points(settings, part.cell, REFERENCE, [clash], 24)
    with pytest.raises(fit.FitError, match="check point"):
        fit.check_points(dataclasses.replace(settings, check_levels=(0.0,)), part.cell, REFERENCE, [clash])


def test_the_fixed_design_holds_every_corner_edge_midpoint_and_the_centre_of_the_box(root, mission, settings):
    for name, rows in (("sd_inv", [(0.05,), (0.5,), (0.95,)]),
                       ("sd_nand2", [(0.05, 0.05), (0.05, 0.5), (0.05, 0.95), (0.5, 0.05), (0.5, 0.5), (0.5, 0.95),
                                     (0.95, 0.05), (0.95, 0.5), (0.95, 0.95)])):
        part = part_of(root, mission, name)
        scoring = fit.scoring_points(settings, mission, part.cell, part.pair, REFERENCE)
        drawn = fit.training_points(settings, part.cell, REFERENCE, scoring, 4)
        low, high = fit.span(settings, REFERENCE)
        levels = [low + level * (high - low) for level in settings.design_levels]
        design = [(point.dvref, point.probabilities) for point in drawn[:len(levels) * len(rows)]]
        assert design == [(level, row) for level in levels for row in rows]
        assert len(drawn) == len(design) + 4
        checks = fit.check_points(settings, part.cell, REFERENCE, scoring)
        assert [point.probabilities for point in checks] == rows * len(settings.check_levels)
        assert [point.dvref for point in checks] == pytest.approx(
            [low + level * (high - low) for level in settings.check_levels for _ in rows])
        assert [point.label for point in checks] == [f"check{index:02d}" for index in range(len(checks))]
@pytest.mark.parametrize("dvref, probabilities, expected", [
    (0.1049, (0.549, 0.451), True),
    (0.1051, (0.549, 0.451), False),
    (0.0951, (0.451, 0.549), True),
    (0.0949, (0.451, 0.549), False),
    (0.1, (0.5, 0.5501), False),
    (0.1, (0.4499, 0.5), False),
])
def test_near_needs_every_input_inside_its_margin(settings, dvref, probabilities, expected):
    centre = fit.Point("corner", "lo_1y", 0.1, 0.0, (0.5, 0.5))
    assert fit.near(fit.Point("train", "train00", dvref, 0.0, probabilities), centre, settings) is expected


# ----------------------------------------------------------------------
# Stored runs
# ----------------------------------------------------------------------

def stored(root, mission, tmp_path):
    part = part_of(root, mission)
    tables = {("A", name): table(0.1 * (index + 1)) for index, name in enumerate(fit.TABLES)}
    runs = [fit.Run(fit.Point("train", "train00", 0.12, 3.0e7, (0.3,)), tables, 2.75, 1.5, {"XMP": 0.1137},
                    {"!A": 0.0213, "A": 31.5}, {"A": (0.00171, 0.00145)}),
            fit.Run(fit.Point("held", "held_1y_0.1", 0.15, 3.1e7, (0.1,)), tables, 2.76, 1.25, {"XMP": 0.1474},
                    {"!A": 0.0214, "A": 12.25}, {"A": (0.00168, 0.00146)})]
    path = tmp_path / "sd_inv.csv"
    fit.write_runs(path, part, runs)
    return part, path, runs


def test_runs_are_stored_and_read_back(root, mission, tmp_path):
    part, path, runs = stored(root, mission, tmp_path)
    back = fit.read_runs(path, part)
    assert [run.point for run in back] == [run.point for run in runs]
    assert back[1].power_uw == 2.76 and back[1].characterise_s == 1.25
    assert [run.shifts for run in back] == [{"XMP": 0.1137}, {"XMP": 0.1474}]
    assert [run.leakage for run in back] == [{"!A": 0.0213, "A": 31.5}, {"!A": 0.0214, "A": 12.25}]
    assert [run.capacitance for run in back] == [{"A": (0.00171, 0.00145)}, {"A": (0.00168, 0.00146)}]
    # Nine significant digits are stored
    for key, values in runs[0].tables.items():
        assert numpy.allclose(back[0].tables[key], values, rtol=1e-9, atol=0)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("train,", "trian,"), "not train, held or check"),
    (lambda text: text.replace("2.75", "2.7S", 1), "not a number"),
    (lambda text: text.replace("2.75", "nan", 1), "not finite"),
    (lambda text: text.rsplit(",", 1)[0] + "\n", "fields, expected"),
    (lambda text: text.replace("p_A", "p_B"), "header"),
    (lambda text: text.replace("dvth_XMP", "dvth_XMN"), "header"),
    (lambda text: text.replace(",0.1137,", ",-0.1137,"), "shift is negative"),
    (lambda text: text.replace("train,train00,0.12,", "train,train00,0,"), "dVref is not positive"),
    (lambda text: text.replace(",31.5,", ",0,"), "leakage is not positive"),
    (lambda text: text.replace("leakage_nw/A", "leakage_nw/B"), "header"),
    (lambda text: text.replace(",0.00145\n", ",-0.00145\n"), "capacitance is not positive"),
    (lambda text: text.replace("capacitance_pf/A/rise,capacitance_pf/A/fall", "capacitance_pf/A/fall,capacitance_pf/A/rise"), "header"),
    (lambda text: "", "header"),
])
def test_a_garbled_run_file_fails(root, mission, tmp_path, change, message):
    part, path, _ = stored(root, mission, tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(fit.FitError, match=message):
        fit.read_runs(path, part)


def test_a_missing_run_file_fails(root, mission, tmp_path):
    with pytest.raises(fit.FitError, match="no such file"):
        fit.read_runs(tmp_path / "absent.csv", part_of(root, mission))


# ----------------------------------------------------------------------
# Method A's tables
# ----------------------------------------------------------------------

def test_method_a_tables_are_read_from_a_library(root, mission):
    tables, leakage, capacitance = fit.method_a(root / "tests" / "cases" / "fit_inv.lib", part_of(root, mission))
    assert tables[("A", "cell_rise")].tolist() == [[0.011, 0.012], [0.013, 0.014]]
    assert tables[("A", "fall_transition")][1, 0] == 0.043
    assert leakage == {"!A": 0.0213, "A": 79.5}
    assert capacitance == {"A": (0.0018, 0.0015)}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cell (sd_inv)", "cell (sd_buf)"), "no cell sd_inv"),
    (lambda text: text.replace('index_1 ("0.1, 0.2")', 'index_1 ("0.1, 0.3")'), "is not the grid"),
    (lambda text: text.replace('"0.041, 0.042"', '"0.041"'), "values are not numbers"),
    (lambda text: text.replace('"0.043, 0.044");', '"0.043, 0.044", "0.045, 0.046");'), "finite 2 x 2"),
    (lambda text: text.replace("rise_transition (sd_inv_delay)", "rise_slew (sd_inv_delay)"),
     "no single rise_transition"),
    (lambda text: text[:len(text) // 2], "refused"),
    (lambda text: text.replace("value : 79.5;", "value : 0;"), "positive leakage of each state"),
    (lambda text: text.replace('when : "!A";', 'when : "!B";'), "positive leakage of each state"),
    (lambda text: text.replace("value : 79.5;", "value : x;"), "not a number"),
    (lambda text: text.replace("fall_capacitance : 0.0015;", "fall_capacitance : 0;"),
     "positive capacitance of each input"),
    (lambda text: text.replace("rise_capacitance : 0.0018;", "rise_capacitance : x;"), "not a number"),
    (lambda text: text.replace("capacitance : 0.00165;", ""), "positive capacitance of each input"),
])
def test_a_garbled_library_fails(root, mission, tmp_path, change, message):
    path = tmp_path / "sidrift_lo_1y.lib"
    path.write_text(change((root / "tests" / "cases" / "fit_inv.lib").read_text()))
    with pytest.raises(fit.FitError, match=message):
        fit.method_a(path, part_of(root, mission))


def test_a_missing_library_fails(root, mission, tmp_path):
    with pytest.raises(fit.FitError, match="no such file"):
        fit.method_a(tmp_path / "sidrift_lo_1y.lib", part_of(root, mission))


def test_study_power_is_read_and_a_garbled_table_fails(tmp_path):
    path = tmp_path / "lo_1y.csv"
    path.write_text("cell,corner,tau_01_ps,tau_10_ps,tau_prop_ps,power_uw\nsd_inv,lo_1y,1,2,1.5,2.7512\n")
    assert fit.study_power(path, "sd_inv") == 2.7512
    with pytest.raises(fit.FitError, match="no single row"):
        fit.study_power(path, "sd_nor2")
    path.write_text("cell,corner,tau_01_ps,tau_10_ps,tau_prop_ps,power_uw\nsd_inv,lo_1y,1,2,1.5,x\n")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.study_power(path, "sd_inv")
    with pytest.raises(fit.FitError, match="no such file"):
        fit.study_power(tmp_path / "absent.csv", "sd_inv")


# ----------------------------------------------------------------------
# Gate and left-out parts
# ----------------------------------------------------------------------

def score_of(part, share):
    # One delay, one slew and one power entry; the delay takes the given share
    entries = [entry(0.100 + 0.005 * share, 0.100), entry(0.1, 0.1, kind="slew"),
               entry(2.7, 2.7, bound=0.015, kind="power")]
    return fit.Score(part, "logic", entries, 0.0, 1.0, 1e-5)


def test_a_part_passes_only_when_every_kind_is_inside(root, mission):
    assert score_of("sd_inv/lo", 0.99).passed
    assert not score_of("sd_inv/lo", 1.01).passed


def test_left_out_parts_must_miss_and_stand_on_the_list(settings, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("method-b:left-out:sd_dsls/lo  misses on delay\n")
    chosen = dataclasses.replace(settings, left_out={"sd_dsls/lo": "misses on delay"})
    assert fit.check_left_out(chosen, [score_of("sd_dsls/lo", 2.0), score_of("sd_inv/lo", 0.5)], pending) == []

    problems = fit.check_left_out(chosen, [score_of("sd_dsls/lo", 0.5)], pending)
    assert len(problems) == 1 and "passes now" in problems[0]
    problems = fit.check_left_out(chosen, [score_of("sd_inv/lo", 1.2)], pending)
    assert len(problems) == 1 and "sd_inv/lo delay misses the unseen-point bound" in problems[0]

    pending.write_text("plan:method-c  not built\n")
    problems = fit.check_left_out(chosen, [score_of("sd_dsls/lo", 2.0)], pending)
    assert len(problems) == 1 and "method-b:left-out:sd_dsls/lo" in problems[0]
    with pytest.raises(fit.FitError, match="no such file"):
        fit.check_left_out(chosen, [], tmp_path / "absent")


def test_the_gate_line_counts_left_out_parts_apart():
    scores = [score_of(part, 0.5) for part in ("sd_inv/lo", "sd_nor2/lo", "sd_inv/hi", "sd_dsls/hi")]
    assert fit.gate_summary(scores, {}, "signoff/pending") == (
        "method B: unseen-point gate passed on 4 parts; none left out")

    # Named in the configuration's order whatever the order of the scores, and only when scored
    left_out = {"sd_dsls/hi": "delay", "sd_ndls/lo": "power", "sd_nor2/lo": "power"}
    for chosen in (scores, scores[::-1]):
        assert fit.gate_summary(chosen, left_out, "signoff/pending") == (
            "method B: unseen-point gate passed on 2 parts; 2 left out and listed on signoff/pending: "
            "sd_dsls/hi, sd_nor2/lo")
    assert fit.gate_summary(scores[:2], left_out, "signoff/pending") == (
        "method B: unseen-point gate passed on 1 part; 1 left out and listed on signoff/pending: sd_nor2/lo")


def test_the_reference_device_is_on_the_output_rail(root):
    shifter = netlist.parse(root / "cells" / "sd_lhstd.spice")
    assert fit.reference_device(shifter).body == "VDDH"
    inverter = netlist.parse(root / "cells" / "sd_inv.spice")
    assert fit.reference_device(inverter).body == "VDDL"
    assert build.CELLS == root / "cells"


def test_reference_shift_at_ten_years_against_a_hand_calculation():
    # The DC-stressed pull-up of test_bti's hand calculation: 0.172336 V at alpha 0.5002,
    # times (1 / 0.5002)^(1/6) = 1.122388 at alpha 1
    assert REFERENCE.shift(10 * 365.25 * 86400) == pytest.approx(0.193428, rel=1e-5)
    assert REFERENCE.age(0.193428) == pytest.approx(10 * 365.25 * 86400, rel=1e-4)


def test_a_table_index_is_its_own_or_its_templates(root):
    from sidrift.characterisation import readback
    text = (root / "tests" / "cases" / "fit_inv.lib").read_text()
    library = readback.parse(text)
    timing = library.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    assert readback.index(library, timing.get_groups("cell_rise")[0], "index_2") == [0.001, 0.002]

    own = readback.parse(text.replace('cell_rise (sd_inv_delay) {', 'cell_rise (sd_inv_delay) {\n'
                                      '          index_1 ("0.5, 0.7");'))
    timing = own.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    assert readback.index(own, timing.get_groups("cell_rise")[0], "index_1") == [0.5, 0.7]
    assert readback.index(own, timing.get_groups("cell_fall")[0], "index_1") == [0.1, 0.2]

    lost = readback.parse(text.replace("lu_table_template (sd_inv_delay)", "lu_table_template (other)"))
    timing = lost.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    with pytest.raises(readback.ReadbackError, match="no single template"):
        readback.index(lost, timing.get_groups("cell_rise")[0], "index_1")
