# ----------------------------------------------------------------------
# test_breakdown.py  Shifter delay change by aged device
# ----------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from sidrift import aged, breakdown, config, paths
from sidrift.characterisation import build, characterise

ROOT    = Path(__file__).resolve().parents[1]
MISSION = ROOT / "tests" / "cases" / "mission_commands.toml"

SHIFT_HEADER = "corner,cell,device,polarity,vstress_v,vgs_v,vth0_v,alpha,seconds,ageing_c,dvth_v,extrapolated\n"


@pytest.fixture
def mission():
    return config.load(MISSION)


@pytest.fixture
def shifter(mission):
    return build.Library.load(mission, ["sd_lhstd"]).cells["sd_lhstd"]


def result(aged, rise, fall, shifts=None):
    return breakdown.Result(breakdown.Run("lo", "sd_lhstd", aged, shifts or {}), rise, fall)


# ----------------------------------------------------------------------
# Runs and netlists
# ----------------------------------------------------------------------

def test_runs_are_fresh_each_shifted_device_then_all():
    runs = breakdown.runs_of("lo", "sd_lhstd", {"XMP1": 0.2, "XMP2": 0.0, "XMPO": 0.1})
    assert [run.aged for run in runs] == ["none", "XMP1", "XMPO", "all"]
    assert runs[0].shifts == {} and runs[1].shifts == {"XMP1": 0.2}
    assert runs[-1].shifts == {"XMP1": 0.2, "XMP2": 0.0, "XMPO": 0.1}


def test_one_device_netlist_shifts_that_device_alone(mission, shifter):
    corner = mission.corner("lo_10y")
    text = breakdown.netlist_text(shifter, corner, breakdown.Run("lo", "sd_lhstd", "XMP1", {"XMP1": 0.1234567}))
    sources = [line for line in text.splitlines() if line.startswith("VBTI_")]
    assert sources == ["VBTI_XMP1 bti_XMP1 " + shifter.device("XMP1").gate + " 0.1234567"]
    fresh = breakdown.netlist_text(shifter, corner, breakdown.Run("lo", "sd_lhstd", "none", {}))
    assert not [line for line in fresh.splitlines() if line.startswith("VBTI_")]


def write_stress_table(out, cell):
    path = out / "results" / "shifts" / "lo_0.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(SHIFT_HEADER + "".join(f"lo_0,{cell.name},{device.name},p,1.6000,,0.4266,0.5000,0,75,0.0000000,"
                                           f"no\n" for device in cell.devices if device.polarity == "p"))


def test_plan_ages_each_device_by_the_corner_shift(tmp_path, mission, shifter):
    library = build.Library.load(mission, ["sd_lhstd"])
    write_stress_table(tmp_path, shifter)
    corner = mission.corner("lo_10y")
    stresses = paths.stresses(tmp_path, mission, mission.pair("lo"), library)
    ages = build.corner_ages(mission, corner, stresses["sd_lhstd"])
    built = tmp_path / "aged" / "lo_10y" / "sd_lhstd.spice"
    built.parent.mkdir(parents=True)
    built.write_text(aged.netlist(shifter, corner, ages, mission, "cells/sd_lhstd.spice"))

    jobs = breakdown.plan(mission, library, tmp_path)
    assert [run.aged for run, _, _ in jobs] == ["none", "XMPI1", "XMPI2", "XMP1", "XMP2", "XMPO", "all"]
    shift = next(age.shift for age in ages if age.device == "XMP1")
    assert shift > 0.1
    alone = (tmp_path / "breakdown" / "lo" / "sd_lhstd" / "XMP1.spice").read_text()
    assert [line for line in alone.splitlines() if line.startswith("VBTI_")] == [
        f"VBTI_XMP1 bti_XMP1 {shifter.device('XMP1').gate} {shift:.7f}"]

    # Method A's netlist of the corner must be the all-device one
    built.write_text(built.read_text().replace(f"{shift:.7f}", f"{shift + 1e-7:.7f}"))
    with pytest.raises(breakdown.BreakdownError, match="method A's netlist differs from every device aged"):
        breakdown.plan(mission, library, tmp_path)
    built.unlink()
    with pytest.raises(breakdown.BreakdownError, match="sd_lhstd.spice: no such file"):
        breakdown.plan(mission, library, tmp_path)
    (tmp_path / "results" / "shifts" / "lo_0.csv").unlink()
    with pytest.raises(breakdown.BreakdownError, match="lo_0.csv: no such file"):
        breakdown.plan(mission, library, tmp_path)


