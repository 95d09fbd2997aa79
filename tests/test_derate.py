# ----------------------------------------------------------------------
# test_derate.py  Method C, derate rule, SDC and path misses
# ----------------------------------------------------------------------

import dataclasses

import pytest

from sidrift import derate, fit
from sidrift.characterisation import liberty, readback

SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.004]
LIMITS = fit.Bounds(5.0, 2.0, {"logic": 0.015, "shifter": 0.14})
STUDY = "cell,corner,tau_01_ps,tau_10_ps,tau_prop_ps,power_uw\n"

# Every corner of every table differs, and the transitions differ from the
# delays so that a swapped table shows
INVERTER = {"cell_rise":       [[0.020, 0.040], [0.030, 0.050]],
            "cell_fall":       [[0.015, 0.035], [0.025, 0.045]],
            "rise_transition": [[0.012, 0.042], [0.018, 0.048]],
            "fall_transition": [[0.010, 0.030], [0.016, 0.036]]}
AGED_INVERTER = {"cell_rise":       [[0.023, 0.046], [0.034, 0.057]],
                 "cell_fall":       [[0.017, 0.041], [0.028, 0.052]],
                 "rise_transition": [[0.014, 0.049], [0.021, 0.055]],
                 "fall_transition": [[0.011, 0.034], [0.019, 0.041]]}


def table(rows):
    return liberty.Table(SLEWS[:len(rows)], list(LOADS), rows)


def cell(name, sense, tables, shifter=False, pin="A"):
    found = dict(INVERTER)
    found.update(tables)
    arc = readback.TimingArc(pin, sense, {kind: table(rows) for kind, rows in found.items()})
    return readback.CellTiming(name, shifter, {pin: arc})


def point(slew, load, fresh, aged, admitted=True, arc="A cell_rise"):
    return derate.Point(arc, slew, load, fresh, aged, admitted)


def study(path, tau_prop, power="2.70"):
    path.write_text(STUDY + f"sd_inv,lo_10y,19.0,21.0,{tau_prop},{power}\n")
    return path


# ----------------------------------------------------------------------
# Inverter ratio d(t)
# ----------------------------------------------------------------------

def test_inverter_ratio_against_two_typed_figures(tmp_path):
    fresh = study(tmp_path / "lo_0.csv", "20.0")
    aged = study(tmp_path / "lo_10y.csv", "23.5")
    # 23.5 ps / 20.0 ps
    assert derate.inverter_derate(fresh, aged) == pytest.approx(1.175, rel=1e-12)
    assert derate.inverter_derate(fresh, fresh) == 1.0


def test_inverter_power_ratio_against_two_typed_figures(tmp_path):
    fresh = study(tmp_path / "lo_0.csv", "20.0")
    aged = study(tmp_path / "lo_10y.csv", "23.5", power="2.97")
    # 2.97 uW / 2.70 uW, the power column and not tau_prop
    assert derate.inverter_derate(fresh, aged, "power_uw") == pytest.approx(1.1, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (STUDY + "sd_inv,lo_0,19.0,21.0,x,2.70\n", "not a number"),
    (STUDY + "sd_nor2,lo_0,19.0,21.0,20.0,2.70\n", "no single row"),
    (STUDY + "sd_inv,lo_0,19.0,21.0,nan,2.70\n", "not finite"),
    (STUDY + "sd_inv,lo_0,19.0,21.0,0.0,2.70\n", "not positive"),
    (STUDY + "sd_inv,lo_0,19.0,21.0,-20.0,2.70\n", "not positive"),
    ("cell,corner,tau_prop\nsd_inv,lo_0,20.0\n", "not a number"),
])
def test_garbled_or_non_positive_fresh_study_fails(tmp_path, text, message):
    fresh = tmp_path / "lo_0.csv"
    fresh.write_text(text)
    with pytest.raises(derate.DerateError, match=message):
        derate.inverter_derate(fresh, study(tmp_path / "lo_10y.csv", "23.5"))


def test_missing_or_garbled_aged_study_fails(tmp_path):
    fresh = study(tmp_path / "lo_0.csv", "20.0")
    with pytest.raises(derate.DerateError, match="no such file"):
        derate.inverter_derate(fresh, tmp_path / "absent.csv")
    with pytest.raises(derate.DerateError, match="not a number"):
        derate.inverter_derate(fresh, study(tmp_path / "lo_10y.csv", "2x.5"))


# ----------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------

def test_a_missing_library_fails(tmp_path):
    with pytest.raises(derate.DerateError, match="no such file"):
        derate.read_library(tmp_path / "sidrift_lo_10y.lib")


def test_matching_libraries_pass():
    fresh = {"sd_inv": cell("sd_inv", "negative_unate", {})}
    aged = {"sd_inv": cell("sd_inv", "negative_unate", AGED_INVERTER)}
    assert derate.matched(fresh, aged, "sidrift_lo_10y.lib") is None


