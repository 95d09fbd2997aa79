# ----------------------------------------------------------------------
# test_pathstudy.py  Path study: grid, crossings, sums and the gate
# ----------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy
import pytest

from sidrift import config, paths
from sidrift.characterisation import build, characterise, liberty, readback
from sidrift.characterisation.characterise import Arc, CellModel
from sidrift.config import Corner, MissionTime

ROOT  = Path(__file__).resolve().parents[1]
HOUR  = 3600.0
YEAR  = config.SECONDS["y"]

ORIGIN = liberty.Origin("0123456789ab", "ngspice-test", "sky130A test build")


@pytest.fixture(scope="module")
def library():
    mission = config.load(ROOT / "config" / "mission.toml")
    return build.Library.load(mission, ["sd_inv", "sd_lhstd"])


# ----------------------------------------------------------------------
# Time grid
# ----------------------------------------------------------------------

def test_grid_holds_three_points_a_decade_every_mission_time_and_the_last(mission):
    times = paths.time_grid(mission)
    seconds = [time.seconds for time in times]
    assert seconds == sorted(seconds) and len(set(seconds)) == len(seconds)
    assert [time.label for time in times if time.mission] == [entry.name for entry in mission.times]
    assert times[-1].label == "15y" and times[-1].seconds == pytest.approx(15 * YEAR)

    # 1 h is a mission time, so the grid's first point keeps the mission's name
    grid = [time for time in times if time.label.startswith("g")]
    assert [time.label for time in grid] == [f"g{step:02d}" for step in range(1, 16)]
    assert grid[0].seconds == pytest.approx(HOUR * 10 ** (1 / 3))
    assert grid[-1].seconds == pytest.approx(HOUR * 1e5)
    assert len(times) == 1 + 16 + 1 + 6


def test_grid_refuses_an_empty_span(mission):
    with pytest.raises(paths.PathError, match="empty"):
        paths.time_grid(mission, first="15y", last="1h")
    with pytest.raises(config.ConfigError, match="no unit"):
        paths.time_grid(mission, first="5")


def test_mission_grid_of_named_corners_keeps_t0(mission):
    times = paths.mission_grid(mission, ["lo_10y"])
    assert [(time.label, time.mission) for time in times] == [("0", True), ("10y", True)]
    assert len(paths.mission_grid(mission)) == len(mission.times)
    with pytest.raises(config.ConfigError, match="no corner named"):
        paths.mission_grid(mission, ["nokit_10y"])


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def test_crossing_against_a_hand_calculation():
    # 1.20 at 1 y and 1.40 at 10 y bracket 1.30 halfway, so in log time the
    # crossing is at 10 ** 0.5 y = 3.1623 y
    found = paths.crossing([0.0, YEAR, 10 * YEAR], [1.0, 1.20, 1.40])
    assert found.seconds / YEAR == pytest.approx(3.16228, rel=1e-5)
    assert not found.first


def test_a_curve_that_never_crosses_has_no_crossing():
    assert paths.crossing([0.0, HOUR, YEAR, 15 * YEAR], [1.0, 1.1, 1.2, 1.2999]).seconds is None


def test_a_crossing_exactly_at_a_grid_point_is_that_point():
    found = paths.crossing([0.0, HOUR, YEAR, 10 * YEAR], [1.0, 1.1, 1.30, 1.35])
    assert found.seconds == YEAR


def test_a_curve_that_crosses_and_falls_back_is_given_its_first_crossing():
    # 1.25 at 1 y and 1.35 at 10 y cross halfway; the curve then falls to 1.2
    found = paths.crossing([HOUR, YEAR, 10 * YEAR, 12 * YEAR, 15 * YEAR], [1.1, 1.25, 1.35, 1.2, 1.4])
    assert found.seconds / YEAR == pytest.approx(10 ** 0.5, rel=1e-9)


def test_a_crossing_in_the_last_interval():
    # 1.29 at 10 y and 1.31 at 15 y: halfway in log time is sqrt(150) y
    found = paths.crossing([0.0, HOUR, 10 * YEAR, 15 * YEAR], [1.0, 1.1, 1.29, 1.31])
    assert found.seconds / YEAR == pytest.approx(150 ** 0.5, rel=1e-9)


def test_a_curve_at_the_margin_at_its_first_time_crossed_at_or_before_it():
    found = paths.crossing([0.0, HOUR, YEAR], [1.0, 1.31, 1.4])
    assert found == paths.Crossing(HOUR, True)
    assert paths.describe_crossing(found, 15 * YEAR) == "at or before 1 h"


@pytest.mark.parametrize("times, values, message", [
    ([0.0, HOUR, YEAR], [1.0, math.nan, 1.4], "not a finite"),
    ([0.0, HOUR, YEAR], [1.0, None, 1.4], "not a finite"),
    ([0.0, YEAR, HOUR], [1.0, 1.1, 1.4], "must rise"),
    ([0.0], [1.0], "no positive time"),
])
def test_a_garbled_curve_fails(times, values, message):
    with pytest.raises(paths.PathError, match=message):
        paths.crossing(times, values)


# Direct SPICE grows by 0.1 a decade from 1 h, so it reaches 1.30 at
# 1000 h exactly, and every curve below is linear in log time
DECADES  = [HOUR * 10 ** step for step in range(6)]
REFERENCE = [1.0 + 0.1 * step for step in range(6)]


def test_range_of_a_curve_with_a_known_error():
    # An estimate 5 % high: 1.05 (1 + 0.1 x) = 1.30 at x = 2.3810, 240.5 h.
    # Over 1.05 it is direct SPICE itself and crosses at 1000 h.
    estimate = [1.05 * value for value in REFERENCE]
    item = paths.span([0.0] + DECADES, [1.0] + estimate, 0.0, 0.05)
    assert item.crossing.seconds / HOUR == pytest.approx(10 ** 2.380952, rel=1e-5)
    assert item.low == item.crossing
    assert item.high.seconds / HOUR == pytest.approx(1000.0, rel=1e-9)
    assert item.interval == (item.crossing.seconds, item.high.seconds)
    assert item.window == DECADES[-1]


