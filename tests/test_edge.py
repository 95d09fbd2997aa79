# ----------------------------------------------------------------------
# test_edge.py  Input edge: table, rows, fixed point and tail cut
# ----------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy
import pytest

from sidrift import config
from sidrift.characterisation import build, characterise, edge, liberty, readback

ROOT = Path(__file__).resolve().parents[1]
THRESHOLDS = (0.2, 0.8)

# A toy edge whose rows differ: at 0.1 ns the input trip point lies 0.5
# slews after the start, at 1 ns 0.7
TOY = """
[[pair]]
name    = "lo"
vddl    = 1.2
slew_ns = [0.1, 1.0]
shares  = [0, 0.2, 0.5, 0.8, 1]
rise = [[-0.5, -0.4, 0, 0.6, 1.5], [-0.7, -0.5, 0, 0.5, 2.0]]
fall = [[-0.6, -0.3, 0, 0.7, 1.0], [-0.8, -0.4, 0, 0.6, 3.0]]
"""


def toy(tmp_path, text=TOY):
    path = tmp_path / "edge.toml"
    path.write_text(text)
    return edge.read(path, THRESHOLDS)


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def test_times_of_a_row_against_a_hand_calculation(tmp_path):
    table = toy(tmp_path)["lo"]

    # 0.1 ns: the rise row from its start, times the slew
    assert table.times("rise", 0.1) == pytest.approx([0, 0.01, 0.05, 0.11, 0.2])

    # 0.4 ns takes the row of 0.1 ns, the nearer one, scaled to its own slew;
    # a derate of 0.5 puts the trip points half a slew apart
    assert table.times("fall", 0.4) == pytest.approx([0, 0.12, 0.24, 0.52, 0.64])
    assert table.times("fall", 0.4, derate=0.5) == pytest.approx([0, 0.06, 0.12, 0.26, 0.32])

    # 0.6 ns takes the row of 1 ns, in the last interval
    assert table.times("rise", 0.6) == pytest.approx([0, 0.12, 0.42, 0.72, 1.62])
    assert table.duration(0.6) == pytest.approx(max(1.62, 3.8 * 0.6))


def test_the_nearest_row_is_taken_and_the_first_of_equals(tmp_path):
    table = toy(tmp_path)["lo"]
    assert list(table.row("rise", 0.3)) == [-0.5, -0.4, 0, 0.6, 1.5]
    assert list(table.row("rise", 0.7)) == [-0.7, -0.5, 0, 0.5, 2.0]
    halves = dataclasses.replace(table, slews=(0.25, 0.75))
    assert list(halves.row("rise", 0.5)) == [-0.5, -0.4, 0, 0.6, 1.5]
    with pytest.raises(edge.EdgeError, match="'up' is not rise or fall"):
        table.row("up", 0.3)


def test_points_rise_from_low_and_fall_from_high(tmp_path):
    table = toy(tmp_path)["lo"]
    rising = table.points("rise", 0.1, 0.05, 0.0, 1.2)
    assert [volts for _, volts in rising] == pytest.approx([0, 0.24, 0.6, 0.96, 1.2])
    assert [time for time, _ in rising] == pytest.approx([5e-11, 6e-11, 1e-10, 1.6e-10, 2.5e-10])
    falling = table.points("fall", 0.1, 0.0, 0.0, 1.2)
    assert [volts for _, volts in falling] == pytest.approx([1.2, 0.96, 0.6, 0.24, 0])
    assert falling[2][0] == pytest.approx(0.6e-10)


@pytest.mark.parametrize("change, message", [
    (("shares  = [0, 0.2", "shares  = [0.1, 0.2"), "shares must rise from 0 to 1"),
    (("slew_ns = [0.1, 1.0]", "slew_ns = [1.0, 0.1]"), "slews must be positive and rise"),
    (("[-0.5, -0.4, 0, 0.6, 1.5]", "[-0.5, -0.4, 0, 0.6, 0.5]"), "rise row at 0.1 ns does not rise"),
    (("[-0.5, -0.4, 0, 0.6, 1.5]", "[-0.5, -0.4, 0, 0.61, 1.5]"), "spans 1.010000"),
    (("[-0.5, -0.4, 0, 0.6, 1.5]", "[-0.5, -0.4, 0, 0.6]"), "needs 5 finite times"),
    (("[-0.5, -0.4, 0, 0.6, 1.5]", "[-0.5, -0.4, 0, 0.6, nan]"), "needs 5 finite times"),
    (("fall = [", "falls = ["), "lacks or garbles 'fall'"),
    (("[[pair]]", "[[pairs]]"), "no \\[\\[pair\\]\\] table"),
    (("vddl    = 1.2", "vddl    = "), "not TOML"),
])
def test_a_garbled_edge_file_fails(tmp_path, change, message):
    with pytest.raises(edge.EdgeError, match=message):
        toy(tmp_path, TOY.replace(*change))


def test_a_missing_edge_file_or_a_repeated_pair_fails(tmp_path):
    with pytest.raises(edge.EdgeError, match="absent.toml: unreadable"):
        edge.read(tmp_path / "absent.toml", THRESHOLDS)
    with pytest.raises(edge.EdgeError, match="pair lo appears twice"):
        toy(tmp_path, TOY + TOY)