def test_the_study_point_in_a_grid_with_added_slews(mission):
    assert breakdown.centre_point(mission, "sd_lhstd") == (1, 1)
    added = dataclasses.replace(mission, extra_slews_ns={"sd_lhstd": [0.05]})
    assert breakdown.centre_point(added, "sd_lhstd") == (2, 1)
    assert breakdown.centre_point(added, "sd_inv") == (1, 1)


def test_a_point_outside_the_grid_is_refused(shifter):
    for point in ((3, 0), (0, 3), (-1, 0)):
        with pytest.raises(characterise.CharacterisationError, match=rf"sd_lhstd: grid point \({point[0]}, "
                                                                     rf"{point[1]}\) is outside the 3 x 3 grid"):
            characterise.point_delays(shifter, None, None, None, [0.01, 0.1, 1.0], [0.001, 0.01, 0.1], 10.0, None,
                                      *point)


# ----------------------------------------------------------------------
# Checks and shares
# ----------------------------------------------------------------------

def test_fresh_and_all_runs_must_equal_the_study_tables(tmp_path, mission):
    folder = tmp_path / "results" / "study"
    folder.mkdir(parents=True)
    (folder / "lo_0.csv").write_text("cell,corner,tau_01_ps,tau_10_ps,tau_prop_ps,power_uw\n"
                                     "sd_lhstd,lo_0,497.47,470.91,484.19,30.0\n")
    (folder / "lo_10y.csv").write_text("cell,corner,tau_01_ps,tau_10_ps,tau_prop_ps,power_uw\n"
                                       "sd_lhstd,lo_10y,582.50,599.28,590.89,33.0\n")
    results = [result("none", 0.497470, 0.470910), result("XMP1", 0.5, 0.5), result("all", 0.582500, 0.599280)]
    assert breakdown.check_study(mission, results, tmp_path) == []

    # A hundredth of a picosecond off on either edge is named
    off = [result("none", 0.497470, 0.470930), results[1], result("all", 0.582510, 0.599280)]
    problems = breakdown.check_study(mission, off, tmp_path)
    assert len(problems) == 2
    assert problems[0].startswith("sd_lhstd lo none: tau_01, tau_10, tau_prop 497.47, 470.93, 484.20 ps against "
                                  "497.47, 470.91, 484.19 ps")
    (folder / "lo_10y.csv").unlink()
    with pytest.raises(breakdown.BreakdownError, match="lo_10y.csv: no such file"):
        breakdown.check_study(mission, results, tmp_path)


def test_shares_against_a_hand_calculation():
    # Fresh 100 ps, XMP1 alone 110 ps, XMP2 alone 95 ps, all 120 ps: shares
    # 10 / 20 = 50 % and -5 / 20 = -25 %
    found = breakdown.rows([result("none", 0.1, 0.1), result("XMP1", 0.11, 0.11, {"XMP1": 0.2}),
                            result("XMP2", 0.09, 0.10, {"XMP2": 0.21}), result("all", 0.12, 0.12)])
    shares = {row["aged"]: (row["change_ps"], row["change_pct"], row["share_pct"], row["dvth_mv"]) for row in found}
    assert shares == {"none": ("0.00", "0.00", "0.0", ""), "XMP1": ("10.00", "10.00", "50.0", "200.00"),
                      "XMP2": ("-5.00", "-5.00", "-25.0", "210.00"), "all": ("20.00", "20.00", "100.0", "")}


def test_a_breakdown_without_growth_or_without_its_ends_fails():
    with pytest.raises(breakdown.BreakdownError, match="did not grow"):
        breakdown.rows([result("none", 0.1, 0.1), result("all", 0.1, 0.1)])
    with pytest.raises(breakdown.BreakdownError, match="needs its fresh and all-device runs"):
        breakdown.rows([result("none", 0.1, 0.1), result("XMP1", 0.11, 0.11, {"XMP1": 0.2})])
