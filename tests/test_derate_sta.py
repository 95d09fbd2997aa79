# ----------------------------------------------------------------------
# test_derate_sta.py  Derate SDC applied by OpenSTA, against hand values
# ----------------------------------------------------------------------

import numpy
import pytest

from sidrift import derate
from sidrift.characterisation import liberty
from sidrift.characterisation.characterise import Arc, CellModel

SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.01]

# Timed point: the last grid entry of every table
SLEW = 0.1
LOAD = 0.01

# Fresh delays in ns; every corner of every table differs
FRESH = {
    "sd_inv": {"cell_rise": [[0.050, 0.080], [0.060, 0.090]],
               "cell_fall": [[0.040, 0.070], [0.045, 0.075]]},
    "sd_buf": {"cell_rise": [[0.100, 0.130], [0.120, 0.160]],
               "cell_fall": [[0.090, 0.115], [0.105, 0.140]]},
}

# Aged over fresh, entry by entry. Each table's largest and least ratio sit
# at different entries, and rise and fall differ, so a swapped edge, a
# swapped late and early or a factor of 2 all change the timed delays.
RATIOS = {
    "lo_5y": {
        "sd_inv": {"cell_rise": [[1.30, 1.20], [0.95, 1.10]], "cell_fall": [[1.02, 1.05], [0.97, 1.01]]},
        "sd_buf": {"cell_rise": [[1.15, 1.40], [1.20, 0.92]], "cell_fall": [[0.98, 1.08], [1.12, 1.03]]},
    },
    "lo_10y": {
        "sd_inv": {"cell_rise": [[1.60, 1.45], [0.90, 1.35]], "cell_fall": [[1.04, 1.09], [0.94, 1.02]]},
        "sd_buf": {"cell_rise": [[1.30, 1.70], [1.35, 0.88]], "cell_fall": [[0.96, 1.16], [1.24, 1.06]]},
    },
}

# Expected arrivals in ns at the timed point, worked from the tables above.
# The inverter's output rise follows its input fall, so it takes the -fall
# derate: at lo_5y late 0.090 * 1.30 = 0.117 and early 0.090 * 0.95 =
# 0.0855; its output fall takes the -rise derate, 0.075 * 1.05 = 0.07875 and
# 0.075 * 0.97 = 0.07275. The buffer keeps its edge: 0.160 * 1.40 = 0.224,
# 0.160 * 0.92 = 0.1472, 0.140 * 1.12 = 0.1568 and 0.140 * 0.98 = 0.1372.
EXPECTED = {
    "lo_5y": {("y", "rise", "max"): 0.117,  ("y", "rise", "min"): 0.0855,
              ("y", "fall", "max"): 0.07875, ("y", "fall", "min"): 0.07275,
              ("x", "rise", "max"): 0.224,  ("x", "rise", "min"): 0.1472,
              ("x", "fall", "max"): 0.1568, ("x", "fall", "min"): 0.1372},
    # 0.090 * 1.60, 0.090 * 0.90, 0.075 * 1.09, 0.075 * 0.94,
    # 0.160 * 1.70, 0.160 * 0.88, 0.140 * 1.24, 0.140 * 0.96
    "lo_10y": {("y", "rise", "max"): 0.144,  ("y", "rise", "min"): 0.081,
               ("y", "fall", "max"): 0.08175, ("y", "fall", "min"): 0.0705,
               ("x", "rise", "max"): 0.272,  ("x", "rise", "min"): 0.1408,
               ("x", "fall", "max"): 0.1736, ("x", "fall", "min"): 0.1344},
}

START = {"y": "a", "x": "b"}


# ----------------------------------------------------------------------
# Libraries and runs
# ----------------------------------------------------------------------

def model(name, delays):
    inverter = name == "sd_inv"
    tables = {table: numpy.array(values) for table, values in delays.items()}
    tables["rise_transition"] = numpy.array([[0.02, 0.05], [0.03, 0.06]])
    tables["fall_transition"] = numpy.array([[0.015, 0.04], [0.025, 0.05]])
    tables["rise_power"] = numpy.array([[0.001, 0.002], [0.003, 0.004]])
    tables["fall_power"] = numpy.array([[0.0015, 0.0025], [0.0035, 0.0045]])
    arc = Arc("A", "negative_unate" if inverter else "positive_unate", {}, tables)
    output = "Y" if inverter else "X"
    return CellModel(name, "!A" if inverter else "A", output, ["A"], "VDDL", "VDDL", ["VDDL", "VSS"], "VSS",
                     SLEWS, LOADS, {"A": arc}, {"A": (0.0018, 0.0017)}, {"!A": 0.02, "A": 0.03})


