# ----------------------------------------------------------------------
# test_liberty.py  Table lookup and Liberty writer
# ----------------------------------------------------------------------

import dataclasses
import json
import re

import numpy
import pytest
from liberty.parser import parse_liberty

from sidrift import kit
from sidrift.characterisation import characterise, liberty, readback, spice
from sidrift.aged import DeviceAge
from sidrift.characterisation.characterise import Arc, CellModel
from sidrift.config import Corner, MissionTime

# Every corner of every cell differs
TABLE = liberty.Table([1.0, 2.0, 4.0], [10.0, 20.0, 50.0],
                      [[1.0, 3.0, 7.0], [11.0, 19.0, 29.0], [41.0, 53.0, 71.0]])


# ----------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------

def test_on_grid_values_are_returned_exactly():
    for i, x in enumerate(TABLE.index_1):
        for j, y in enumerate(TABLE.index_2):
            assert TABLE.lookup(x, y) == TABLE.values[i, j]


def test_off_grid_in_both_axes():
    # x = 1.5, y = 15: the middle of the first cell, (1 + 3 + 11 + 19) / 4 = 8.5
    assert TABLE.lookup(1.5, 15.0) == pytest.approx(8.5)
    # x = 1.25, y = 12: u = 0.25, v = 0.2
    # 0.75 * 0.8 * 1 + 0.75 * 0.2 * 3 + 0.25 * 0.8 * 11 + 0.25 * 0.2 * 19 = 0.6 + 0.45 + 2.2 + 0.95 = 4.2
    assert TABLE.lookup(1.25, 12.0) == pytest.approx(4.2)


def test_off_grid_in_the_last_interval_of_both_axes():
    # x = 3, y = 25: u = 0.5, v = 1/6 in the cell 19, 29, 53, 71
    # 0.5 * (5/6 * 19 + 1/6 * 29) + 0.5 * (5/6 * 53 + 1/6 * 71) = 10.3333 + 28 = 38.3333
    assert TABLE.lookup(3.0, 25.0) == pytest.approx(38.333333, rel=1e-6)


def test_one_axis_off_grid_each_way():
    # x on the grid at 2, y = 35 between 20 and 50: (19 + 29) / 2 = 24
    assert TABLE.lookup(2.0, 35.0) == pytest.approx(24.0)
    # y on the grid at 20, x = 3 between 2 and 4: (19 + 53) / 2 = 36
    assert TABLE.lookup(3.0, 20.0) == pytest.approx(36.0)


def test_beyond_the_grid_extends_the_end_interval():
    # x = 5: u = 1.5 on the last interval; y = 50 on the grid: 29 + 1.5 * (71 - 29) = 92
    assert TABLE.lookup(5.0, 50.0) == pytest.approx(92.0)
    # x = 0.5: u = -0.5 on the first interval; y = 10: 1 - 0.5 * (11 - 1) = -4
    assert TABLE.lookup(0.5, 10.0) == pytest.approx(-4.0)


@pytest.mark.parametrize("index_1, index_2, values", [
    ([1.0, 2.0], [10.0, 20.0], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]),
    ([2.0, 1.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 4.0]]),
    ([1.0], [10.0], [[1.0]]),
])
def test_garbled_table_fails(index_1, index_2, values):
    with pytest.raises(liberty.LibertyError):
        liberty.Table(index_1, index_2, values)


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

ORIGIN = liberty.Origin("0123456789ab", "ngspice-test", "sky130A test build")


def model():
    # The rise transition crosses the 0.1 ns top of the slew index at 1.5 of
    # the second row's load interval, the fall transition never does
    slews, loads = [0.01, 0.1], [0.001, 0.01]
    tables = {name: numpy.array([[0.1, 0.2], [0.3, 0.4]]) + offset for offset, name in enumerate(
        ("cell_rise", "cell_fall", "", "", "rise_power", "fall_power")) if name}
    tables["rise_transition"] = numpy.array([[0.02, 0.08], [0.03, 0.12]])
    tables["fall_transition"] = numpy.array([[0.01, 0.05], [0.02, 0.06]])
    arc = Arc("A", "negative_unate", {}, tables)
    return CellModel("sd_inv", "!A", "Y", ["A"], "VDDL", "VDDL", ["VDDL", "VSS"], "VSS", slews, loads,
                     {"A": arc}, {"A": (0.0018, 0.0017)}, {"!A": 0.02, "A": 80.0})


def written(mission, celsius=75.0):
    mission.ageing_temperature_c = celsius
    corner = Corner(mission.pairs[0], MissionTime("10y", 315576000.0))
    text = liberty.library("sidrift_lo_10y", corner, mission, [model()], {"sd_inv": []}, ORIGIN)
    return text, parse_liberty(text)