@pytest.mark.parametrize("aged, message", [
    ({"sd_buf": cell("sd_buf", "negative_unate", {})}, "cells"),
    ({"sd_inv": cell("sd_inv", "negative_unate", {}), "sd_buf": cell("sd_buf", "positive_unate", {})}, "cells"),
    ({"sd_inv": cell("sd_inv", "negative_unate", {}, pin="B")}, "arcs"),
    ({"sd_inv": cell("sd_inv", "positive_unate", {})}, "positive_unate, fresh negative_unate"),
    ({"sd_inv": cell("sd_inv", "negative_unate", {"cell_fall": [[0.015, 0.035], [0.025, 0.045],
                                                                [0.065, 0.085]]})}, "another grid"),
])
def test_aged_library_that_differs_from_the_fresh_one_fails(aged, message):
    fresh = {"sd_inv": cell("sd_inv", "negative_unate", {})}
    with pytest.raises(derate.DerateError, match=message):
        derate.matched(fresh, aged, "sidrift_lo_10y.lib")


def test_aged_library_on_other_loads_fails():
    fresh = {"sd_inv": cell("sd_inv", "negative_unate", {})}
    aged = {"sd_inv": cell("sd_inv", "negative_unate", {})}
    aged["sd_inv"].arcs["A"].tables["cell_rise"] = liberty.Table(SLEWS[:2], [0.001, 0.005], INVERTER["cell_rise"])
    with pytest.raises(derate.DerateError, match="another grid"):
        derate.matched(fresh, aged, "sidrift_lo_10y.lib")


# ----------------------------------------------------------------------
# Method C
# ----------------------------------------------------------------------

def test_method_c_entry_and_power_against_a_hand_calculation():
    fresh = {"sd_inv": cell("sd_inv", "negative_unate", {}),
             "sd_lhstd": cell("sd_lhstd", "positive_unate", {}, shifter=True)}
    aged = {"sd_inv": cell("sd_inv", "negative_unate", AGED_INVERTER),
            "sd_lhstd": cell("sd_lhstd", "positive_unate", {}, shifter=True)}
    entries = derate.method_c("lo_10y", fresh, aged, 1.175, LIMITS, {"sd_inv": 2.70, "sd_lhstd": 27.0},
                              {"sd_inv": 3.10, "sd_lhstd": 27.3}, 1.12)

    # Four 2 x 2 tables and one power entry per cell
    assert len(entries) == 2 * (4 * 4 + 1)
    chosen = [entry for entry in entries if entry.part == "sd_inv" and entry.table == "cell_fall"
              and (entry.slew, entry.load) == (0.1, 0.004)]
    assert len(chosen) == 1
    top = chosen[0]
    assert (top.point, top.kind, top.pin) == ("lo_10y", "delay", "A")

    # 0.045 ns * 1.175 = 0.052875 ns against 0.052 ns: +0.875 ps
    # bound max(5 % of 52 ps, 2 ps) = 2.6 ps, share 0.336538
    assert top.predicted == pytest.approx(0.052875, rel=1e-12)
    assert top.reference == 0.052
    assert top.error * 1e3 == pytest.approx(0.875, rel=1e-9)
    assert top.share == pytest.approx(0.336538, rel=1e-5)

    # Power takes the inverter's power ratio, not d(t): 2.70 uW * 1.12 = 3.024 uW
    # against 3.10 uW, -0.076 uW on the 0.015 uW logic bound
    power = [entry for entry in entries if entry.kind == "power"]
    assert [entry.part for entry in power] == ["sd_inv", "sd_lhstd"]
    assert power[0].predicted == pytest.approx(3.024, rel=1e-12)
    assert power[0].error == pytest.approx(-0.076, rel=1e-9)
    assert power[0].bound == 0.015
    # 27.0 uW * 1.12 = 30.24 uW against 27.3 uW on the 0.14 uW shifter bound
    assert power[1].error == pytest.approx(2.94, rel=1e-9)
    assert power[1].bound == 0.14


def summary_entry(part, kind, predicted, reference, bound):
    return fit.Entry(part, "lo_10y", kind, "cell_rise", "A", 0.1, 0.001, predicted, reference, bound)


# Shares: sd_inv delay 0.4 and 0.6, sd_nor2 delay 0.4, sd_lhstd delay 0.5,
# sd_inv power 0.667 and sd_nor2 power 0.8
SUMMARY_ENTRIES = [
    summary_entry("sd_inv",   "delay", 0.102,  0.100, 0.005),
    summary_entry("sd_inv",   "delay", 0.097,  0.100, 0.005),
    summary_entry("sd_inv",   "slew",  0.050,  0.050, 0.002),
    summary_entry("sd_inv",   "power", 2.71,   2.70,  0.015),
    summary_entry("sd_nor2",  "delay", 0.204,  0.200, 0.010),
    summary_entry("sd_nor2",  "slew",  0.061,  0.060, 0.003),
    summary_entry("sd_nor2",  "power", 1.20,   1.212, 0.015),
    summary_entry("sd_lhstd", "delay", 0.3025, 0.300, 0.005),
    summary_entry("sd_lhstd", "slew",  0.081,  0.080, 0.004),
    summary_entry("sd_lhstd", "power", 27.1,   27.0,  0.14),
]
CLASSES = {"sd_inv": "logic", "sd_nor2": "logic", "sd_lhstd": "shifter"}


