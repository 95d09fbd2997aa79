# ----------------------------------------------------------------------
# test_compare.py  Largest change between two builds
# ----------------------------------------------------------------------

import numpy
import pytest

from sidrift import compare
from sidrift.characterisation import liberty
from sidrift.characterisation.characterise import Arc, CellModel
from sidrift.config import Corner, MissionTime

ORIGIN = liberty.Origin("0123456789ab", "ngspice-test", "sky130A test build")
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def model(change=None):
    """sd_inv on a two-by-two grid; change names one entry to move, as (kind, i, j, new value)."""
    tables = {name: numpy.array([[0.1, 0.2], [0.3, 0.4]]) + offset
              for offset, name in zip((0, 1, 4, 5), ("cell_rise", "cell_fall", "rise_power", "fall_power"))}
    tables["rise_transition"] = numpy.array([[0.02, 0.08], [0.03, 0.09]])
    tables["fall_transition"] = numpy.array([[0.01, 0.05], [0.02, 0.06]])
    capacitance = {"A": (0.0018, 0.0017)}
    leakage = {"!A": 0.02, "A": 80.0}
    if change is not None:
        kind, i, j, value = change
        if kind == "capacitance":
            capacitance = {"A": (value, 0.0017)}
        elif kind == "leakage":
            leakage = {"!A": value, "A": 80.0}
        else:
            tables[kind][i, j] = value
    arc = Arc("A", "negative_unate", {}, tables)
    return CellModel("sd_inv", "!A", "Y", ["A"], "VDDL", "VDDL", ["VDDL", "VSS"], "VSS", [0.01, 0.1],
                     [0.001, 0.01], {"A": arc}, capacitance, leakage)


def write(mission, path, change=None):
    corner = Corner(mission.pairs[0], MissionTime("10y", 315576000.0))
    path.write_text(liberty.library("sidrift_lo_10y", corner, mission, [model(change)], {"sd_inv": []}, ORIGIN))
    return path


def changed(mission, tmp_path, change):
    before = write(mission, tmp_path / "before.lib")
    after = write(mission, tmp_path / "after.lib", change)
    return compare.largest(compare.compare(before, after))


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("picoseconds, passes", [(0.099, True), (0.101, False)])
def test_delay_change_just_either_side_of_a_tenth_of_a_picosecond(mission, tmp_path, picoseconds, passes):
    # 0.1 % of 0.1 ns is 0.1 fs, so the absolute limit holds here
    found = changed(mission, tmp_path, ("cell_rise", 0, 0, 0.1 + picoseconds * 1e-3))
    assert (found["cell_rise"].share <= 1) is passes


@pytest.mark.parametrize("share, passes", [(0.00099, True), (0.00101, False)])
def test_long_delay_change_just_either_side_of_a_tenth_of_a_percent(mission, tmp_path, share, passes):
    # 0.1 % of 1.4 ns is 1.4 ps, above the 0.1 ps floor
    found = changed(mission, tmp_path, ("cell_fall", 1, 1, 1.4 * (1 + share)))
    assert (found["cell_fall"].share <= 1) is passes


@pytest.mark.parametrize("picoseconds, passes", [(0.099, True), (0.101, False)])
def test_slew_change_just_either_side_of_a_tenth_of_a_picosecond(mission, tmp_path, picoseconds, passes):
    found = changed(mission, tmp_path, ("fall_transition", 1, 1, 0.06 - picoseconds * 1e-3))
    assert (found["fall_transition"].share <= 1) is passes


@pytest.mark.parametrize("kind, before", [("rise_power", 4.1), ("capacitance", 0.0018), ("leakage", 0.02)])
@pytest.mark.parametrize("share, passes", [(0.00099, True), (0.00101, False)])
def test_energy_capacitance_and_leakage_just_either_side_of_a_tenth_of_a_percent(mission, tmp_path, kind, before,
                                                                                  share, passes):
    found = changed(mission, tmp_path, (kind, 0, 0, before * (1 - share)))
    assert (found[kind].share <= 1) is passes


def test_unchanged_libraries_have_no_change(mission, tmp_path):
    found = changed(mission, tmp_path, None)
    assert set(found) == set(TIME_TABLES) | {"rise_power", "fall_power", "capacitance", "leakage"}
    assert all(change.share == 0 for change in found.values())


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_largest_change_is_found_in_either_order(order):
    changes = [compare.Change("rise_power", place, 1.0, 1.0 + share * 1e-3) for place, share in zip("ab", order)]
    found = compare.largest(changes)["rise_power"]
    assert found.place == ("b" if order[1] > order[0] else "a") and found.share == pytest.approx(3.0)