def test_range_of_a_curve_with_errors_of_both_signs():
    # Over 1 - 0.05 the curve 1.05 (1 + 0.1 x) crosses at x = 1.7619, 57.8 h
    estimate = [1.05 * value for value in REFERENCE]
    item = paths.span(DECADES, estimate, -0.05, 0.05)
    assert item.low.seconds / HOUR == pytest.approx(10 ** 1.761905, rel=1e-5)
    assert item.high.seconds / HOUR == pytest.approx(1000.0, rel=1e-9)
    assert paths.describe_span(item) == "2.41 d to 1.37 mo"


def test_range_past_the_window_ends_at_infinity():
    # 0.7 of the reference never reaches 1.30; over 1 - 0.3 it is the reference
    item = paths.span(DECADES, [0.7 * value for value in REFERENCE], -0.3, 0.0)
    assert item.crossing.seconds is None and item.high.seconds is None
    assert item.low.seconds / HOUR == pytest.approx(1000.0, rel=1e-9)
    assert item.interval == (pytest.approx(1000.0 * HOUR), math.inf)
    assert paths.describe_span(item) == "1.37 mo to beyond 11.4 y"
    assert paths.describe_crossing(item.crossing, item.window) == "no crossing within 11.4 y"


def test_a_crossing_inside_another_range_is_not_resolved_from_it():
    # The reference crosses at 1000 h: inside the range of an estimate 2 %
    # high (over 1.03 it crosses later than the reference), outside the
    # range of one 20 % low that never crosses
    close = paths.span(DECADES, [1.02 * value for value in REFERENCE], 0.0, 0.03)
    near = paths.span(DECADES, REFERENCE, 0.0, 0.0)
    far = paths.span(DECADES, [0.8 * value for value in REFERENCE], -0.01, 0.0)
    assert not paths.resolved(close, near) and paths.resolved(near, close)
    assert paths.resolved(near, far) and paths.resolved(far, near)


def test_errors_that_do_not_bracket_zero_fail_and_minus_one_opens_the_range():
    item = paths.span(DECADES, REFERENCE, -1.0, 0.0)
    assert item.low == paths.Crossing(HOUR, True) and item.interval[0] == 0.0
    for least, largest in ((0.01, 0.02), (-0.02, -0.01), (math.nan, 0.0)):
        with pytest.raises(paths.PathError, match="do not bracket 0"):
            paths.span(DECADES, REFERENCE, least, largest)


def study_of(times, estimates):
    """A study of one path whose estimates give the same delay on both edges."""
    grid = [paths.GridTime(f"t{index}", seconds, True) for index, seconds in enumerate(times)]
    found = paths.Study(None, grid, [], True, False, 10.0, 0.053)
    result = paths.PathResult(config.Pair("lo", 1.2, 1.6), "sd_lhstd")
    for estimate, values in estimates.items():
        result.delays[estimate] = {time.label: {"rise": value, "fall": value} for time, value in zip(grid, values)}
    found.results[("lo", "sd_lhstd")] = result
    return found, result


@pytest.mark.parametrize("first, second", [(1.03, 0.98), (0.98, 1.03)])
def test_the_range_takes_the_least_and_largest_normalised_error_in_either_order(first, second):
    found, result = study_of([0.0, HOUR, YEAR], {"spice": [1.0, 1.1, 1.2], "method_b": [2.0, 2.2 * first,
                                                                                        2.4 * second]})
    spans = paths.spans(found, result)
    assert (spans["method_b"].least, spans["method_b"].largest) == (pytest.approx(-0.02), pytest.approx(0.03))
    assert (spans["spice"].least, spans["spice"].largest) == (0.0, 0.0)


def test_the_range_of_errors_of_one_sign_still_holds_zero():
    found, result = study_of([0.0, HOUR, YEAR], {"spice": [1.0, 1.1, 1.2], "method_b": [2.0, 2.2 * 1.01,
                                                                                        2.4 * 1.02]})
    item = paths.spans(found, result)["method_b"]
    assert (item.least, item.largest) == (0.0, pytest.approx(0.02))


def test_normalised_delay_needs_a_positive_value_at_t0():
    found, result = study_of([0.0, HOUR], {"spice": [1.0, 1.1], "method_a": [0.0, 1.2]})
    assert paths.normalised(result, "spice", found.times) == {"t0": 1.0, "t1": pytest.approx(1.1)}
    with pytest.raises(paths.PathError, match="not positive"):
        paths.normalised(result, "method_a", found.times)
    with pytest.raises(paths.PathError, match="no value at t = 0"):
        paths.normalised(result, "method_c", found.times)


def test_crossing_rows_name_a_missing_estimate_with_its_reason():
    found, result = study_of([0.0, HOUR, YEAR], {"spice": [1.0, 1.2, 1.4], "method_a": [1.0, 1.21, 1.39]})
    result.missing["method_b"] = "sd_lhstd not among the CI cells"
    rows = paths.crossing_rows(found)
    assert [row.estimate for row in rows] == ["spice", "method_a", "method_b"]
    assert rows[2].describe() == "missing: sd_lhstd not among the CI cells"
    assert rows[1].close == ("spice",)


# ----------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------

def comparisons(sta_rise, sta_fall):
    return paths.compare("method_a", "lo", "sd_lhstd", "10y", {"rise": sta_rise, "fall": sta_fall},
                         {"rise": 1.0, "fall": 2.0}, 10.0)


def test_an_edge_just_past_the_bound_misses_and_one_just_inside_passes():
    inside = comparisons(1.0999, 1.8002)
    assert paths.misses(inside) == []
    past = comparisons(1.1001, 1.7998)
    assert [(item.edge, round(item.error * 100, 2)) for item in paths.misses(past)] == [("rise", 10.01),
                                                                                      ("fall", -10.01)]


def test_the_worst_edge_is_found_in_either_order():
    first = comparisons(1.05, 1.9)[0]
    second = comparisons(1.0, 1.7)[1]
    assert paths.worst([first, second]) is second
    assert paths.worst([second, first]) is second
    assert second.describe() == "sd_lhstd fall at lo_10y: 1700.0 ps against 2000.0 ps direct (-15.00 %)"
    with pytest.raises(paths.PathError, match="no path was compared"):
        paths.worst([])