@pytest.mark.parametrize("entries", [SUMMARY_ENTRIES, SUMMARY_ENTRIES[::-1]])
def test_summary_takes_the_worst_share_and_the_median_in_either_order(entries):
    found = {(item.group, item.kind): item for item in derate.summarise("lo_10y", entries, CLASSES)}
    assert len(found) == 3 * 3 + 2 * 3
    inverter = found[("sd_inv", "delay")]
    assert inverter.count == 2
    # 97 ps against 100 ps: share 3 / 5 = 0.6, over 2 / 5 = 0.4
    assert inverter.worst.predicted == 0.097
    # +2 % and -3 %
    assert inverter.median_pct == pytest.approx(-0.5, rel=1e-9)
    logic = found[("logic", "delay")]
    assert logic.count == 3 and logic.worst.predicted == 0.097
    # The largest error is sd_nor2's +4 ps, although its share 0.4 is not the worst
    assert (logic.largest.part, logic.largest.predicted) == ("sd_nor2", 0.204)
    # +2 %, -3 % and +2 %
    assert logic.median_pct == pytest.approx(2.0, rel=1e-9)
    # sd_nor2 0.012 / 0.015 = 0.8 over sd_inv 0.01 / 0.015 = 0.667
    assert found[("logic", "power")].worst.part == "sd_nor2"
    assert found[("shifter", "delay")].worst.part == "sd_lhstd"
    # +0.1 / 27.0 = +0.37037 %
    assert found[("shifter", "power")].median_pct == pytest.approx(0.370370, rel=1e-5)


def test_corner_line_names_each_class_the_mission_holds():
    summaries = derate.summarise("lo_10y", SUMMARY_ENTRIES, CLASSES)
    # logic: largest error sd_nor2's +4.0 ps, median +2 %; shifter: +2.5 ps, +0.83 %
    assert derate.corner_line("lo_10y", 1.2172, summaries) == (
        "lo_10y   d(t) 1.2172  method C delay: logic largest    +4.0 ps median  +2.00 %, "
        "shifter largest    +2.5 ps median  +0.83 %")

    # A mission without a level shifter
    logic = [entry for entry in SUMMARY_ENTRIES if entry.part != "sd_lhstd"]
    summaries = derate.summarise("lo_10y", logic, {"sd_inv": "logic", "sd_nor2": "logic"})
    assert derate.corner_line("lo_10y", 1.2172, summaries).endswith("logic largest    +4.0 ps median  +2.00 %")
    with pytest.raises(derate.DerateError, match="lo_1y: no delay summary"):
        derate.corner_line("lo_1y", 1.1, summaries)


def test_summary_of_a_cell_without_a_kind_fails():
    entries = [entry for entry in SUMMARY_ENTRIES if (entry.part, entry.kind) != ("sd_lhstd", "power")]
    with pytest.raises(derate.DerateError, match="no power entry of sd_lhstd"):
        derate.summarise("lo_10y", entries, CLASSES)


# ----------------------------------------------------------------------
# Input edges and the floor
# ----------------------------------------------------------------------

def test_input_edge_of_each_sense():
    assert derate.input_edges("negative_unate", "rise") == ("fall",)
    assert derate.input_edges("negative_unate", "fall") == ("rise",)
    assert derate.input_edges("positive_unate", "rise") == ("rise",)
    assert derate.input_edges("positive_unate", "fall") == ("fall",)
    assert derate.input_edges("non_unate", "rise") == ("rise", "fall")


def test_inverter_cell_rise_lands_on_the_fall_edge():
    inverter = cell("sd_inv", "negative_unate", {})
    points = derate.edge_points(inverter, cell("sd_inv", "negative_unate", AGED_INVERTER))
    assert {item.arc for item in points["fall"]} == {"A cell_rise"}
    assert [item.fresh for item in points["fall"]] == [0.020, 0.040, 0.030, 0.050]
    assert [item.aged for item in points["fall"]] == [0.023, 0.046, 0.034, 0.057]
    assert [item.fresh for item in points["rise"]] == [0.015, 0.035, 0.025, 0.045]
    assert [(item.slew, item.load) for item in points["rise"]] == [(0.01, 0.001), (0.01, 0.004), (0.1, 0.001),
                                                                    (0.1, 0.004)]


def test_buffer_cell_rise_lands_on_the_rise_edge():
    buffer = cell("sd_buf", "positive_unate", {})
    points = derate.edge_points(buffer, buffer)
    assert [item.fresh for item in points["rise"]] == [0.020, 0.040, 0.030, 0.050]
    assert [item.fresh for item in points["fall"]] == [0.015, 0.035, 0.025, 0.045]


def test_non_unate_arc_lands_on_both_edges():
    gate = cell("sd_xor2", "non_unate", {})
    points = derate.edge_points(gate, gate)
    for edge in ("rise", "fall"):
        assert [item.fresh for item in points[edge]] == [0.020, 0.040, 0.030, 0.050, 0.015, 0.035, 0.025, 0.045]


