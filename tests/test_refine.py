# ----------------------------------------------------------------------
# test_refine.py  Interpolation error at grid midpoints
# ----------------------------------------------------------------------

from pathlib import Path

import numpy
import pytest

from sidrift.characterisation import refine
from sidrift.characterisation.characterise import Arc, CellModel, CharacterisationError


def model(slews, loads, function):
    tables = {name: numpy.array([[function(slew, load) for load in loads] for slew in slews])
              for name in refine.TIMING_TABLES}
    arc = Arc("A", "negative_unate", {}, tables)
    return CellModel("sd_inv", "!A", "Y", ["A"], "VDDL", "VDDL", ["VDDL", "VSS"], "VSS", slews, loads, {"A": arc})


SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]


def test_midpoints():
    assert refine.midpoints([1.0, 2.0, 4.0]) == [1.5, 3.0]


def test_bilinear_delay_has_no_error():
    linear = lambda slew, load: 0.02 + 0.5 * slew + 3.0 * load + 2.0 * slew * load
    grid = model(SLEWS, LOADS, linear)
    mid = model(refine.midpoints(SLEWS), refine.midpoints(LOADS), linear)
    assert refine.compare(grid, mid, 5.0, 0.002)[0].ratio == pytest.approx(0.0, abs=1e-9)


def test_curved_delay_is_reported_worst_first():
    curved = lambda slew, load: 0.02 + 0.5 * slew ** 2 + load
    grid = model(SLEWS, LOADS, curved)
    mid = model(refine.midpoints(SLEWS), refine.midpoints(LOADS), curved)
    misses = refine.compare(grid, mid, 5.0, 0.002)
    worst = misses[0]
    assert worst.slew == pytest.approx(0.55)
    # Interpolated 0.5 * (0.01 + 1.0) / 2 = 0.2525 against 0.5 * 0.3025 = 0.15125
    assert worst.interpolated - worst.simulated == pytest.approx(0.2525 - 0.15125)
    assert all(a.ratio >= b.ratio for a, b in zip(misses, misses[1:]))


def test_bound_takes_the_larger_of_percent_and_floor():
    assert refine.bound(0.1, 5.0, 0.002) == pytest.approx(0.005)
    assert refine.bound(0.01, 5.0, 0.002) == pytest.approx(0.002)
    assert refine.bound(-0.1, 5.0, 0.002) == pytest.approx(0.005)


# ----------------------------------------------------------------------
# Report of every midpoint
# ----------------------------------------------------------------------

def miss(ratio):
    return refine.Miss("cell_fall", "A", 1.0, 0.001, 0.05, 0.05, ratio)


@pytest.mark.parametrize("ratios", [(0.4, 0.99), (0.99, 0.4)])
def test_report_prints_each_cells_worst_whichever_order(tmp_path, capsys, ratios):
    from sidrift.__main__ import write_refine
    write_refine(tmp_path / "refine.csv", [("tt", "inv_1", miss(ratio)) for ratio in ratios])
    printed = capsys.readouterr().out
    assert "inv_1     worst  0.99 of bound" in printed and "worst midpoint error: 0.99" in printed
    assert len((tmp_path / "refine.csv").read_text().splitlines()) == 3


@pytest.mark.parametrize("ratio, fails", [(1.0, False), (1.001, True)])
def test_report_fails_just_past_the_bound(tmp_path, ratio, fails):
    from sidrift.__main__ import write_refine
    rows = [("tt", "inv_1", miss(0.2)), ("ss", "nor2_1", miss(ratio))]
    if fails:
        with pytest.raises(CharacterisationError, match="misses the interpolation bound"):
            write_refine(tmp_path / "refine.csv", rows)
    else:
        write_refine(tmp_path / "refine.csv", rows)


@pytest.mark.parametrize("ratios", [(0.3, 0.7), (0.7, 0.3)])
def test_report_gives_each_method_and_kind_its_own_worst(tmp_path, capsys, ratios):
    from sidrift.__main__ import write_refine
    columns = ("method", "corner", "cell", "kind")
    rows = [("A", "lo_0", "sd_dsls", "midpoint", miss(ratios[0])), ("B", "lo_0", "sd_dsls", "midpoint", miss(0.5)),
            ("A", "lo_0", "sd_dsls", "midpoint", miss(ratios[1])), ("A", "lo_0", "sd_dsls", "point", miss(0.9))]
    write_refine(tmp_path / "refine.csv", rows, columns)
    printed = capsys.readouterr().out.splitlines()
    assert [line[:42] for line in printed[:3]] == [
        "A lo_0     sd_dsls   midpoint worst  0.70 ", "B lo_0     sd_dsls   midpoint worst  0.50 ",
        "A lo_0     sd_dsls   point    worst  0.90 "]
    assert printed[3] == "worst midpoint error: 0.90 of the bound"
    header = (tmp_path / "refine.csv").read_text().splitlines()[0]
    assert header.startswith("method,corner,cell,kind,table,")


def test_report_row_without_its_labels_fails(tmp_path):
    from sidrift.__main__ import write_refine
    with pytest.raises(CharacterisationError, match="does not give"):
        write_refine(tmp_path / "refine.csv", [("lo_0", "sd_inv", miss(0.2))], ("method", "corner", "cell", "kind"))