@pytest.mark.parametrize("sta, spice, message", [
    ({"rise": 1.0}, {"rise": 1.0, "fall": 1.0}, "no fall delay"),
    ({"rise": 1.0, "fall": math.nan}, {"rise": 1.0, "fall": 1.0}, "not a finite"),
    ({"rise": 1.0, "fall": 1.0}, {"rise": 0.0, "fall": 1.0}, "not positive"),
])
def test_a_missing_or_garbled_delay_fails(sta, spice, message):
    with pytest.raises(paths.PathError, match=message):
        paths.compare("method_b", "hi", "sd_dsls", "5y", sta, spice, 10.0)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("[unseen]\ndelay_pct = 5.0\n", "missing \\[paths\\]"),
    ("[paths]\ndelay_pct = 'ten'\n", "positive number"),
    ("[paths]\ndelay_pct = -10.0\n", "positive number"),
    ("[paths]\ndelay_pct = 10.0\nslew_pct = 10.0\n", "unknown key 'slew_pct'"),
    ("[paths\ndelay_pct = 10.0\n", "bounds.toml"),
])
def test_a_missing_or_garbled_bound_fails(tmp_path, text, message):
    path = tmp_path / "bounds.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(paths.PathError, match=message):
        paths.path_bound(path)


def test_the_specification_bound_is_read():
    assert paths.path_bound(ROOT / "config" / "bounds.toml") == 10.0


# ----------------------------------------------------------------------
# Table sums
# ----------------------------------------------------------------------

SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.01]

# Every corner of every table differs, and every lookup of the sums below
# lies off the grid in both axes
INVERTER = {"cell_rise": [[0.020, 0.050], [0.030, 0.070]],
            "cell_fall": [[0.015, 0.040], [0.025, 0.060]],
            "rise_transition": [[0.035, 0.055], [0.045, 0.085]],
            "fall_transition": [[0.030, 0.060], [0.050, 0.080]]}
SHIFTER = {"cell_rise": [[0.100, 0.160], [0.120, 0.220]],
           "cell_fall": [[0.090, 0.130], [0.110, 0.190]],
           "rise_transition": [[0.040, 0.070], [0.050, 0.090]],
           "fall_transition": [[0.030, 0.060], [0.045, 0.075]]}

# Input capacitance in pF, rise then fall
INVERTER_CAPACITANCE = (0.0028, 0.0055)
SHIFTER_CAPACITANCE  = (0.0055, 0.0073)

SLEW = 0.055
LOAD = 0.0055

# Two inverters into the shifter. Rise: u1 falls at slew 0.055 into the
# fall capacitance 0.0055 (both axes at 0.5), 0.035 ns and slew 0.055; u2
# rises into the shifter's rise capacitance 0.0055, 0.0425 ns and slew
# 0.055; the shifter rises at (0.5, 0.5), 0.150 ns. Fall: u1 rises into
# 0.0028 (load axis 0.2), 0.032 ns and slew 0.046 (slew axis 0.4); u2 falls
# into 0.0073 (load axis 0.7), 0.0393 ns and slew 0.059; the shifter falls at
# slew axis 0.5444 and load axis 0.5, 0.11 + 0.04 * 0.5444 = 0.131778 ns.
HAND = {"rise": ([0.035, 0.0425, 0.150], 0.2275),
        "fall": ([0.032, 0.0393, 0.131778], 0.203078)}


def model(name, tables, capacitance, shifter):
    arrays = {table: numpy.array(values) for table, values in tables.items()}
    arrays["rise_power"] = numpy.array([[0.001, 0.002], [0.003, 0.004]])
    arrays["fall_power"] = numpy.array([[0.0015, 0.0025], [0.0035, 0.0045]])
    arc = Arc("A", "positive_unate" if shifter else "negative_unate", {}, arrays)
    if shifter:
        return CellModel(name, "A", "X", ["A"], "VDDL", "VDDH", ["VDDL", "VDDH", "VSS"], "VSS", SLEWS, LOADS,
                         {"A": arc}, {"A": capacitance}, {"!A": 0.5, "A": 0.6})
    return CellModel(name, "!A", "Y", ["A"], "VDDL", "VDDL", ["VDDL", "VSS"], "VSS", SLEWS, LOADS,
                     {"A": arc}, {"A": capacitance}, {"!A": 0.02, "A": 0.03})


def toy_library(mission, folder, swap=False):
    inverter = dict(INVERTER)
    if swap:
        inverter["cell_rise"], inverter["cell_fall"] = inverter["cell_fall"], inverter["cell_rise"]
    models = [model("sd_inv", inverter, INVERTER_CAPACITANCE, False),
              model("sd_lhstd", SHIFTER, SHIFTER_CAPACITANCE, True)]
    corner = Corner(mission.pairs[0], MissionTime("0", 0.0))
    path = folder / ("swapped.lib" if swap else "toy.lib")
    path.write_text(liberty.library("sidrift_lo_0", corner, mission, models, {}, ORIGIN))
    return path


def test_table_sum_against_a_hand_calculation(mission, library, tmp_path):
    short = paths.chain(library, "sd_lhstd", count=2)
    _, cells = readback.timing_tables(toy_library(mission, tmp_path))
    for edge, (stages, total) in HAND.items():
        found, delays = paths.table_sum(short, cells, edge, SLEW, LOAD)
        assert delays == pytest.approx(stages, abs=1e-6), edge
        assert found == pytest.approx(total, abs=1e-6), edge