def test_covering_needs_the_pair_its_voltage_and_every_slew(tmp_path):
    tables = toy(tmp_path)
    pair = config.Pair("lo", 1.2, 1.6)
    assert edge.covering(tables, pair, [0.1, 1.0], "toy") is tables["lo"]
    with pytest.raises(edge.EdgeError, match="no row at 0.5 ns"):
        edge.covering(tables, pair, [0.1, 0.5], "toy")
    with pytest.raises(edge.EdgeError, match="no table for pair hi"):
        edge.covering(tables, config.Pair("hi", 1.4, 1.8), [0.1], "toy")
    with pytest.raises(edge.EdgeError, match="made at VDDL 1.2 V, not 1.3 V"):
        edge.covering(tables, config.Pair("lo", 1.3, 1.7), [0.1], "toy")


# ----------------------------------------------------------------------
# Shapes, cuts and gaps
# ----------------------------------------------------------------------

def test_a_cut_row_continues_straight_to_the_rails():
    shape = numpy.array([10.0 * share for share in edge.SHARES])
    shape[edge.SHARES.index(0.005)] = 0.04
    shape[edge.SHARES.index(0.995)] = 9.96
    shares, row = edge.cut_row(shape, 0.005)
    assert shares[:3] == [0.0, 0.005, 0.01] and shares[-3:] == [0.99, 0.995, 1.0]

    # 0.04 at 0.005 and 0.1 at 0.01 reach share 0 at 0.04 - 0.005 * 12 = -0.02;
    # 9.9 at 0.99 and 9.96 at 0.995 reach share 1 at 9.96 + 0.005 * 12 = 10.02
    assert row[0] == pytest.approx(-0.02) and row[-1] == pytest.approx(10.02)
    assert row[1:-1] == pytest.approx([value for share, value in zip(edge.SHARES, shape) if 0.005 <= share <= 0.995])


def test_normalised_shape_puts_the_trip_points_one_apart():
    times = [2.0 + 3.0 * share for share in edge.SHARES]
    shape = edge.normalised(times, THRESHOLDS)
    assert shape == pytest.approx([(share - 0.5) / 0.6 for share in edge.SHARES])
    assert edge.ramp_shape(THRESHOLDS) == pytest.approx(shape)


def test_a_slew_without_a_fixed_point_takes_the_least_slew_that_has_one():
    found = {0.01: None, 0.023: "shape 23", 0.053: "shape 53"}
    filled, sources = edge.fill_gaps(found, [0.01, 0.023, 0.053], "toy")
    assert filled == {0.01: "shape 23", 0.023: "shape 23", 0.053: "shape 53"}
    assert sources == {0.01: 0.023, 0.023: 0.023, 0.053: 0.053}
    with pytest.raises(edge.EdgeError, match="no slew has a fixed point"):
        edge.fill_gaps({0.01: None}, [0.01], "toy")


def move(cut, reference, moved):
    return edge.CutMove("lo", cut, "cell_rise", 0.1, 0.001, reference, moved)


def test_a_cut_move_just_past_its_limit_fails_the_cut():
    # 0.1 % of 0.2 ns is 0.2 ps, above the 0.1 ps floor; 0.05 ns gives the floor
    assert move(0.002, 0.2, 0.2 + 0.199e-3).share < 1 < move(0.002, 0.2, 0.2 + 0.201e-3).share
    assert move(0.002, 0.05, 0.05 - 0.099e-3).share < 1 < move(0.002, 0.05, 0.05 - 0.101e-3).share
    moves = [move(0.02, 0.2, 0.21), move(0.01, 0.2, 0.2 + 0.201e-3), move(0.005, 0.2, 0.2), move(0.002, 0.2, 0.2)]
    assert edge.chosen_cut(moves) == 0.005
    assert edge.chosen_cut(moves[::-1]) == 0.005
    with pytest.raises(edge.EdgeError, match="no tail cut keeps sd_inv's entries"):
        edge.chosen_cut([move(cut, 0.2, 0.21) for cut in edge.CUTS])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_move_is_found_in_either_order(order):
    tables = [{"cell_rise": [[0.1, 0.2]], "cell_fall": [[0.1, 0.2]], "rise_transition": [[0.1, 0.2]],
               "fall_transition": [[0.1, 0.2]]} for _ in range(2)]
    tables[1]["fall_transition"] = [[0.1, 0.2003]]
    tables[1]["cell_rise"] = [[0.1001, 0.2]]

    def model(values):
        return characterise.CellModel("sd_inv", "!A", "Y", ["A"], "VDDL", "VDDL", ["VDDL", "VSS"], "VSS", [0.1],
                                      [0.001, 0.002], {"A": characterise.Arc("A", "negative_unate", {}, {
                                          name: numpy.array(rows) for name, rows in values.items()})})

    first, second = (model(tables[index]) for index in order)
    found = edge.largest_move("lo", 0.002, first, second, [0.1], [0.001, 0.002])
    assert (found.table, found.load_pf) == ("fall_transition", 0.002)
    assert found.share == pytest.approx(1.5, rel=2e-3)