@pytest.mark.parametrize("rows", [
    # Largest 30 ps: 5 % is 1.5 ps, so the 2 ps floor holds
    [[0.00199, 0.00201], [0.020, 0.030]],
    # Largest 100 ps: 5 % is 5 ps, above the 2 ps floor
    [[0.00499, 0.00501], [0.050, 0.100]],
])
def test_floor_admits_an_entry_just_over_it_and_not_one_just_under(rows):
    buffer = cell("sd_buf", "positive_unate", {"cell_rise": rows})
    points = derate.edge_points(buffer, buffer)["rise"]
    assert [item.admitted for item in points] == [False, True, True, True]


def test_an_entry_at_the_two_picosecond_floor_is_left_out():
    buffer = cell("sd_buf", "positive_unate", {"cell_rise": [[0.002, 0.0025], [0.020, 0.030]]})
    assert [item.admitted for item in derate.edge_points(buffer, buffer)["rise"]] == [False, True, True, True]


# ----------------------------------------------------------------------
# Derate rule
# ----------------------------------------------------------------------

# Ratios 1.1, 1.15, 1.2 and 0.95, and one entry under the floor at 0.667
PLAIN = [point(0.01, 0.001, 0.020, 0.022),
         point(0.01, 0.004, 0.040, 0.046),
         point(0.1,  0.001, 0.030, 0.036),
         point(0.1,  0.004, 0.050, 0.0475),
         point(0.01, 0.001, 0.0015, 0.0010, admitted=False, arc="A cell_fall")]


@pytest.mark.parametrize("points", [PLAIN, PLAIN[::-1]])
def test_derate_figures_against_a_hand_calculation(points):
    found = derate.derate("sd_buf", "rise", points)
    assert (found.late, found.early) == (1.2, 0.95)
    assert (found.limit, found.acceptable, found.admitted) == (None, True, 4)

    # 0.036 - 1.2 * 0.030 = 0 at the entry that sets late
    assert (found.shortfall.slew, found.shortfall.load) == (0.1, 0.001)
    assert found.shortfall_ns == pytest.approx(0.0, abs=1e-15)

    # Under the floor: 0.95 * 0.0015 - 0.0010 = 0.000425 ns
    assert found.excess.arc == "A cell_fall"
    assert found.excess_ns == pytest.approx(0.000425, rel=1e-9)

    # 1.2 * 0.050 - 0.0475 = 0.0125 ns, factor 1.2 / 0.95 = 1.263158
    assert (found.pessimism.slew, found.pessimism.load) == (0.1, 0.004)
    assert found.pessimism_ns == pytest.approx(0.0125, rel=1e-9)
    assert found.factor == pytest.approx(1.263158, rel=1e-6)


@pytest.mark.parametrize("aged, limit, factor", [
    # Ratios 2.0 and 1.001: 2.0 <= 2 * 1.001, factor 2.0 / 1.001 = 1.998002
    (0.05005, None, 1.998002),
    # Ratios 2.0 and 1.0: exactly twice method A is still inside
    (0.050, None, 2.0),
    # Ratios 2.0 and 0.999: 2.0 > 2 * 0.999, so only the 0.01 ns row is kept
    (0.04995, 0.01, 1.0),
])
def test_pessimism_limit_just_inside_and_just_past(aged, limit, factor):
    points = [point(0.01, 0.001, 0.050, 0.100), point(0.1, 0.001, 0.050, aged)]
    for order in (points, points[::-1]):
        found = derate.derate("sd_buf", "rise", order)
        assert (found.late, found.limit, found.acceptable) == (2.0, limit, True)
        assert found.factor == pytest.approx(factor, rel=1e-6)


def test_the_written_late_derate_stays_inside_the_pessimism_limit():
    # Ratios 2.000016 and 1.00001 pass the limit, but late is written as 2.0001,
    # which is 2.0001 / 1.00001 = 2.00008 times method A on the second entry
    points = [point(0.01, 0.001, 0.050, 0.1000008), point(0.01, 0.004, 0.050, 0.0500005)]
    found = derate.derate("sd_buf", "rise", points)
    assert found.late == 2.0001
    assert not found.acceptable or found.factor <= derate.PESSIMISM_LIMIT


def test_negative_fresh_entry_sets_a_slew_limit_inside_which_the_derate_is_safe():
    # Floor max(2 ps, 5 % of 60 ps) = 3 ps leaves out the -10 ps entry
    # Ratios by row: 1.1 1.15, 1.2 1.05, (left out) 1.3
    shifter = cell("sd_dsls", "positive_unate", {
        "cell_rise": [[0.050, 0.070], [0.060, 0.080], [0.090, 0.110]],
        "cell_fall": [[0.040, 0.060], [0.030, 0.050], [-0.010, 0.020]]}, shifter=True)
    aged = cell("sd_dsls", "positive_unate", {
        "cell_rise": [[0.050, 0.070], [0.060, 0.080], [0.090, 0.110]],
        "cell_fall": [[0.044, 0.069], [0.036, 0.0525], [-0.005, 0.026]]}, shifter=True)
    points = derate.edge_points(shifter, aged)["fall"]
    assert [item.admitted for item in points] == [True, True, True, True, False, True]

    # Over the whole table 1.3 * -0.010 = -0.013 ns is short of -0.005 ns
    found = derate.derate("sd_dsls", "fall", points)
    assert (found.late, found.early, found.limit, found.acceptable, found.admitted) == (1.2, 1.0, 0.1, True, 4)
    for item in points:
        if item.slew <= found.limit:
            assert item.aged <= found.late * item.fresh + 1e-15

    # -0.005 - 1.2 * -0.010 = 0.007 ns beyond the limit
    assert (found.shortfall.slew, found.shortfall.load) == (0.5, 0.001)
    assert found.shortfall_ns == pytest.approx(0.007, rel=1e-9)
    # 1.0 * 0.050 - 0.0525 = -0.0025 ns
    assert found.excess_ns == pytest.approx(-0.0025, rel=1e-9)
    # 1.2 * 0.050 - 0.0525 = 0.0075 ns, factor 0.060 / 0.0525 = 1.142857
    assert found.pessimism_ns == pytest.approx(0.0075, rel=1e-9)
    assert found.factor == pytest.approx(1.142857, rel=1e-6)