def test_change_of_a_zero_value_is_beyond_any_share():
    assert compare.Change("leakage", "x", 0.0, 1e-9).share == float("inf")
    assert compare.Change("leakage", "x", 0.0, 0.0).share == 0


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def test_command_fails_on_a_change_beyond_the_limit(mission, tmp_path, capsys):
    before = write(mission, tmp_path / "before.lib")
    after = write(mission, tmp_path / "after.lib", ("cell_fall", 1, 0, 1.31))
    assert compare.main([str(before), str(after)]) == 1
    assert "changed beyond 0.1 ps or 0.1 %" in capsys.readouterr().err
    assert compare.main([str(before), str(before)]) == 0


@pytest.mark.parametrize("damage", ["missing", "garbled", "other cell"])
def test_missing_or_garbled_library_fails(mission, tmp_path, damage):
    before = write(mission, tmp_path / "before.lib")
    after = tmp_path / "after.lib"
    if damage == "garbled":
        after.write_text(before.read_text()[:400])
    elif damage == "other cell":
        after.write_text(before.read_text().replace("sd_inv", "sd_other"))
    with pytest.raises(compare.CompareError):
        compare.compare(before, after)


def test_folder_without_the_same_files_fails(mission, tmp_path):
    (tmp_path / "before").mkdir()
    (tmp_path / "after").mkdir()
    write(mission, tmp_path / "before" / "a.lib")
    with pytest.raises(compare.CompareError, match="lacks a.lib"):
        compare.compare(tmp_path / "before", tmp_path / "after")


SAMPLES = ("kind,label,dvref_v,seconds,p_A,dvth_XMP,power_uw,characterise_s,A/cell_rise/0/0,leakage_nw/!A,"
           "capacitance_pf/A/rise\n"
           "train,train00,0.05,3600,0.5,0.04,2.5,{seconds},{delay},0.02,{capacitance}\n"
           "held,held_1y_0.1,0.06,3e7,0.1,0.05,,3.0,0.2,0.03,0.0016\n")


@pytest.mark.parametrize("delay, passes", [(0.10009, True), (0.10011, False)])
def test_sample_change_ignores_run_time_and_judges_each_entry(tmp_path, delay, passes):
    (tmp_path / "before.csv").write_text(SAMPLES.format(seconds=12.0, delay=0.1, capacitance=0.0017))
    (tmp_path / "after.csv").write_text(SAMPLES.format(seconds=6.0, delay=delay, capacitance=0.0017))
    found = compare.largest(compare.compare(tmp_path / "before.csv", tmp_path / "after.csv"))
    assert set(found) == {"cell_rise", "leakage", "study power", "shift", "capacitance"}
    assert (found["cell_rise"].share <= 1) is passes


@pytest.mark.parametrize("capacitance, passes", [(0.0017016, True), (0.0017018, False)])
def test_sample_capacitance_change_is_judged_within_a_tenth_of_a_percent(tmp_path, capacitance, passes):
    (tmp_path / "before.csv").write_text(SAMPLES.format(seconds=12.0, delay=0.1, capacitance=0.0017))
    (tmp_path / "after.csv").write_text(SAMPLES.format(seconds=6.0, delay=0.1, capacitance=capacitance))
    found = compare.largest(compare.compare(tmp_path / "before.csv", tmp_path / "after.csv"))
    assert (found["capacitance"].share <= 1) is passes


@pytest.mark.parametrize("after", [
    SAMPLES.format(seconds=6.0, delay="x", capacitance=0.0017),
    SAMPLES.format(seconds=6.0, delay=0.1, capacitance=0.0017).replace("train00", "train01"),
    SAMPLES.format(seconds=6.0, delay="0.1,0.1", capacitance=0.0017),
    SAMPLES.format(seconds=6.0, delay=0.1, capacitance="1.7f"),
])
def test_garbled_or_mismatched_samples_fail(tmp_path, after):
    (tmp_path / "before.csv").write_text(SAMPLES.format(seconds=12.0, delay=0.1, capacitance=0.0017))
    (tmp_path / "after.csv").write_text(after)
    with pytest.raises(compare.CompareError):
        compare.compare(tmp_path / "before.csv", tmp_path / "after.csv")