def test_opensta_times_the_path_as_the_hand_sum(mission, library, tmp_path):
    short = paths.chain(library, "sd_lhstd", count=2)
    path = toy_library(mission, tmp_path)
    timed = paths.time_library([short], path, tmp_path / "sta", SLEW, LOAD)["sd_lhstd"]
    for edge, (stages, total) in HAND.items():
        assert timed.delay[edge] == pytest.approx(total, abs=1e-6), edge
        assert timed.stages[edge] == pytest.approx(stages, abs=1e-6), edge
    _, cells = readback.timing_tables(path)
    sums, problems = paths.check_hand_sum(short, cells, timed, SLEW, LOAD, "toy")
    assert problems == [] and sums == {"rise": pytest.approx(0.2275, abs=1e-6), "fall": pytest.approx(0.203078,
                                                                                                    abs=1e-6)}

    # The same run against tables with the inverter's rise and fall swapped.
    # On the rise path both inverter stages sit at the centre of their
    # tables, whose means add up to the same either way, so only the fall
    # path sees it, by 2.5 ps.
    _, swapped = readback.timing_tables(toy_library(mission, tmp_path, swap=True))
    _, problems = paths.check_hand_sum(short, swapped, timed, SLEW, LOAD, "toy")
    assert len(problems) == 1 and "fall delay 203.078 ps differs from the hand sum 205.578 ps" in problems[0]


def test_hand_sum_just_past_its_tolerance(library):
    short = paths.chain(library, "sd_lhstd", count=2)
    cells = {name: readback.CellTiming(name, name != "sd_inv") for name in ("sd_inv", "sd_lhstd")}
    for name, tables, capacitance in (("sd_inv", INVERTER, INVERTER_CAPACITANCE),
                                      ("sd_lhstd", SHIFTER, SHIFTER_CAPACITANCE)):
        cells[name].arcs["A"] = readback.TimingArc("A", "positive_unate" if name != "sd_inv" else "negative_unate",
                                                   {table: liberty.Table(SLEWS, LOADS, values)
                                                    for table, values in tables.items()})
        cells[name].edge_capacitance["A"] = dict(zip(("rise", "fall"), capacitance))
    timed = paths.Timed({"rise": 0.2275 + 0.99e-4, "fall": 0.203078 - 0.99e-4}, {}, ())
    assert paths.check_hand_sum(short, cells, timed, SLEW, LOAD, "toy", tolerance=1e-4)[1] == []
    timed = paths.Timed({"rise": 0.2275 + 1.01e-4, "fall": 0.203078}, {}, ())
    assert len(paths.check_hand_sum(short, cells, timed, SLEW, LOAD, "toy", tolerance=1e-4)[1]) == 1
    del cells["sd_lhstd"].edge_capacitance["A"]
    with pytest.raises(paths.PathError, match="sd_lhstd/A has no rise capacitance"):
        paths.table_sum(short, cells, "rise", SLEW, LOAD)


def test_cell_sum_takes_the_slews_of_the_run(mission, library, tmp_path):
    # With the run's slews equal to the ones the tables hand on, the cell sum
    # is the hand sum; the direct delay may lie within 2 % of it
    short = paths.chain(library, "sd_lhstd", count=2)
    _, cells = readback.timing_tables(toy_library(mission, tmp_path))
    slews = {"rise": (0.055, 0.055, 0.07), "fall": (0.046, 0.059, 0.05)}

    def run(rise, fall):
        return paths.Direct({"rise": rise, "fall": fall}, {}, slews)

    sums, problems = paths.check_cell_sum(short, cells, run(0.2275 * 0.9801, 0.203078 * 1.0199), SLEW, LOAD,
                                          "toy")
    assert sums == {"rise": pytest.approx(0.2275, abs=1e-6), "fall": pytest.approx(0.203078, abs=1e-6)}
    assert problems == []
    _, problems = paths.check_cell_sum(short, cells, run(0.2275 * 0.9799, 0.203078 * 1.0201), SLEW, LOAD,
                                       "toy")
    assert [problem.split(":")[1].split()[1] for problem in problems] == ["rise", "fall"]
    assert "outside -2 to +2 % of the sum" in problems[0]


# ----------------------------------------------------------------------
# Path and testbench
# ----------------------------------------------------------------------

def test_chain_edges_alternate_through_the_inverters(library):
    path = paths.chain(library, "sd_lhstd")
    assert [stage.cell for stage in path.stages] == ["sd_inv"] * 10 + ["sd_lhstd"]
    assert path.edges("rise") == ["rise", "fall"] * 5 + ["rise", "rise"]
    assert path.input_edge("fall") == "fall"
    assert path.nodes[0] == "n0" and path.nodes[-1] == "x" and len(path.nodes) == 12


def test_a_chain_that_inverts_or_has_no_shifter_is_refused(library):
    with pytest.raises(paths.PathError, match="inverts"):
        paths.chain(library, "sd_lhstd", count=9)
    with pytest.raises(paths.PathError, match="not a level shifter"):
        paths.chain(library, "sd_inv")


def test_verilog_names_each_path_after_its_shifter(library):
    text = paths.verilog([paths.chain(library, "sd_lhstd")])
    assert text.startswith("module path_study (a_sd_lhstd, x_sd_lhstd);")
    assert "  sd_inv sd_lhstd_u01 (.A(a_sd_lhstd), .Y(sd_lhstd_n1));" in text
    assert "  sd_inv sd_lhstd_u10 (.A(sd_lhstd_n9), .Y(sd_lhstd_n10));" in text
    assert "  sd_lhstd sd_lhstd_u11 (.A(sd_lhstd_n10), .X(x_sd_lhstd));" in text
    assert text.count(" sd_inv ") == 10


def conditions(mission):
    return dataclasses.replace(build.conditions(mission, mission.corner("lo_0")), models="* models")


