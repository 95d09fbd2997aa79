# ----------------------------------------------------------------------
# test_characterise.py  Method A against second simulations
# ----------------------------------------------------------------------

import numpy
import pytest

from sidrift import characterise, logic, netlist, spice

SLEWS = [0.01, 0.123, 1.5]
LOADS = [0.0005, 0.00634, 0.08]


def lo_conditions(mission, corner="lo_0"):
    pair = mission.pairs[0]
    return characterise.Conditions(corner, mission.kit, mission.section, mission.temperature_c,
                                   pair.vddl, pair.vddh)


def run(root, mission, folder, name, path, slews=SLEWS, loads=LOADS, settle_ns=None):
    cell = netlist.parse(root / "cells" / f"{name}.spice")
    function = logic.read(root / "cells" / f"{name}.v")
    return characterise.characterise(cell, function, path, lo_conditions(mission), slews, loads,
                                     settle_ns or mission.settle_ns, folder)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    from conftest import ROOT
    from sidrift import config
    mission = config.load(ROOT / "config" / "mission.toml")
    folder = tmp_path_factory.mktemp("inverter")
    return run(ROOT, mission, folder, "sd_inv", ROOT / "cells" / "sd_inv.spice")


# ----------------------------------------------------------------------
# Unaged corner
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sd_inv", "sd_nor2"])
def test_unaged_corner_equals_the_unaged_cell_exactly(root, mission, tmp_path, name):
    fresh = run(root, mission, tmp_path / "fresh", name, root / "cells" / f"{name}.spice")
    corner = run(root, mission, tmp_path / "corner", name, root / "cells" / "aged" / "lo_0" / f"{name}.spice")
    for pin, arc in fresh.arcs.items():
        for table, values in arc.tables.items():
            assert numpy.array_equal(values, corner.arcs[pin].tables[table]), (pin, table)
    assert fresh.leakage == corner.leakage
    assert fresh.capacitance == corner.capacitance


# ----------------------------------------------------------------------
# Second simulations of energy and leakage
# ----------------------------------------------------------------------

def second_deck(mission, lines, control):
    return "\n".join(["* second simulation", spice.models(mission.kit, mission.section), ".temp 25",
                      ".include sd_inv.spice"] + lines + [".control"] + control + [".endc", ".end"])


def second_leakage(mission, folder, level):
    deck = second_deck(mission, ["VDD vddl 0 1.2", f"VA a 0 {level}", "X1 a y vddl 0 sd_inv"], [
        "option gmin=1e-15", "op", "let leak = -i(VDD) * 1.2", 'echo "@@leak $&leak"'])
    output = spice.run(deck, folder, f"leak{int(level > 0)}")
    return float(spice.tagged(output, "@@leak")[0][0])


def test_edge_energy_against_a_second_simulation(root, mission, tmp_path, inverter):
    # Each edge at slew 0.123 ns and load 6.34 fF: the supply's power is
    # integrated over 30 ns after a 1 ns start, and leakage comes from an
    # operating point of the final state.
    folder = tmp_path / "energy"
    folder.mkdir()
    (folder / "sd_inv.spice").write_text((root / "cells" / "sd_inv.spice").read_text())
    ramp = 0.123e-9 / 0.6
    supplied = {}
    for edge, (start, end) in {"rise": (1.2, 0.0), "fall": (0.0, 1.2)}.items():
        deck = second_deck(mission, [
            "VDD vddl 0 1.2",
            f"VA a 0 PWL(0 {start} 1n {start} {1e-9 + ramp:.6e} {end})",
            "X1 a y vddl 0 sd_inv",
            "C1 y 0 6.34f",
        ], [
            "tran 1p 31n 0 5p",
            "let power = -v(vddl) * i(VDD)",
            "meas tran total integ power from=1n to=31n",
            'echo "@@energy $&total"',
        ])
        output = spice.run(deck, folder, f"energy_{edge}")
        supplied[edge] = float(spice.tagged(output, "@@energy")[0][0])

    load_energy = 6.34e-15 * 1.2 ** 2
    rise = (supplied["rise"] - second_leakage(mission, folder, 0.0) * 30e-9 - load_energy) * 1e12
    fall = (supplied["fall"] - second_leakage(mission, folder, 1.2) * 30e-9) * 1e12
    table_rise = inverter.arcs["A"].tables["rise_power"][1, 1]
    table_fall = inverter.arcs["A"].tables["fall_power"][1, 1]
    assert table_rise == pytest.approx(rise, abs=0.05e-3)
    assert table_fall == pytest.approx(fall, abs=0.05e-3)
    assert abs(table_rise - table_fall) > 1e-3


def test_leakage_against_a_second_simulation(root, mission, tmp_path, inverter):
    (tmp_path / "sd_inv.spice").write_text((root / "cells" / "sd_inv.spice").read_text())
    for state, level in (("A", 1.2), ("!A", 0.0)):
        watts = second_leakage(mission, tmp_path, level)
        assert inverter.leakage[state] == pytest.approx(watts * 1e9, rel=0.01), state
    assert inverter.leakage["A"] > 100 * inverter.leakage["!A"]


def test_capacitance_rise_and_fall_are_charge_over_swing(inverter):
    rise, fall = inverter.capacitance["A"]
    assert 1.0e-3 < rise < 3.0e-3 and 1.0e-3 < fall < 3.0e-3


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_failed_measure_names_cell_corner_arc_and_point(root, mission, tmp_path):
    broken = tmp_path / "sd_inv.spice"
    broken.write_text((root / "cells" / "sd_inv.spice").read_text()
                      .replace("XMP Y A", "XMP n1 A").replace("XMN Y A", "XMN n1 A"))
    with pytest.raises(characterise.CharacterisationError,
                       match=r"sd_inv at lo_0, arc A->Y, slew 0.01 ns, load 0.0005 pF: a measure"):
        run(root, mission, tmp_path / "run", "sd_inv", broken)


def test_short_window_is_doubled_until_the_output_settles(root, mission, tmp_path):
    model = run(root, mission, tmp_path, "sd_inv", root / "cells" / "sd_inv.spice",
                slews=[0.01, 0.02], loads=[0.0005, 0.08], settle_ns=1.0)
    assert model.arcs["A"].tables["rise_transition"][0, 1] > 0.5


def test_window_past_the_doubling_limit_fails(root, mission, tmp_path):
    with pytest.raises(characterise.NotSettledError, match="has not settled"):
        run(root, mission, tmp_path, "sd_inv", root / "cells" / "sd_inv.spice",
            slews=[0.01, 0.02], loads=[0.0005, 0.08], settle_ns=0.05)


def test_missing_netlist_fails(root, mission, tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice exited"):
        run(root, mission, tmp_path, "sd_inv", tmp_path / "absent.spice")