def test_no_safe_prefix_writes_the_whole_table_ratio():
    # The fastest row already holds 0.9 and 1.9, and 1.9 > 2 * 0.9
    points = [point(0.01, 0.001, 0.040, 0.036), point(0.01, 0.004, 0.060, 0.114),
              point(0.1, 0.001, 0.030, 0.0345), point(0.1, 0.004, 0.050, 0.055)]
    for order in (points, points[::-1]):
        found = derate.derate("sd_buf", "rise", order)
        assert (found.late, found.early, found.limit, found.acceptable) == (1.9, 0.9, None, False)
        # 1.9 * 0.040 / 0.036 = 2.111111
        assert found.factor == pytest.approx(2.111111, rel=1e-6)


def test_no_entry_above_the_floor_fails():
    with pytest.raises(derate.DerateError, match="above the floor"):
        derate.derate("sd_buf", "rise", [point(0.01, 0.001, 0.0015, 0.0016, admitted=False)])
    with pytest.raises(derate.DerateError, match="no cell delay entry"):
        derate.derate("sd_buf", "rise", [])


def test_rounding_goes_up_for_late_and_down_for_early():
    assert derate.round_up(1.23451) == 1.2346
    assert derate.round_down(1.23459) == 1.2345
    assert derate.round_up(1.2345) == 1.2345 and derate.round_down(1.2345) == 1.2345
    assert derate.round_up(1.0) == 1.0 and derate.round_down(1.0) == 1.0

    # Ratios 1.23451 and 0.98769
    points = [point(0.01, 0.001, 0.1, 0.123451), point(0.01, 0.004, 0.1, 0.098769)]
    for order in (points, points[::-1]):
        found = derate.derate("sd_buf", "rise", order)
        assert (found.late, found.early) == (1.2346, 0.9876)


def test_a_ratio_a_unit_in_the_last_place_above_its_four_decimals_is_not_a_miss():
    # 0.1302 / 0.105 reads 1.2400000000000002; it is written as 1.24, covers
    # its own entry and needs no slew limit
    points = [point(0.01, 0.001, 0.105, 0.1302), point(0.1, 0.001, 0.100, 0.1200)]
    assert points[0].ratio > 1.24
    found = derate.derate("sd_buf", "fall", points)
    assert (found.late, found.limit, found.acceptable) == (1.24, None, True)

    # 1e-8 above the step is no longer noise
    assert derate.round_up(1.24 + 1e-8) == 1.2401
    assert derate.round_down(0.96 - 1e-8) == 0.9599


def test_aged_equal_to_fresh_gives_exactly_one():
    tables = {"cell_fall": [[0.040, 0.060], [0.030, 0.050], [-0.010, 0.020]],
              "cell_rise": [[0.050, 0.070], [0.060, 0.080], [0.090, 0.110]]}
    fresh = {"sd_dsls": cell("sd_dsls", "positive_unate", tables, shifter=True),
             "sd_inv": cell("sd_inv", "negative_unate", {})}
    aged = {"sd_dsls": cell("sd_dsls", "positive_unate", tables, shifter=True),
            "sd_inv": cell("sd_inv", "negative_unate", {})}
    found = derate.cell_derates(fresh, aged)
    assert [(item.cell, item.edge) for item in found] == [("sd_dsls", "rise"), ("sd_dsls", "fall"),
                                                          ("sd_inv", "rise"), ("sd_inv", "fall")]
    assert all(item.late == 1.0 and item.early == 1.0 and item.limit is None for item in found)

    entries = derate.method_c("lo_0", fresh, aged, 1.0, LIMITS, {"sd_dsls": 7.047, "sd_inv": 2.70},
                              {"sd_dsls": 7.047, "sd_inv": 2.70}, 1.0)
    assert all(entry.predicted == entry.reference for entry in entries)
    assert [entry.predicted for entry in entries if entry.table == "cell_fall"][4] == -0.010


def test_largest_takes_the_first_of_equals_in_either_order():
    assert derate.largest([3.0, 7.0, 5.0], lambda item: item) == 7.0
    assert derate.largest([5.0, 7.0, 3.0][::-1], lambda item: item) == 7.0
    first, second = ("sd_inv", 2.0), ("sd_nor2", 2.0)
    assert derate.largest([first, second], lambda item: item[1]) is first
    assert derate.largest([second, first], lambda item: item[1]) is second
    with pytest.raises(derate.DerateError, match="nothing"):
        derate.largest([], lambda item: item)