def test_library_reads_back_with_its_groups(mission):
    text, library = written(mission)
    assert library.args == ["sidrift_lo_10y"]
    assert [list(entry) for entry in library.get_attributes("voltage_map")] == [
        ["VDDL", 1.2], ["VDDH", 1.6], ["VSS", 0]]
    cell = library.get_groups("cell")[0]
    assert {group.args[0] for group in cell.get_groups("pg_pin")} == {"VDDL", "VSS"}
    output = [pin for pin in cell.get_groups("pin") if pin.args[0] == "Y"][0]
    assert output["related_power_pin"] == "VDDL"
    timing = output.get_groups("timing")[0]
    values = timing.get_groups("cell_fall")[0].get_array("values")
    assert numpy.allclose(values, [[1.1, 1.2], [1.3, 1.4]])
    assert "Model extrapolation: no." in text


def test_extrapolated_temperature_is_flagged_in_the_header(mission):
    text, _ = written(mission, celsius=150.0)
    assert "Model extrapolation: yes, T_A is outside -40..125 C." in text


def test_header_lists_only_the_shifted_devices(mission):
    # 0.0123 V is 12.30 mV; the unshifted nMOS comes first and must be left out
    ages = {"sd_inv": [DeviceAge(device="XMN", polarity="n", vstress=1.2, vgs=None, vth0=0.48, alpha=0.0,
                                 shift=0.0),
                       DeviceAge(device="XMP", polarity="p", vstress=1.2, vgs=1.2, vth0=0.52, alpha=0.5,
                                 shift=0.0123)]}
    corner = Corner(mission.pairs[0], MissionTime("10y", 315576000.0))
    text = liberty.library("sidrift_lo_10y", corner, mission, [model()], ages, ORIGIN)
    shifts = [line for line in text.splitlines() if "Shifts:" in line]
    assert len(shifts) == 1
    assert "sd_inv/XMP 12.30 mV" in shifts[0]
    assert "XMN" not in shifts[0]


def test_header_names_commit_simulator_and_kit(mission):
    text, _ = written(mission)
    assert "Generator commit 0123456789ab." in text
    assert "Simulator ngspice-test; kit sky130A test build, process section tt." in text


def test_thresholds_are_written_from_the_configuration(mission):
    mission = dataclasses.replace(mission, thresholds=characterise.Thresholds(0.4, 0.6, 0.1, 0.8, 1.0))
    _, library = written(mission)
    assert library["input_threshold_pct_rise"] == library["input_threshold_pct_fall"] == 40
    assert library["output_threshold_pct_rise"] == library["output_threshold_pct_fall"] == 60
    assert library["slew_lower_threshold_pct_rise"] == 10
    assert library["slew_upper_threshold_pct_fall"] == 80


def test_every_pin_has_its_power_down_function_and_transition_limit(mission):
    _, library = written(mission)
    cell = library.get_groups("cell")[0]
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert str(pins["A"]["power_down_function"]).strip('"') == "!VDDL + VSS"
    assert str(pins["Y"]["power_down_function"]).strip('"') == "!VDDL + VSS"
    assert pins["A"]["max_transition"] == pins["Y"]["max_transition"] == 0.1
    # Rise transition row 0.03, 0.12 ns over 1 to 10 fF crosses 0.1 ns at 7/9 of the interval
    assert pins["Y"]["max_capacitance"] == pytest.approx(0.008)
    power = pins["Y"].get_groups("internal_power")[0]
    assert str(power["related_pg_pin"]) == "VDDL"


def test_shifter_output_powers_down_with_either_rail(mission):
    library = parse_liberty(shifter_library(mission))
    shifter = [cell for cell in library.get_groups("cell") if cell.args[0] == "sd_lhstd"][0]
    pins = {pin.args[0]: pin for pin in shifter.get_groups("pin")}
    assert str(pins["X"]["power_down_function"]).strip('"') == "!VDDL + !VDDH + VSS"
    assert str(pins["A"]["power_down_function"]).strip('"') == "!VDDL + VSS"
    assert str(pins["X"].get_groups("internal_power")[0]["related_pg_pin"]) == "VDDH"


# ----------------------------------------------------------------------
# Output load limit
# ----------------------------------------------------------------------

def limit_model(rise, fall, loads=(1.0, 2.0, 4.0)):
    model_ = model()
    model_.slews, model_.loads = [0.1, 0.2], list(loads)
    model_.arcs["A"].tables["rise_transition"] = numpy.array(rise)
    model_.arcs["A"].tables["fall_transition"] = numpy.array(fall)
    return model_