def test_deck_times_every_stage_on_its_own_edge(mission, library):
    path = paths.chain(library, "sd_lhstd")
    netlists = {name: (Path(f"/aged/{name}.spice"), library.cells[name].ports) for name in ("sd_inv", "sd_lhstd")}
    text, names = paths.deck(path, conditions(mission), netlists, 0.0072, 0.053, 5.0, "lo_0")
    assert "XS01 n0 n1 vddl vss sd_inv" in text and "XS11 n10 x vddl vddh vss sd_lhstd" in text
    assert "VVDDH vddh 0 1.6" in text and "VVDDL vddl 0 1.2" in text and "VVSS vss 0 0" in text
    assert "meas tran path_rise trig v(n0) val=0.6 rise=1 targ v(x) val=0.8 rise=1" in text
    assert "meas tran stage_rise_01 trig v(n0) val=0.6 rise=1 targ v(n1) val=0.6 fall=1" in text
    assert "meas tran stage_rise_11 trig v(n10) val=0.6 rise=1 targ v(x) val=0.8 rise=1" in text
    assert "meas tran slew_rise_11 trig v(x) val=0.32 rise=1 targ v(x) val=1.28 rise=1" in text
    second = 0.05 + conditions(mission).ramp(0.053) + 5.0
    assert f"meas tran slew_fall_01 trig v(n1) val=0.24 td={second * 1e-9:.6e} rise=1" in text
    assert "CLOAD x 0 7.200000e-15" in text
    assert len(names) == 2 * (2 + 2 * 11)

    # The input is the tables' own edge at 0.053 ns, rising first: its row of
    # the edge file puts the input trip point 0.818507 slews after its start
    pwl = [float(word) for word in text.split("PWL(")[1].split(")")[0].split()]
    times, volts = pwl[0::2], pwl[1::2]
    assert len(times) == 1 + 2 * 31 and volts[:2] == [0, 0] and volts[31] == 1.2 and volts[-1] == 0
    assert times[volts.index(0.6)] == pytest.approx((0.05 + 0.818507 * 0.053) * 1e-9, rel=1e-6)


def echo(values):
    return "@@path " + " ".join(f"{name}={value}" for name, value in values.items()) + "\n"


def direct_values(path):
    values = {}
    for edge, rail in (("rise", 1.6), ("fall", 0.0)):
        values[f"path_{edge}"] = 1.1e-9
        values[f"end_{edge}"] = rail
        for index in range(1, 12):
            values[f"stage_{edge}_{index:02d}"] = 1.1e-9 / 11
            values[f"slew_{edge}_{index:02d}"] = 5e-11
    return values


def test_direct_result_is_read_from_its_echo_line(library):
    path = paths.chain(library, "sd_lhstd")
    names = paths.measure_names(path)
    run = paths.read_direct(echo(direct_values(path)), path, names, 1.6, "toy")
    assert run.delay == {"rise": pytest.approx(1.1), "fall": pytest.approx(1.1)}
    assert len(run.stages["fall"]) == 11 and run.slews["rise"][0] == pytest.approx(0.05)


@pytest.mark.parametrize("change, message", [
    ({"slew_fall_04": "failed"}, "measure slew_fall_04 failed"),
    ({"end_rise": 1.58}, "has not settled after its rise edge"),
    ({"end_fall": 0.017}, "has not settled after its fall edge"),
    ({"stage_rise_05": 2e-10}, "stage delays add up"),
    ({"stage_rise_05": 1.1e-9 / 11 + 1.2e-14}, "stage delays add up"),
    ({"path_fall": -1.1e-9}, "not positive"),
])
def test_a_garbled_or_unsettled_direct_run_fails(library, change, message):
    path = paths.chain(library, "sd_lhstd")
    values = direct_values(path)
    values.update(change)
    with pytest.raises(paths.PathError, match=message):
        paths.read_direct(echo(values), path, paths.measure_names(path), 1.6, "toy")


def test_stage_delays_may_differ_from_the_path_by_its_rounding(library):
    # 1.1 ns rounds by up to 5.5 fs in its sixth digit, and so may the sum
    path = paths.chain(library, "sd_lhstd")
    values = direct_values(path)
    values["stage_rise_05"] = 1.1e-9 / 11 + 1.0e-14
    run = paths.read_direct(echo(values), path, paths.measure_names(path), 1.6, "toy")
    assert sum(run.stages["rise"]) == pytest.approx(1.1 + 1e-5, abs=1e-9)


def test_a_direct_run_without_its_line_or_with_a_stray_word_fails(library):
    path = paths.chain(library, "sd_lhstd")
    names = paths.measure_names(path)
    with pytest.raises(paths.PathError, match="no single result line"):
        paths.read_direct("Error: no such vector\n", path, names, 1.6, "toy")
    with pytest.raises(paths.PathError, match="measure extra=1 failed"):
        paths.read_direct(echo({**direct_values(path), "extra": 1}), path, names, 1.6, "toy")


# ----------------------------------------------------------------------
# Shifts from the t = 0 table
# ----------------------------------------------------------------------

HEADER = "corner,cell,device,polarity,vstress_v,vgs_v,vth0_v,alpha,seconds,ageing_c,dvth_v,extrapolated\n"
ROWS = ["lo_0,sd_inv,XMP,p,1.2000,1.1993,0.4746,0.5002,0,75,0.0000000,no\n",
        "lo_0,sd_lhstd,XMPI1,p,1.2000,1.1993,0.4746,0.5002,0,75,0.0000000,no\n",
        "lo_0,sd_lhstd,XMPI2,p,1.2000,1.1991,0.4746,0.5001,0,75,0.0000000,no\n",
        "lo_0,sd_lhstd,XMP1,p,1.6000,1.5974,0.4266,0.5006,0,75,0.0000000,no\n",
        "lo_0,sd_lhstd,XMP2,p,1.6000,1.5984,0.4266,0.5021,0,75,0.0000000,no\n",
        "lo_0,sd_lhstd,XMPO,p,1.6000,1.5974,0.4266,0.5006,0,75,0.0000000,no\n"]


def shift_table(folder, rows):
    path = folder / "results" / "shifts" / "lo_0.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "".join(rows))


def test_shifts_at_any_time_follow_from_the_t0_table(mission, library, tmp_path):
    shift_table(tmp_path, ROWS)
    found = paths.stresses(tmp_path, mission, mission.pairs[0], library)
    assert [entry.device for entry in found["sd_lhstd"]] == ["XMPI1", "XMPI2", "XMP1", "XMP2", "XMPO"]
    assert found["sd_inv"][0].alpha == 0.5002 and found["sd_lhstd"][3].vgs == 1.5984

    # The committed lo_10y netlists were made from the same figures
    time = paths.GridTime("10y", 10 * YEAR, True)
    texts = paths.aged_texts(mission, mission.pairs[0], time, library, found)
    for name in ("sd_inv", "sd_lhstd"):
        assert texts[name] == (ROOT / "cells" / "aged" / "lo_10y" / f"{name}.spice").read_text(), name