# ----------------------------------------------------------------------
# SDC
# ----------------------------------------------------------------------

def test_sdc_holds_both_sides_of_every_cell_and_edge():
    plain = derate.derate("sd_buf", "rise", PLAIN)
    limited = dataclasses.replace(plain, cell="sd_dsls", edge="fall", late=1.2346, early=0.9876, limit=0.1)
    unsafe = dataclasses.replace(plain, cell="sd_ndls", edge="fall", acceptable=False)
    lines = derate.sdc_text("lo_10y", "sidrift_lo_0", [plain, limited, unsafe], "0123456789ab").splitlines()
    assert "set_timing_derate -late -cell_delay -rise 1.2000 [get_lib_cells sidrift_lo_0/sd_buf]" in lines
    assert "set_timing_derate -early -cell_delay -rise 0.9500 [get_lib_cells sidrift_lo_0/sd_buf]" in lines
    assert "set_timing_derate -early -cell_delay -fall 0.9876 [get_lib_cells sidrift_lo_0/sd_dsls]" in lines
    assert any(line.startswith("# sd_dsls fall input: the derates hold for input slews up to 0.1 ns only.")
               for line in lines)
    assert "# sd_ndls fall input: no input slew range holds a safe derate." in lines
    assert sum(line.startswith("set_timing_derate") for line in lines) == 6

    flat = derate.flat_sdc_text("lo_10y", 1.175, "0123456789ab").splitlines()
    assert flat[-2:] == ["set_timing_derate -late -cell_delay 1.175000",
                         "set_timing_derate -early -cell_delay 1.175000"]


# ----------------------------------------------------------------------
# OpenSTA log
# ----------------------------------------------------------------------

PATH_LINE = "A Y rise max 0.080000 A 0.000000 _1_/A 0.000000 _1_/Y 0.030000 _2_/A 0.030000 _2_/Y 0.080000 Y 0.080000"

LOG = f"""\
@@ begin read_sdc
@@ end read_sdc
@@ begin instances
_1_ sd_inv
_2_ sd_nand2
@@ end instances
@@ begin paths
{PATH_LINE}
@@ end paths
@@ begin through
@@ end through
@@ begin slews
_1_/A sd_inv fall 0.150000 0.1
@@ end slews
@@ done
"""


def test_log_sections_are_read():
    timing = derate.scan_log(LOG, "lo_10y/sdc")
    assert timing.instances == {"_1_": "sd_inv", "_2_": "sd_nand2"}
    path = timing.paths[("A", "Y", "rise", "max")]
    assert path.arrival == 0.08 and len(path.points) == 6
    assert path.points[2] == ("_1_/Y", 0.03)
    assert timing.through == {} and timing.warnings == []
    assert timing.slews == [("_1_/A", "sd_inv", "fall", 0.15, 0.1)]


def test_a_message_on_reading_the_sdc_is_a_warning():
    message = "Warning: sidrift_lo_10y.sdc line 6, library cell sd_nokit not found."
    timing = derate.scan_log(LOG.replace("@@ begin read_sdc\n", f"@@ begin read_sdc\n{message}\n"), "lo_10y/sdc")
    assert timing.warnings == [message]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("@@ begin slews\n_1_/A sd_inv fall 0.150000 0.1\n@@ end slews\n", ""),
     "slews section missing"),
    (lambda text: text.replace("@@ end through\n", ""), "through section missing"),
    (lambda text: text.replace(PATH_LINE, "A Y rise max 0.080000 A"), "paths section: unparsed"),
    (lambda text: text.replace(PATH_LINE, PATH_LINE.replace(" rise ", " up ")), "paths section: unparsed"),
    (lambda text: text.replace(PATH_LINE, PATH_LINE.replace(" max ", " typ ")), "paths section: unparsed"),
    (lambda text: text.replace(PATH_LINE, PATH_LINE + " Z"), "paths section: unparsed"),
    (lambda text: text.replace(PATH_LINE, PATH_LINE.replace("0.030000", "0.03O000", 1)), "paths section: unparsed"),
    (lambda text: text.replace(PATH_LINE, f"{PATH_LINE}\n{PATH_LINE}"), "twice"),
    (lambda text: text.replace(f"{PATH_LINE}\n", ""), "holds no path"),
    (lambda text: text.replace("@@ end instances\n", "@@ end instances\nWarning: pin _9_/A not found.\n"),
     "Warning: pin"),
    (lambda text: "Error: sidrift_lo_0.lib line 3, syntax error\n" + text, "Error: sidrift"),
    (lambda text: text.replace("@@ end read_sdc\n", "set_timing_derate -late 1.2\n@@ end read_sdc\n"),
     "read_sdc section: unparsed"),
    (lambda text: text.replace("_1_ sd_inv\n", "_1_ sd_inv extra\n"), "instances section: unparsed"),
    (lambda text: text.replace("0.150000 0.1", "0.15O000 0.1"), "slews section: unparsed"),
    (lambda text: text.replace("0.150000 0.1", "nan 0.1"), "slews section: unparsed"),
    (lambda text: text.replace("sd_inv fall 0.15", "sd_inv 0.15"), "slews section: unparsed"),
    (lambda text: text.replace("sd_inv fall 0.15", "sd_inv down 0.15"), "slews section: unparsed"),
    (lambda text: text.replace(PATH_LINE, PATH_LINE.replace("0.080000 Y", "nan Y")), "paths section: unparsed"),
    (lambda text: text.replace(PATH_LINE, PATH_LINE.replace("max 0.080000", "max inf")), "paths section: unparsed"),
    (lambda text: text.replace(PATH_LINE, PATH_LINE.replace("max 0.080000 A", "max 0.080000 Q")),
     "paths section: unparsed"),
    (lambda text: text.replace(PATH_LINE, PATH_LINE.replace("_2_/Y 0.080000 Y", "_2_/Y 0.080000 Z")),
     "paths section: unparsed"),
    (lambda text: text.replace("@@ done\n", ""), "did not reach its end"),
])
def test_a_garbled_log_fails(change, message):
    with pytest.raises(derate.DerateError, match=message):
        derate.scan_log(change(LOG), "lo_10y/sdc")