def test_load_limit_in_the_last_interval():
    # Row 0.5, 0.8, 1.4 crosses 1.0 at 1/3 of 2..4: 2.6667, rounded down to 2.666
    low = [[0.2, 0.3, 0.5], [0.3, 0.4, 0.6]]
    assert liberty.load_limit(limit_model([[0.3, 0.5, 0.9], [0.5, 0.8, 1.4]], low), 1.0) == pytest.approx(2.666)


def test_load_limit_takes_the_least_crossing_in_either_order():
    # Rise crosses at 3.0 (0.9 to 1.1 over 2..4); fall at 1.5 (0.5 to 1.5 over 1..2)
    early = [[0.5, 1.5, 2.0], [0.5, 1.5, 2.1]]
    late = [[0.5, 0.9, 1.1], [0.4, 0.8, 0.95]]
    assert liberty.load_limit(limit_model(late, early), 1.0) == pytest.approx(1.5)
    assert liberty.load_limit(limit_model(early, late), 1.0) == pytest.approx(1.5)


def test_load_limit_is_the_last_load_where_nothing_crosses():
    quiet = [[0.1, 0.2, 0.3], [0.2, 0.3, 0.4]]
    assert liberty.load_limit(limit_model(quiet, quiet), 1.0) == 4.0


def test_load_limit_just_past_and_just_inside():
    # Exactly at the limit is allowed; a hair above the limit at the last load is not
    at = [[0.2, 0.5, 1.0], [0.1, 0.2, 0.3]]
    over = [[0.2, 0.5, 1.0001], [0.1, 0.2, 0.3]]
    quiet = [[0.1, 0.2, 0.3], [0.2, 0.3, 0.4]]
    assert liberty.load_limit(limit_model(at, quiet), 1.0) == 4.0
    assert liberty.load_limit(limit_model(over, quiet), 1.0) < 4.0


def test_transition_above_the_limit_at_the_least_load_fails():
    with pytest.raises(liberty.LibertyError, match="at the least load, above the 1 ns limit"):
        liberty.load_limit(limit_model([[0.3, 0.5, 0.9], [1.2, 1.3, 1.4]], [[0.1] * 3] * 2), 1.0)


# ----------------------------------------------------------------------
# Origin
# ----------------------------------------------------------------------

def test_kit_version_is_read_from_open_pdks(tmp_path, monkeypatch):
    info = {"build": {"open_pdks": "9.9.9"}, "commit": {"open_pdks": "abcdef0123456789"},
            "primitive": {"sky130_fd_pr": "0011223344556677"}}
    (tmp_path / "nokit" / ".config").mkdir(parents=True)
    (tmp_path / "nokit" / ".config" / "nodeinfo.json").write_text(json.dumps(info))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.version.cache_clear()
    assert kit.version("nokit") == "nokit from open_pdks 9.9.9 (commit abcdef012345), sky130_fd_pr 001122334455"


@pytest.mark.parametrize("text, message", [(None, "cannot be told"), ("{", "cannot read"),
                                           ('{"build": {}}', "cannot read")])
def test_missing_or_garbled_kit_version_fails(tmp_path, monkeypatch, text, message):
    (tmp_path / "nokit" / ".config").mkdir(parents=True)
    if text is not None:
        (tmp_path / "nokit" / ".config" / "nodeinfo.json").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.version.cache_clear()
    with pytest.raises(kit.KitError, match=message):
        kit.version("nokit")


def test_simulator_release_is_read_from_ngspice():
    assert re.fullmatch(r"ngspice-[0-9]+.*", spice.version())


# ----------------------------------------------------------------------
# Read-back of the required groups and attributes
# ----------------------------------------------------------------------

def shifter_library(mission):
    inverter = model()
    shifter = model()
    shifter.name, shifter.function, shifter.output = "sd_lhstd", "A", "X"
    shifter.output_supply = "VDDH"
    shifter.supplies = ["VDDL", "VDDH", "VSS"]
    shifter.arcs["A"].sense = "positive_unate"
    mission.sites["sd_lhstd"] = 8
    corner = Corner(mission.pairs[0], MissionTime("0", 0.0))
    return liberty.library("sidrift_lo_0", corner, mission, [inverter, shifter], {}, ORIGIN)


def test_written_shifter_library_holds_every_attribute(mission):
    text = shifter_library(mission)
    assert readback.problems_of(text) == []
    assert "std_cell_main_rail : true;" in text and "level_shifter_type : LH;" in text


@pytest.mark.parametrize("line", ["      level_shifter_data_pin : true;", "    is_level_shifter : true;",
                                  "      std_cell_main_rail : true;", "      input_signal_level : VDDL;",
                                  "    dont_use : true;", "  voltage_map (VDDH, 1.6);",
                                  "      related_ground_pin : VSS;",
                                  "      power_down_function : \"!VDDL + !VDDH + VSS\";",
                                  "        related_pg_pin : VDDH;", "      max_capacitance : 0.008;"])
