# ----------------------------------------------------------------------
# test_refine.py  Interpolation error at grid midpoints
# ----------------------------------------------------------------------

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


def test_report_of_nothing_fails(tmp_path):
    from sidrift.__main__ import write_refine
    with pytest.raises(CharacterisationError, match="no midpoint was compared"):
        write_refine(tmp_path / "refine.csv", [])