# ----------------------------------------------------------------------
# Path misses
# ----------------------------------------------------------------------

INSTANCES = {"_1_": "sd_inv", "_2_": "sd_nand2"}


def timed(delay, stages, start="A", edge="rise"):
    """A path from start to Y through one instance per stage, each stage delay in ns."""
    points = [(start, 0.0)]
    arrival = 0.0
    for instance, stage in stages:
        points.append((f"{instance}/A", arrival))
        arrival += stage
        points.append((f"{instance}/Y", arrival))
    points.append(("Y", arrival))
    return derate.TimedPath(start, "Y", edge, delay, arrival, tuple(points))


def run(paths, through=()):
    return derate.Timing(dict(INSTANCES), {path.key: path for path in paths},
                         {path.key: path for path in through}, [], [])


@pytest.mark.parametrize("stages, name, short", [
    # Stage shortfalls 2 ps and 1 ps
    ([("_1_", 0.028), ("_2_", 0.049)], "sd_inv", 0.002),
    # Stage shortfalls 1 ps and 2 ps
    ([("_1_", 0.029), ("_2_", 0.048)], "sd_nand2", 0.002),
])
def test_a_late_miss_names_the_cell_that_falls_shortest(stages, name, short):
    aged = timed("max", [("_1_", 0.030), ("_2_", 0.050)])
    derated = timed("max", stages)
    found = derate.misses("lo_10y", run([aged]), run([derated], [derated]))
    assert len(found) == 1
    assert (found[0].cell, found[0].side, found[0].key) == (name, "late", f"derate-sdc:late:{name}/lo_10y")
    assert found[0].stage_ns == pytest.approx(short, rel=1e-9)
    # 0.077 - 0.080
    assert found[0].gap == pytest.approx(-0.003, rel=1e-9)


def test_an_early_miss_is_a_longer_shortest_path():
    aged = timed("min", [("_1_", 0.020), ("_2_", 0.030)])
    derated = timed("min", [("_1_", 0.020), ("_2_", 0.0315)])
    found = derate.misses("lo_10y", run([aged]), run([derated], [derated]))
    assert [(item.side, item.cell) for item in found] == [("early", "sd_nand2")]
    # 0.0515 - 0.050
    assert found[0].gap == pytest.approx(0.0015, rel=1e-9)
    assert found[0].stage_ns == pytest.approx(0.0015, rel=1e-9)


@pytest.mark.parametrize("delay, last, count", [
    ("max", 0.049999, 1),
    ("max", 0.050, 0),
    ("min", 0.050001, 1),
    ("min", 0.050, 0),
])
def test_a_miss_of_one_femtosecond_counts_and_none_does_not(delay, last, count):
    aged = timed(delay, [("_1_", 0.030), ("_2_", 0.050)])
    derated = timed(delay, [("_1_", 0.030), ("_2_", last)])
    assert len(derate.misses("lo_10y", run([aged]), run([derated], [derated]))) == count


def test_a_path_timed_in_one_run_only_fails():
    aged = timed("max", [("_1_", 0.030), ("_2_", 0.050)])
    other = timed("max", [("_1_", 0.030), ("_2_", 0.050)], edge="fall")
    with pytest.raises(derate.DerateError, match="timed in one run only"):
        derate.misses("lo_10y", run([aged]), run([other], [other]))
    with pytest.raises(derate.DerateError, match="timed in one run only"):
        derate.misses("lo_10y", run([aged, other]), run([aged]))


def test_a_miss_without_its_through_path_fails():
    aged = timed("max", [("_1_", 0.030), ("_2_", 0.050)])
    derated = timed("max", [("_1_", 0.028), ("_2_", 0.049)])
    with pytest.raises(derate.DerateError, match="not timed through"):
        derate.misses("lo_10y", run([aged]), run([derated]))


def test_a_through_path_on_other_pins_fails():
    aged = timed("max", [("_1_", 0.030), ("_2_", 0.050)])
    derated = timed("max", [("_1_", 0.028), ("_2_", 0.049)])
    elsewhere = timed("max", [("_1_", 0.028), ("_3_", 0.049)])
    with pytest.raises(derate.DerateError, match="does not pass the aged path's pins"):
        derate.misses("lo_10y", run([aged]), run([derated], [elsewhere]))