def test_library_lacking_an_attribute_fails(mission, tmp_path, line):
    text = shifter_library(mission)
    assert line + "\n" in text
    path = tmp_path / "lacking.lib"
    path.write_text(text.replace(line + "\n", "", 1))
    with pytest.raises(readback.ReadbackError):
        readback.check(path)
    assert readback.main([str(path)]) == 1


def test_wrong_level_shifter_type_fails(mission):
    text = shifter_library(mission).replace("level_shifter_type : LH;", "level_shifter_type : HL;")
    assert any("level_shifter_type is HL" in problem for problem in readback.problems_of(text))


def test_garbled_or_missing_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { cell (y) { area : ; \n")
    with pytest.raises(readback.ReadbackError, match="parser refused"):
        readback.check(path)
    with pytest.raises(readback.ReadbackError, match="no such file"):
        readback.check(tmp_path / "absent.lib")
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"library (x) { \xff\xfe }\n")
    with pytest.raises(readback.ReadbackError, match="not a text file"):
        readback.check(binary)
    assert readback.main([str(binary)]) == 1


def test_voltage_ranges_span_the_pairs_in_either_order(mission):
    forward = shifter_library(mission)
    mission.pairs.reverse()
    backward = shifter_library(mission)
    for text in (forward, backward):
        assert "input_voltage_range (1.2, 1.4);" in text
        assert "output_voltage_range (1.6, 1.8);" in text


# ----------------------------------------------------------------------
# Cell models read back
# ----------------------------------------------------------------------

def unrounded():
    """A cell whose capacitances, leakage and transitions carry more than six digits."""
    cell = model()
    cell.capacitance = {"A": (0.00181132449, 0.00181107121)}
    cell.leakage = {"!A": 0.0213456789, "A": 12.3456549}
    cell.arcs["A"].tables["rise_transition"] = numpy.array([[0.0212345678, 0.0812345678],
                                                            [0.0312345678, 0.1212345678]])
    return cell


def test_a_library_read_back_and_written_again_is_the_same_file(mission):
    corner = Corner(mission.pairs[0], MissionTime("0", 0.0))
    text = liberty.library("sidrift_lo_0", corner, mission, [unrounded()], {}, ORIGIN)
    models = readback.cell_models_of(text)
    assert list(models) == ["sd_inv"]
    again = liberty.library("sidrift_lo_0", corner, mission, list(models.values()), {}, ORIGIN)
    assert again == text
    back = models["sd_inv"]
    assert (back.inputs, back.output, back.function, back.input_supply, back.ground) == (["A"], "Y", "!A", "VDDL",
                                                                                        "VSS")
    assert back.capacitance == {"A": (0.00181132, 0.00181107)}
    assert back.arcs["A"].tables["cell_fall"].tolist() == [[1.1, 1.2], [1.3, 1.4]]
    assert back.arcs["A"].tables["fall_power"].tolist() == [[5.1, 5.2], [5.3, 5.4]]


def test_the_mean_leakage_is_that_of_the_written_states(mission):
    # 0.0213457 and 12.3457 as written average to 6.18352, where the unrounded
    # states give 6.18350; the capacitances 0.00181132 and 0.00181107 give
    # 0.00181119, where the unrounded ones give 0.00181120
    corner = Corner(mission.pairs[0], MissionTime("0", 0.0))
    text = liberty.library("sidrift_lo_0", corner, mission, [unrounded()], {}, ORIGIN)
    assert "cell_leakage_power : 6.18352;" in text
    assert "      capacitance : 0.00181119;" in text


@pytest.mark.parametrize("old, new, message", [
    ("      rise_capacitance : 0.0018;\n", "", "rise_capacitance is missing"),
    ('      function : "!A";\n', "", "lacks its function"),
    ("          values ( \\\n            \"5.1, 5.2\"", "          values ( \\\n            \"5.1, x\"", "not numbers"),
    ("        related_pin : \"A\";\n        related_pg_pin", "        related_pin : \"B\";\n        related_pg_pin",
     "no arc of its own"),
    ('      when : "A";\n', "", "has no when"),
])
def test_a_garbled_cell_fails_to_read_back(mission, old, new, message):
    corner = Corner(mission.pairs[0], MissionTime("0", 0.0))
    text = liberty.library("sidrift_lo_0", corner, mission, [model()], {}, ORIGIN)
    assert old in text
    with pytest.raises(readback.ReadbackError, match=message):
        readback.cell_models_of(text.replace(old, new, 1))