def test_report_of_nothing_fails(tmp_path):
    from sidrift.__main__ import write_refine
    with pytest.raises(CharacterisationError, match="no midpoint was compared"):
        write_refine(tmp_path / "refine.csv", [])


# ----------------------------------------------------------------------
# Grids of every midpoint
# ----------------------------------------------------------------------

def test_between_holds_every_midpoint_once_and_no_grid_point():
    slews, loads = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1, 0.2]
    points = [(slew, load) for grid_slews, grid_loads in refine.between(slews, loads)
              for slew in grid_slews for load in grid_loads]
    assert len(points) == len(set(points)) == 5 * 7 - 3 * 4
    assert not set(points) & {(slew, load) for slew in slews for load in loads}
    # The last interval of each index, at a grid slew, a grid load and the centre
    for slew, load in ((0.55, 0.15), (1.0, 0.15), (0.55, 0.2)):
        assert any(found == pytest.approx((slew, load)) for found in points)


def test_edge_midpoint_finds_a_bend_the_centre_hides():
    # Opposite bends in slew and load cancel at the centre of each square grid cell
    bent = lambda slew, load: 0.02 + slew ** 2 - load ** 2
    grid = model(SLEWS, SLEWS, bent)
    found = []
    for slews, loads in refine.between(SLEWS, SLEWS):
        found += refine.compare(grid, model(slews, loads, bent), 5.0, 0.002)
    centre = max(miss.ratio for miss in found if miss.slew in (0.055, 0.55) and miss.load == miss.slew)
    edge = max(miss.ratio for miss in found if miss.slew in SLEWS)
    assert centre == pytest.approx(0.0, abs=1e-9) and edge > 1.0


def test_same_grid_takes_the_printed_digits():
    configured = ([0.01, 0.203], [0.0005, 0.000835])
    assert refine.same_grid(([0.01, 0.2030001], [0.0005, 0.000835]), configured)
    assert not refine.same_grid(([0.01, 0.2031], [0.0005, 0.000835]), configured)
    assert not refine.same_grid(([0.01, 0.203], [0.0005, 0.000835, 0.001]), configured)


# ----------------------------------------------------------------------
# Testbench files
# ----------------------------------------------------------------------

class Mission:
    path = "mission.toml"
    cells = {"sd_inv": None}
    corners = [type("Corner", (), {"name": "lo_0"})]
    loads_pf = {"sd_inv": [0.0005, 0.08]}

    @staticmethod
    def slews(cell):
        return [0.01, 1.5]


def points_file(tmp_path, text):
    path = tmp_path / "refine.toml"
    path.write_text(text)
    return path


def point(slew=0.203, load=0.000835, corner="lo_0", cell="sd_inv"):
    return f'[[point]]\ncorner = "{corner}"\ncell = "{cell}"\nslew_ns = {slew}\nload_pf = {load}\n'


def test_points_are_read(tmp_path):
    text = point() + point(slew=1.5, load=0.08)
    found = refine.read_points(points_file(tmp_path, text), Mission)
    assert found == [refine.Point("lo_0", "sd_inv", 0.203, 0.000835), refine.Point("lo_0", "sd_inv", 1.5, 0.08)]


@pytest.mark.parametrize("slew, load", [(0.0099, 0.001), (1.5001, 0.001), (0.1, 0.000499), (0.1, 0.08001)])
def test_point_just_outside_the_grid_is_refused(tmp_path, slew, load):
    with pytest.raises(refine.RefineError, match="outside the cell's grid"):
        refine.read_points(points_file(tmp_path, point(slew, load)), Mission)


@pytest.mark.parametrize("text, message", [
    (point(corner="hi_0"), "needs a corner and a cell"),
    (point(cell="sd_xor2"), "needs a corner and a cell"),
    (point(slew='"fast"'), "must be numbers"),
    (point() + "edge = 1\n", "unknown key 'edge'"),
    ("point = []\n", "at least one point"),
    ("[[point]\n", "refine.toml"),
])
def test_garbled_points_fail(tmp_path, text, message):
    with pytest.raises(refine.RefineError, match=message):
        refine.read_points(points_file(tmp_path, text), Mission)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(refine.RefineError, match="no such file"):
        refine.read_points(tmp_path / "refine.toml", Mission)


def limits_file(tmp_path, text):
    path = tmp_path / "sidrift.limits.toml"
    path.write_text(f'kind = "models"\nkit = "sky130"\n{text}')
    return path


def test_bound_is_the_specifications():
    percent, floor_ns = refine.read_bound(Path(__file__).resolve().parents[1] / "signoff" / "sidrift.limits.toml")
    assert (percent, floor_ns) == (5.0, pytest.approx(0.002))


@pytest.mark.parametrize("text, message", [
    ("[limits]\narc_error_pct = 5\n", "positive arc_error_pct and arc_error_ps"),
    ("[limits]\narc_error_pct = 0\narc_error_ps = 2\n", "positive arc_error_pct"),
    ("[limits]\narc_error_pct = 5\narc_error_ps = true\n", "positive arc_error_pct"),
    ("", "missing \\[limits\\]"),
    ("[limits\n", "sidrift.limits.toml"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    with pytest.raises(refine.RefineError, match=message):
        refine.read_bound(limits_file(tmp_path, text))


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(refine.RefineError, match="no such file"):
        refine.read_bound(tmp_path / "sidrift.limits.toml")
