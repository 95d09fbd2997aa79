# ----------------------------------------------------------------------
# test_fit_corner.py  Method B library entry at a box corner
# ----------------------------------------------------------------------

import os
from pathlib import Path

import numpy
import pytest

from sidrift import config, fit
from sidrift.characterisation import build, readback

ROOT  = Path(__file__).resolve().parents[2]
BUILD = ROOT / os.environ.get("SIDRIFT_BUILD", "build")

# A two-input CI part at a held-out age, at two opposite corners of the
# probability box. Entries: the grid centre of the series pMOS's rise,
# and a fall and a transition at other corners of the grid.
CELL    = "sd_nor2"
PAIR    = "lo"
AGE     = "10y"
ENTRIES = [("A", "cell_rise", 3, 3), ("B", "cell_fall", 0, 6), ("B", "rise_transition", 6, 0)]


@pytest.fixture(scope="module")
def setting():
    mission = config.load(ROOT / "config" / "mission.toml")
    return mission, fit.load(ROOT / "config" / "fit.toml", mission), fit.bounds(ROOT / "config" / "bounds.toml")


def stored_runs(mission, pair):
    library = build.Library.load(mission, [CELL])
    part = fit.Part(mission, library.cells[CELL], library.functions[CELL], pair, None, mission.slews(CELL),
                    mission.loads_pf[CELL])
    return {run.point.label: run for run in fit.read_runs(fit.samples_path(BUILD, PAIR, CELL), part)}


@pytest.mark.parametrize("corner", [(0.05, 0.05), (0.95, 0.95)])
def test_an_entry_at_a_box_corner_against_the_fit_and_a_direct_run(setting, corner):
    mission, settings, limits = setting
    pair = mission.pair(PAIR)
    assert all(value in settings.probability for value in corner)

    # Library written at the corner, read back
    age = fit.Age(AGE, seconds=config.parse_time(AGE, "test"))
    text, left_out = fit.fitted_library(mission, settings, pair, age, "sidrift_fit_corner", [CELL], BUILD,
                                        {CELL: corner})
    assert left_out == {}
    written = readback.cell_models_of(text)[CELL]

    # The fit's own evaluation at the same point
    stored = fit.read_stored(fit.model_path(BUILD, PAIR, CELL), CELL, PAIR)
    fresh = fit.fresh_library(mission, pair, BUILD).models[CELL]
    tables = {(pin, name): numpy.asarray(arc.tables[name], dtype=float) for pin, arc in fresh.arcs.items()
              for name in fit.TABLES}
    evaluated, _ = fit.evaluate(stored.model, tables, 0.0, age.of(stored), corner)

    # The held-out direct run at that corner and age
    direct = stored_runs(mission, pair)[f"held_{AGE}_" + "_".join(f"{value:g}" for value in corner)]
    assert direct.point.dvref == pytest.approx(age.of(stored), rel=1e-6)
    assert direct.point.probabilities == pytest.approx(corner)

    for pin, name, i, j in ENTRIES:
        value = float(written.arcs[pin].tables[name][i, j])
        assert value == pytest.approx(float(evaluated[(pin, name)][i, j]), rel=1e-5, abs=1e-9)
        reference = float(direct.tables[(pin, name)][i, j])
        assert abs(value - reference) <= limits.timing(reference), (
            f"{CELL}/{PAIR} {pin} {name}[{i}][{j}] at {corner}: {value * 1e3:.2f} ps written against "
            f"{reference * 1e3:.2f} ps direct")

    # Input capacitance: the written value is the fit's, and lies within 1 %
    # of the direct run's. In the make study run of the capacitance fit, rise
    # and fall of one pin differed by 11 to 18 % in these runs and the t = 0
    # values by 1.7 % or more, so a swapped edge or an unaged value misses.
    capacitance = fit.evaluate_capacitance(stored.model, fresh.capacitance, age.of(stored), corner)
    for pin in fresh.inputs:
        for index, edge in enumerate(fit.EDGES):
            value = written.capacitance[pin][index]
            assert value == pytest.approx(capacitance[pin][index], rel=1e-5)
            reference = direct.capacitance[pin][index]
            assert abs(value / reference - 1) <= 0.01, (
                f"{CELL}/{PAIR} {pin} {edge}_capacitance at {corner}: {value * 1e3:.4f} fF written against "
                f"{reference * 1e3:.4f} fF direct")