def test_a_stage_outside_the_design_fails():
    with pytest.raises(derate.DerateError, match="_3_ is not in the design"):
        derate.stages(timed("max", [("_3_", 0.030)]), INSTANCES)


def test_miss_row_names_the_largest_gap_in_either_order():
    aged = timed("max", [("_1_", 0.030), ("_2_", 0.050)])
    small = derate.Miss("lo_10y", "late", "sd_inv", aged, 0.077, 0.002)
    large = derate.Miss("lo_10y", "late", "sd_inv", dataclasses.replace(aged, start="B"), 0.075, 0.003)
    for found in ([small, large], [large, small]):
        rows = derate.miss_rows(found, {("lo_10y", "late"): 6})
        assert list(rows) == ["derate-sdc:late:sd_inv/lo_10y"]
        text = rows["derate-sdc:late:sd_inv/lo_10y"]
        # 75 ps against 80 ps
        assert "faster than the aged library on 2 of 6 paths" in text
        assert "worst B to Y rise, 75.0 ps against 80.0 ps aged (-5.0 ps, sd_inv stages 3.0 ps short)" in text


def test_report_gaps_take_the_worst_and_the_most_pessimistic_path_in_either_order():
    # Late gaps SDC less aged: A -3 ps, B +4 ps, C -1 ps; early gap of the
    # shortest path, signed so that a slower SDC arrival is negative: -2 ps
    aged = [timed("max", [("_1_", 0.080)], start=name) for name in "ABC"] + [timed("min", [("_1_", 0.050)])]
    derated = [dataclasses.replace(path, arrival=path.arrival + gap)
               for path, gap in zip(aged, (-0.003, 0.004, -0.001, 0.002))]
    for order in (aged, aged[::-1]):
        (low, worst), (high, _), count, total = derate.extreme_gaps(run(order), run(derated), "late")
        assert (worst.start, count, total) == ("A", 2, 3)
        assert low == pytest.approx(-0.003, abs=1e-12) and high == pytest.approx(0.004, abs=1e-12)
        (early, _), _, early_count, early_total = derate.extreme_gaps(run(order), run(derated), "early")
        assert (early, early_count, early_total) == (pytest.approx(-0.002, abs=1e-12), 1, 1)


# ----------------------------------------------------------------------
# List of unmet figures
# ----------------------------------------------------------------------

def listing(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_listed_findings_pass(tmp_path):
    path = listing(tmp_path, "plan:report  not built\nderate-sdc:late:sd_inv/lo_10y  2 paths faster\n")
    assert derate.check_listed({"derate-sdc:late:sd_inv/lo_10y": "2 paths faster"}, path) == []


def test_unlisted_finding_and_stale_row_fail(tmp_path):
    path = listing(tmp_path, "derate-sdc:slew-limit  no pin limit\nplan:report  not built\n")
    problems = derate.check_listed({"derate-sdc:late:sd_inv/lo_10y": "2 paths faster"}, path)
    assert len(problems) == 2
    assert "derate-sdc:late:sd_inv/lo_10y is not in" in problems[0]
    assert "derate-sdc:slew-limit stands in" in problems[1] and "remove it" in problems[1]


def test_a_listed_row_with_other_figures_fails(tmp_path):
    path = listing(tmp_path, "derate-sdc:late:sd_inv/lo_10y  3 paths faster\n")
    problems = derate.check_listed({"derate-sdc:late:sd_inv/lo_10y": "2 paths faster"}, path)
    assert problems == [f"derate-sdc:late:sd_inv/lo_10y in {path} gives other figures; this run finds: "
                        f"2 paths faster"]


def test_a_derate_with_no_safe_range_and_a_slew_limit_are_findings():
    # Ratios 1.9 and 0.9: late 1.9 is 2.11 times method A on the second entry,
    # and both entries lie at one slew, so no range is safe
    unsafe = derate.derate("sd_nor2", "rise", [point(0.01, 0.001, 0.050, 0.095),
                                              point(0.01, 0.004, 0.100, 0.090)])
    limited = dataclasses.replace(unsafe, cell="sd_dsls", edge="fall", acceptable=True, limit=0.283)
    found = derate.rule_findings("lo_10y", [unsafe, limited])
    assert set(found) == {"derate-sdc:unsafe:sd_nor2/lo_10y/rise", derate.TOOL_ROW}
    assert "whole-table ratio 1.9000" in found["derate-sdc:unsafe:sd_nor2/lo_10y/rise"]
    assert found[derate.TOOL_ROW].startswith("tool: ")
    assert derate.rule_findings("lo_10y", [dataclasses.replace(unsafe, acceptable=True)]) == {}


def test_missing_or_cut_list_fails(tmp_path):
    with pytest.raises(derate.DerateError, match="no such file"):
        derate.check_listed({}, tmp_path / "absent")
    with pytest.raises(derate.DerateError, match="no newline"):
        derate.check_listed({}, listing(tmp_path, "derate-sdc:slew-limit  no pin limit"))