def test_a_device_never_stressed_has_no_vgs(mission, library, tmp_path):
    shift_table(tmp_path, ROWS[:-1] + [ROWS[-1].replace("1.5974,0.4266", ",0.4266")])
    assert paths.stresses(tmp_path, mission, mission.pairs[0], library)["sd_lhstd"][-1].vgs is None


@pytest.mark.parametrize("rows, message", [
    (ROWS[:-1], "no row for sd_lhstd/XMPO"),
    (ROWS + ROWS[-1:], "sd_lhstd/XMPO appears twice"),
    (ROWS[:-1] + [ROWS[-1].replace("0.5006", "half")], "unreadable row"),
    (ROWS[:-1] + [ROWS[-1].replace("XMPO", "XMQ9")], "no device XMQ9"),
    (ROWS[:-1] + [ROWS[-1].replace(",p,", ",n,")], "polarity"),
])
def test_a_missing_or_garbled_shift_table_fails(mission, library, tmp_path, rows, message):
    shift_table(tmp_path, rows)
    with pytest.raises(paths.PathError, match=message):
        paths.stresses(tmp_path, mission, mission.pairs[0], library)


def test_no_shift_table_fails(mission, library, tmp_path):
    with pytest.raises(paths.PathError, match="lo_0.csv"):
        paths.stresses(tmp_path, mission, mission.pairs[0], library)


# ----------------------------------------------------------------------
# Gate lines and method B's libraries
# ----------------------------------------------------------------------

def test_the_gate_cannot_run_without_a_delay_at_a_mission_corner():
    found, result = study_of([0.0, HOUR], {"spice": [1.0, 1.1], "method_a": [0.9, 1.0], "method_b": [0.9]})
    with pytest.raises(paths.PathError, match="Method B STA has no delay at lo_t1; the gate cannot run"):
        paths.gate(found)
    result.missing["method_b"] = "sd_lhstd not among the CI cells"
    del result.delays["method_b"]
    paths.gate(found)
    assert len(found.comparisons["method_a"]) == 4 and found.comparisons["method_b"] == []
    lines = paths.gate_lines(found)
    assert lines[0].startswith("paths: Method A STA within 10 % of direct SPICE on 4 of 4 edges at 2 corners")
    assert lines[1] == ("paths: Method B STA built no path; not built: sd_lhstd at lo (sd_lhstd not among the "
                        "CI cells)")
    del result.missing["method_b"]
    with pytest.raises(paths.PathError, match="Method B STA: no path was compared"):
        paths.gate_lines(found)


def test_ci_leaves_out_the_cells_it_does_not_fit(mission, tmp_path):
    from sidrift import fit
    settings = fit.load(ROOT / "config" / "fit.toml", mission)
    cells = ["sd_inv", "sd_lhstd", "sd_ndls", "sd_dsls"]
    pair = mission.pairs[0]
    assert paths.fit_left_out(settings, cells, False, tmp_path, pair) == {}
    assert sorted(paths.fit_left_out(settings, cells, True, tmp_path, pair)) == ["sd_dsls", "sd_ndls"]

    # A part that the configuration leaves out, without a stored fit
    left = dataclasses.replace(settings, left_out={"sd_lhstd/lo": "delay 1.2 of the bound"})
    assert paths.fit_left_out(left, cells, False, tmp_path, pair) == {
        "sd_lhstd": f"left out by {settings.path}: delay 1.2 of the bound"}
    assert paths.fit_left_out(left, cells, False, tmp_path, mission.pairs[1]) == {}