def write_library(folder, name, mission, ratios=None):
    models = []
    for cell, delays in FRESH.items():
        aged = {table: numpy.array(values) * (numpy.array(ratios[cell][table]) if ratios else 1.0)
                for table, values in delays.items()}
        models.append(model(cell, aged))
    header = liberty.Header(name, ("Test library of derate_pair.",), mission.thresholds, "tt_test", 25.0, 1.2,
                            (("VDDL", 1.2), ("VSS", 0.0)))
    path = folder / f"{name}.lib"
    path.write_text(liberty.write(header, models, {cell: 1.0 for cell in FRESH}, {}))
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    from conftest import ROOT
    from sidrift import config
    mission = config.load(ROOT / "config" / "mission.toml")
    folder = tmp_path_factory.mktemp("derate_sta")
    netlist = ROOT / "tests" / "cases" / "derate_pair.v"
    fresh_path = write_library(folder, "sidrift_lo_0", mission)
    library, fresh = derate.read_library(fresh_path)
    result = {"fresh": derate.time_paths(fresh_path, netlist, "derate_pair", folder / "fresh", SLEW, LOAD)}
    sdcs = {}
    for corner, ratios in RATIOS.items():
        _, aged = derate.read_library(write_library(folder, f"sidrift_{corner}", mission, ratios))
        entries = derate.cell_derates(fresh, aged)
        sdc = folder / f"sidrift_{corner}.sdc"
        sdc.write_text(derate.sdc_text(corner, library, entries, "0123456789ab"))
        sdcs[corner] = (sdc, entries)
        result[corner] = derate.time_paths(fresh_path, netlist, "derate_pair", folder / corner, SLEW, LOAD, sdc=sdc,
                                           through=list(result["fresh"].paths.values()),
                                           limits=[("sd_buf", "rise", 0.05)])
    return result, sdcs


def arrival(timing, output, edge, delay):
    return timing.paths[(START[output], output, edge, delay)].arrival


# ----------------------------------------------------------------------
# Derates applied by OpenSTA
# ----------------------------------------------------------------------

def test_fresh_run_times_the_table_entries(runs):
    timing = runs[0]["fresh"]
    assert timing.warnings == []
    for output, cell in (("y", "sd_inv"), ("x", "sd_buf")):
        for edge in ("rise", "fall"):
            for delay in ("max", "min"):
                assert arrival(timing, output, edge, delay) == pytest.approx(FRESH[cell][f"cell_{edge}"][1][1],
                                                                             abs=1e-6)


@pytest.mark.parametrize("corner", ["lo_5y", "lo_10y"])
def test_opensta_applies_each_corner_derate_by_input_edge(runs, corner):
    timing = runs[0][corner]
    assert timing.warnings == []
    for (output, edge, delay), expected in EXPECTED[corner].items():
        assert arrival(timing, output, edge, delay) == pytest.approx(expected, abs=1e-6), (output, edge, delay)


def test_derates_written_for_each_corner_match_the_hand_values(runs):
    # Largest and least ratio of the tables mapped to each input edge
    expected = {
        "lo_5y": {("sd_inv", "rise"): (1.05, 0.97), ("sd_inv", "fall"): (1.30, 0.95),
                  ("sd_buf", "rise"): (1.40, 0.92), ("sd_buf", "fall"): (1.12, 0.98)},
        "lo_10y": {("sd_inv", "rise"): (1.09, 0.94), ("sd_inv", "fall"): (1.60, 0.90),
                   ("sd_buf", "rise"): (1.70, 0.88), ("sd_buf", "fall"): (1.24, 0.96)},
    }
    for corner, (_, entries) in runs[1].items():
        assert {(entry.cell, entry.edge): (entry.late, entry.early) for entry in entries} == expected[corner]
        assert all(entry.limit is None for entry in entries)
    lines = runs[1]["lo_5y"][0].read_text().splitlines()
    assert "set_timing_derate -late -cell_delay -fall 1.3000 [get_lib_cells sidrift_lo_0/sd_inv]" in lines
    assert "set_timing_derate -early -cell_delay -fall 0.9500 [get_lib_cells sidrift_lo_0/sd_inv]" in lines


def test_input_capacitance_is_read_with_the_tables(tmp_path):
    from conftest import ROOT
    from sidrift import config
    mission = config.load(ROOT / "config" / "mission.toml")
    path = write_library(tmp_path, "sidrift_lo_0", mission)
    # Rise 1.8 fF and fall 1.7 fF, written as their mean
    assert derate.read_library(path)[1]["sd_inv"].capacitance == {"A": pytest.approx(0.00175, rel=1e-9)}
    path.write_text(path.read_text().replace("capacitance : 0.00175;", "capacitance : small;", 1))
    with pytest.raises(derate.DerateError, match="capacitance .small. is not a number"):
        derate.read_library(path)


def test_paths_are_timed_through_the_given_pins(runs):
    timing = runs[0]["lo_10y"]
    assert set(timing.through) == set(runs[0]["fresh"].paths)
    assert timing.through[("a", "y", "rise", "max")].arrival == pytest.approx(0.144, abs=1e-6)


def test_input_slew_above_a_cell_limit_is_reported(runs):
    # The buffer's input sees the 0.1 ns port slew against a 0.05 ns limit on its rising edge
    assert runs[0]["lo_5y"].slews == [("u_buf/A", "sd_buf", "rise", pytest.approx(0.1, abs=1e-6), 0.05)]