# ----------------------------------------------------------------------
# The committed edge against ngspice
# ----------------------------------------------------------------------

@pytest.fixture
def inverter(mission):
    library = build.Library.load(mission, ["sd_inv"])
    zero = config.Corner(mission.pairs[0], mission.times[0])
    return (library.cells["sd_inv"], build.CELLS / "sd_inv.spice"), build.conditions(mission, zero)


def test_the_first_grid_slew_has_no_fixed_point(inverter, tmp_path):
    # sd_inv hands on more than 10 ps with no load at all
    driver, conditions = inverter
    assert edge.fixed_point(driver, conditions, 0.01, tmp_path) is None


def test_the_committed_row_is_sd_invs_fixed_point(mission, inverter, tmp_path):
    # A second run of the fixed point at lo and 0.053 ns gives the committed
    # row; the load that it finds is the one the file gives
    driver, conditions = inverter
    shapes, loads = edge.fixed_point(driver, conditions, 0.053, tmp_path)
    table = mission.edge(mission.pairs[0])
    text = mission.edge_path.read_text()
    assert "cut = 0.002" in text
    for direction in edge.EDGES:
        shares, row = edge.cut_row(shapes[direction], 0.002)
        assert tuple(shares) == table.shares
        assert row == pytest.approx(table.row(direction, 0.053), abs=1e-4)
    assert f"{loads['rise']:.6g}" in text and f"{loads['fall']:.6g}" in text


def test_a_fixed_point_that_does_not_converge_fails(inverter, tmp_path):
    driver, conditions = inverter
    with pytest.raises(edge.EdgeError, match="has not converged in 1 rounds"):
        edge.fixed_point(driver, conditions, 0.053, tmp_path, rounds=1)


# ----------------------------------------------------------------------
# The edge in the deck and in Liberty
# ----------------------------------------------------------------------

def test_the_deck_drives_the_pin_with_the_edge_at_its_trip_points(mission, inverter):
    # The alter line of a rising input at 0.123 ns crosses 20, 50 and 80 % of
    # 1.2 V where the row puts them, from the edge's start at 0.05 ns
    _, conditions = inverter
    line = characterise._levels(build.Library.load(mission, ["sd_inv"]).cells["sd_inv"], "A", {}, conditions, True,
                                0.123)
    numbers = [float(word) for word in line.split("= [")[1].split("]")[0].split()]
    times, volts = numpy.array(numbers[0::2]), numpy.array(numbers[1::2])
    crossings = numpy.interp([0.24, 0.6, 0.96], volts[1:], times[1:]) * 1e9
    row = conditions.edge.row("rise", 0.123)
    start = 0.05 - row[0] * 0.123
    assert crossings == pytest.approx([start + row[9] * 0.123, start, start + row[21] * 0.123], abs=1e-9)
    assert crossings[2] - crossings[0] == pytest.approx(0.123, abs=1e-9)


def test_every_written_input_names_the_edge_and_the_library_holds_it(mission, tmp_path):
    corner = mission.corner("lo_0")
    model = characterise.CellModel("sd_inv", "!A", "Y", ["A"], "VDDL", "VDDL", ["VDDL", "VSS"], "VSS", [0.01, 0.1],
                                   [0.001, 0.01], {"A": characterise.Arc("A", "negative_unate", {}, {
                                       name: numpy.array([[0.02, 0.05], [0.03, 0.07]]) for name in
                                       ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                        "rise_power", "fall_power")})}, {"A": (0.002, 0.0021)},
                                   {"!A": 0.02, "A": 0.03})
    text = liberty.library("sidrift_lo_0", corner, mission, [model], {}, liberty.Origin("0" * 12, "ngspice-test",
                                                                                         "sky130A"))
    assert 'driver_waveform_rise : "sd_inv_rise";' in text and 'driver_waveform_fall : "sd_inv_fall";' in text
    library = readback.parse(text)
    assert readback._problems(library, "toy") == []
    groups = {readback.attribute_value(group, "driver_waveform_name"): group
              for group in library.get_groups("normalized_driver_waveform")}
    table = mission.edge(corner.pair)
    rows = numpy.array(groups["sd_inv_fall"].get_array("values"), dtype=float)
    assert rows[2] == pytest.approx(table.times("fall", 0.053), rel=1e-5)
    assert rows[2][-1] == pytest.approx((table.row("fall", 0.053)[-1] - table.row("fall", 0.053)[0]) * 0.053,
                                        rel=1e-5)

    # A pin that names no waveform, or a library without one, is refused
    broken = readback.parse(text.replace('driver_waveform_fall : "sd_inv_fall";',
                                         'driver_waveform_fall : "sd_inv_other";'))
    assert any("names no normalized_driver_waveform" in problem for problem in readback._problems(broken, "toy"))
    bare = readback.parse(text.replace('driver_waveform_rise : "sd_inv_rise";', ""))
    assert any("driver_waveform_rise is missing" in problem for problem in readback._problems(bare, "toy"))