def test_method_b_tables_must_equal_the_signed_off_library(mission, tmp_path):
    written = toy_library(mission, tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    signed = toy_library(mission, other)
    paths.same_tables(written, signed, ["sd_inv", "sd_lhstd"], "toy")
    signed.write_text(signed.read_text().replace('"0.1, 0.16"', '"0.1, 0.161"', 1))
    with pytest.raises(paths.PathError, match="differs from"):
        paths.same_tables(written, signed, ["sd_inv", "sd_lhstd"], "toy")
    with pytest.raises(paths.PathError, match="has no sd_buf"):
        paths.same_tables(written, written, ["sd_buf"], "toy")


# ----------------------------------------------------------------------
# Logic paths
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def logic_library():
    mission = config.load(ROOT / "config" / "mission.toml")
    return build.Library.load(mission, ["sd_inv", "sd_nand2", "sd_nor2", "sd_lhstd"])


def test_a_logic_chain_holds_each_side_input_at_its_non_controlling_level(logic_library):
    path = paths.logic_chain(logic_library, "nand_nor", ["sd_nand2", "sd_nor2"], 3)
    assert [stage.cell for stage in path.stages] == ["sd_nand2", "sd_nor2", "sd_nand2"]
    assert [stage.held for stage in path.stages] == [(("B", "VDDL"),), (("B", "VSS"),), (("B", "VDDL"),)]
    assert path.load.cell == "sd_inv" and path.load.held == ()
    assert path.cells == ["sd_nand2", "sd_nor2", "sd_inv"]
    assert path.edges("rise") == ["rise", "fall", "rise", "fall"]
    assert path.title == "nand_nor, 3 stages loaded by sd_inv"


def test_a_logic_chain_across_domains_or_without_stages_is_refused(logic_library):
    with pytest.raises(paths.PathError, match="stays in one domain"):
        paths.logic_chain(logic_library, "mixed", ["sd_inv", "sd_lhstd"], 2)
    with pytest.raises(paths.PathError, match="no stages"):
        paths.logic_chain(logic_library, "empty", ["sd_inv"], 0)
    with pytest.raises(paths.PathError, match="needs sd_buf"):
        paths.logic_chain(logic_library, "buffers", ["sd_buf"], 2)


def test_logic_verilog_ties_side_inputs_and_places_the_load(logic_library):
    text = paths.verilog([paths.logic_chain(logic_library, "nn", ["sd_nand2", "sd_nor2"], 2)])
    assert text.startswith("module path_study (a_nn, x_nn);")
    assert "  wire nn_n1, nn_xl;" in text
    assert "  sd_nand2 nn_u01 (.A(a_nn), .Y(nn_n1), .B(1'b1));" in text
    assert "  sd_nor2 nn_u02 (.A(nn_n1), .Y(x_nn), .B(1'b0));" in text
    assert "  sd_inv nn_load (.A(x_nn), .Y(nn_xl));" in text


def test_logic_deck_ties_side_inputs_to_their_supplies_and_loads_the_output(mission, logic_library):
    path = paths.logic_chain(logic_library, "nn", ["sd_nand2", "sd_nor2"], 2)
    netlists = {name: (Path(f"/aged/{name}.spice"), logic_library.cells[name].ports) for name in path.cells}
    text, names = paths.deck(path, conditions(mission), netlists, 0.0, 0.053, 5.0, "lo_0")
    assert "XS01 n0 vddl n1 vddl vss sd_nand2" in text and "XS02 n1 vss x vddl vss sd_nor2" in text
    assert "XLOAD x x_load vddl vss sd_inv" in text
    assert "CLOAD" not in text and "VVDDH" not in text
    assert ".include /aged/sd_inv.spice" in text
    assert "meas tran path_rise trig v(n0) val=0.6 rise=1 targ v(x) val=0.6 rise=1" in text
    assert len(names) == 2 * (2 + 2 * 2)


# Two sd_inv loaded by a third, no port load. Rise: u1 falls at slew 0.055
# into u2's fall capacitance 0.0055 (both axes 0.5), 0.035 ns and slew
# 0.055; u2 rises into the load's rise capacitance 0.0028 (load axis 0.2),
# 0.032 ns. Fall: u1 rises into 0.0028, 0.032 ns and slew 0.046 (slew axis
# 0.4); u2 falls into 0.0055 at slew axis 0.4, 0.0335 ns.
LOGIC_HAND = {"rise": ([0.035, 0.032], 0.067), "fall": ([0.032, 0.0335], 0.0655)}


def check_against_hand(path, toy, hand, folder):
    """The table sum of each edge, stage by stage, and OpenSTA's path delay against the hand values."""
    _, cells = readback.timing_tables(toy)
    timed = paths.time_library([path], toy, folder, SLEW, 0.0)[path.name]
    for edge, (stages, total) in hand.items():
        found, delays = paths.table_sum(path, cells, edge, SLEW, 0.0)
        assert delays == pytest.approx(stages, abs=1e-6), edge
        assert found == pytest.approx(total, abs=1e-6), edge
        assert timed.delay[edge] == pytest.approx(total, abs=1e-6), edge
    return cells


def test_logic_table_sum_and_opensta_against_a_hand_calculation(mission, library, tmp_path):
    path = paths.logic_chain(library, "two", ["sd_inv"], 2)
    cells = check_against_hand(path, toy_library(mission, tmp_path), LOGIC_HAND, tmp_path / "sta")

    # A port load adds to the load cell's pin
    found, delays = paths.table_sum(path, cells, "rise", SLEW, 0.0027)
    assert delays[1] == pytest.approx(0.5 * 0.020 * 0.5 + 0.5 * 0.050 * 0.5 + 0.5 * 0.030 * 0.5 + 0.5 * 0.070 * 0.5,
                                      abs=1e-6)


def test_a_fanout_chain_places_each_load_with_a_load_of_its_own(logic_library):
    path = paths.logic_chain(logic_library, "fan", ["sd_inv", "sd_nand2"], 2, fanout=3)
    assert [stage.cell for stage in path.stages] == ["sd_inv", "sd_nand2"]
    assert path.load_inputs == 3 and paths.logic_chain(logic_library, "one", ["sd_inv"], 2).load_inputs == 1
    assert path.title == "fan, 2 stages driving 3 sd_inv, each loaded by one more"
    assert [(suffix, driven_by, drives) for suffix, _, driven_by, drives in path.loads("x")] == [
        ("load01", "x", "x_load01"), ("next01", "x_load01", "x_next01"),
        ("load02", "x", "x_load02"), ("next02", "x_load02", "x_next02"),
        ("load03", "x", "x_load03"), ("next03", "x_load03", "x_next03")]
    for fanout in (-1, True, 2.0):
        with pytest.raises(paths.PathError, match="is not a count"):
            paths.logic_chain(logic_library, "fan", ["sd_inv"], 2, fanout=fanout)


def test_fanout_verilog_and_deck_place_every_load(mission, logic_library):
    path = paths.logic_chain(logic_library, "fan", ["sd_inv", "sd_nand2"], 2, fanout=2)
    text = paths.verilog([path])
    assert "  wire fan_n1, x_fan_load01, x_fan_next01, x_fan_load02, x_fan_next02;" in text
    assert "  sd_nand2 fan_u02 (.A(fan_n1), .Y(x_fan), .B(1'b1));" in text
    assert "  sd_inv fan_load02 (.A(x_fan), .Y(x_fan_load02));" in text
    assert "  sd_inv fan_next02 (.A(x_fan_load02), .Y(x_fan_next02));" in text
    netlists = {name: (Path(f"/aged/{name}.spice"), logic_library.cells[name].ports) for name in path.cells}
    deck, _ = paths.deck(path, conditions(mission), netlists, 0.0, 0.053, 5.0, "lo_0")
    assert "XLOAD01 x x_load01 vddl vss sd_inv" in deck and "XNEXT01 x_load01 x_next01 vddl vss sd_inv" in deck
    assert "XLOAD02 x x_load02 vddl vss sd_inv" in deck and "XNEXT02 x_load02 x_next02 vddl vss sd_inv" in deck
    assert "XLOAD " not in deck and "XLOAD03" not in deck and "CLOAD" not in deck


# Two sd_inv driving two more, each loaded by one more, no port load. Rise:
# u1 as in LOGIC_HAND, 0.035 ns and slew 0.055; u2 rises into twice the rise
# capacitance, 0.0056 (load axis 0.5111), 0.5 * (0.020 + 0.030 * 0.5111)
# + 0.5 * (0.030 + 0.040 * 0.5111) = 0.0428889 ns. Fall: u1 as in LOGIC_HAND,
# 0.032 ns and slew 0.046; u2 falls into twice the fall capacitance, 0.011,
# past the last load (load axis 1.1111, the last interval extended), at
# slew axis 0.4: 0.6 * (0.015 + 0.025 * 1.1111) + 0.4 * (0.025 + 0.035 *
# 1.1111) = 0.0512222 ns.
FANOUT_HAND = {"rise": ([0.035, 0.0428889], 0.0778889), "fall": ([0.032, 0.0512222], 0.0832222)}


def test_fanout_table_sum_and_opensta_against_a_hand_calculation(mission, library, tmp_path):
    path = paths.logic_chain(library, "fan", ["sd_inv"], 2, fanout=2)
    check_against_hand(path, toy_library(mission, tmp_path), FANOUT_HAND, tmp_path / "sta")


PATHS = """
[[path]]
name    = "nand_nor_4"
pattern = ["sd_nand2", "sd_nor2"]
stages  = 4
pairs   = ["lo"]

[[path]]
name    = "inv_3"
pattern = ["sd_inv"]
stages  = 3
pairs   = ["lo", "hi"]
"""


def test_logic_paths_are_read(mission, tmp_path):
    path = tmp_path / "paths.toml"
    path.write_text(PATHS)
    found = paths.logic.read_paths(path, mission)
    assert found == [paths.logic.LogicPath("nand_nor_4", ("sd_nand2", "sd_nor2"), 4, ("lo",)),
                     paths.logic.LogicPath("inv_3", ("sd_inv",), 3, ("lo", "hi"))]
    assert [entry.name for entry in paths.logic.read_paths(ROOT / "config" / "paths.toml", mission)]
    path.write_text(PATHS.replace("stages  = 3", "stages  = 3\nfanout  = 8"))
    assert paths.logic.read_paths(path, mission)[1].fanout == 8


def test_the_fanout_paths_of_the_gate_cover_each_logic_cell_at_both_pairs(mission):
    found = {entry.name: entry for entry in paths.logic.read_paths(ROOT / "config" / "paths.toml", mission)
             if entry.fanout}
    for cell in ("sd_inv", "sd_nand2", "sd_nor2"):
        chosen = [entry for entry in found.values() if entry.pattern[-1] == cell and entry.stages == 2]
        assert sorted(entry.fanout for entry in chosen) == [4, 8, 16], cell
        assert all(set(entry.pairs) == {"lo", "hi"} for entry in chosen if entry.fanout < 16), cell


@pytest.mark.parametrize("change, message", [
    (("stages  = 4", "stages  = 0"), "must be a positive count"),
    (("stages  = 4", "stages  = true"), "must be a positive count"),
    (("stages  = 4", "stages  = 4\nfanout  = 0"), "fanout 0 must be a positive count"),
    (("stages  = 4", "stages  = 4\nfanout  = false"), "fanout False must be a positive count"),
    (("stages  = 4", 'stages  = 4\nfanout  = "4"'), "fanout '4' must be a positive count"),
    (("stages  = 4", "stages  = 4\ncount = 2"), "unknown key 'count'"),
    (('"sd_nor2"]', '"sd_xor2"]'), "must list cells"),
    (('pairs   = ["lo"]', 'pairs   = ["nokit"]'), "no pair named 'nokit'"),
    (('pairs   = ["lo"]', "pairs   = []"), "at least one pair"),
    (('name    = "inv_3"', 'name    = "nand_nor_4"'), "path names repeat"),
    (('name    = "inv_3"', 'name    = "Inv 3"'), "lower-case"),
    (("[[path]]", "[[paths]]"), "path"),
    (("stages  = 4", "stages  = "), "Invalid value"),
])
def test_a_garbled_logic_path_fails(mission, tmp_path, change, message):
    path = tmp_path / "paths.toml"
    path.write_text(PATHS.replace(*change))
    with pytest.raises(paths.PathError, match=message):
        paths.logic.read_paths(path, mission)


def test_a_missing_paths_file_fails(mission, tmp_path):
    with pytest.raises(paths.PathError, match="paths.toml"):
        paths.logic.read_paths(tmp_path / "paths.toml", mission)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_worst_edge_of_each_path_is_found_in_either_order(order):
    items = [paths.Comparison("method_a", "lo", "one", "10y", "rise", 0.95, 1.0, 10.0),
             paths.Comparison("method_a", "lo", "two", "10y", "fall", 0.80, 1.0, 10.0),
             paths.Comparison("method_a", "lo", "one", "5y", "fall", 0.91, 1.0, 10.0)]
    found = paths.worst_by_path([items[index] for index in order])
    assert {item.path: (item.time, item.edge) for item in found} == {"one": ("5y", "fall"), "two": ("10y", "fall")}


def test_the_cell_sum_range_is_read(tmp_path):
    assert paths.logic.read_cell_sum(ROOT / "config" / "paths.toml") == pytest.approx((-0.02, 0.02))
    path = tmp_path / "paths.toml"
    path.write_text(PATHS + "[cell_sum]\nbelow_pct = 2.5\nabove_pct = 1\n")
    assert paths.logic.read_cell_sum(path) == pytest.approx((-0.025, 0.01))


@pytest.mark.parametrize("table, message", [
    ("below_pct = -1\nabove_pct = 1\n", "below_pct of 0 or more"),
    ("below_pct = 1\nabove_pct = -1\n", "above_pct above -below_pct"),
    ("below_pct = true\nabove_pct = 1\n", "below_pct of 0 or more"),
    ("below_pct = 1\n", "below_pct of 0 or more"),
    ("below_pct = 1\nabove_pct = 1\nspread = 2\n", "unknown key 'spread'"),
])
def test_a_garbled_cell_sum_range_fails(tmp_path, table, message):
    path = tmp_path / "paths.toml"
    path.write_text(PATHS + "[cell_sum]\n" + table)
    with pytest.raises(paths.PathError, match=message):
        paths.logic.read_cell_sum(path)
    path.write_text(PATHS)
    with pytest.raises(paths.PathError, match=r"missing \[cell_sum\]"):
        paths.logic.read_cell_sum(path)

