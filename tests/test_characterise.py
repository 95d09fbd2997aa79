# ----------------------------------------------------------------------
# test_characterise.py  Method A against second simulations
# ----------------------------------------------------------------------

import itertools
from pathlib import Path

import numpy
import pytest

from sidrift import logic, netlist
from sidrift.characterisation import build, characterise, spice

SLEWS = [0.01, 0.123, 1.5]
LOADS = [0.0005, 0.00634, 0.08]
CASES = Path(__file__).resolve().parent / "cases"


def lo_conditions(mission, corner="lo_0"):
    return build.conditions(mission, mission.corner(corner))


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

def second_deck(name, mission, **values):
    return spice.fill((CASES / name).read_text(), {"models": spice.models(mission.kit, mission.section), **values},
                      name)


def second_leakage(mission, folder, level):
    deck = second_deck("sd_inv_leakage.spice", mission, level=level)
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
        deck = second_deck("sd_inv_edge_energy.spice", mission, start=start, end=end, ramp_end=f"{1e-9 + ramp:.6e}")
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


def test_capacitance_is_the_charge_up_to_the_delay_threshold_against_a_second_simulation(root, mission, tmp_path,
                                                                                        inverter):
    # The grid centre, slew 0.123 ns and load 6.34 fF, on the tables' input
    # edge from 1 ns: a current-controlled source copies the input source's
    # current into a 1 F capacitor, read where the input crosses 0.6 V and
    # at the end of 20 ns
    (tmp_path / "sd_inv.spice").write_text((root / "cells" / "sd_inv.spice").read_text())
    conditions = lo_conditions(mission)
    found = {}
    for edge, rises in (("rise", True), ("fall", False)):
        points = conditions.input_points(0.123, 1.0, 0.0, 1.2, rises)
        deck = second_deck("sd_inv_input_charge.spice", mission, waveform=spice.pwl([(0.0, points[0][1])] + points),
                           edge=edge, stop="21n", end="20.9n")
        words = spice.tagged(spice.run(deck, tmp_path, f"charge_{edge}"), "@@charge")[0]
        found[edge] = [abs(float(word)) / 0.6 * 1e12 for word in words]
    rise, fall = inverter.capacitance["A"]
    assert rise == pytest.approx(found["rise"][0], rel=0.01)
    assert fall == pytest.approx(found["fall"][0], rel=0.01)

    # Up to the threshold a falling input takes a sixth less than over its
    # whole swing, and a rising one a little less
    assert fall < 0.9 * found["fall"][1] / 2 and rise < found["rise"][1] / 2


@pytest.mark.parametrize("points, level, expected", [
    ([(1.0, 0.0), (2.0, 0.3), (4.0, 1.2)], 0.6, 2.0 + 2.0 * 0.3 / 0.9),
    ([(1.0, 1.2), (3.0, 0.9), (4.0, 0.0)], 0.6, 3.0 + 0.3 / 0.9),
    ([(1.0, 0.0), (2.0, 1.2)], 1.2, 2.0),
])
def test_threshold_crossing_of_an_edge_against_hand_values(points, level, expected):
    assert characterise.crossing_time(points, level) == pytest.approx(expected)


@pytest.mark.parametrize("points, level", [
    ([(1.0, 0.0), (2.0, 1.2)], 1.3),
    ([(1.0, 1.2), (2.0, 0.0)], -0.1),
    ([(1.0, 0.0), (2.0, 0.9), (3.0, 0.5), (4.0, 1.2)], 0.6),
])
def test_an_edge_that_does_not_cross_its_threshold_once_fails(points, level):
    with pytest.raises(characterise.CharacterisationError, match="does not cross"):
        characterise.crossing_time(points, level)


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


# ----------------------------------------------------------------------
# Echo lines
# ----------------------------------------------------------------------

# sd_inv at lo_0: input edge 1 rises, so the output falls and settles at 0 V.
# One slew, so the deck is the settling probe alone.
EDGE_WORDS = {
    1: ["end=0.0001", "charge=-2e-15", "midcharge=-9e-16", "q_vddl=-8e-16", "i_vddl=-2e-07", "delay=2e-11",
        "slew=3e-11"],
    2: ["end=1.2", "charge=2.5e-15", "midcharge=8e-16", "q_vddl=-1.6e-14", "i_vddl=-1e-12", "delay=4e-11",
        "slew=5e-11"],
}


def echoed(edge_words):
    lines = [f"@@edge{run} a 0 {j} " + " ".join(edge_words[run] if j == 0 else EDGE_WORDS[run])
             for j in range(2) for run in (1, 2)]
    return "\n".join(lines + ["@@leakage !A -1e-12", "@@leakage A -3e-11", "@@done"]) + "\n"


def decode(root, mission, tmp_path, monkeypatch, first=EDGE_WORDS[1], second=EDGE_WORDS[2]):
    monkeypatch.setattr(spice, "run", lambda text, folder, name: echoed({1: first, 2: second}))
    cell = netlist.parse(root / "cells" / "sd_inv.spice")
    function = logic.read(root / "cells" / "sd_inv.v")
    return characterise._characterise(cell, function, root / "cells" / "sd_inv.spice", lo_conditions(mission),
                                      [0.01], [0.0005, 0.08], 10.0, tmp_path)


def test_echo_line_decodes_by_name_to_hand_values(root, mission, tmp_path, monkeypatch):
    model = decode(root, mission, tmp_path, monkeypatch, first=EDGE_WORDS[1][::-1], second=EDGE_WORDS[2][::-1])
    tables = model.arcs["A"].tables
    window = (lo_conditions(mission).ramp(0.01) + 10.0 * (0.2 + 0.8 * 0.0005 / 0.08)) * 1e-9
    assert tables["cell_fall"][0, 0] == pytest.approx(0.02)
    assert tables["fall_transition"][0, 0] == pytest.approx(0.03)
    assert tables["cell_rise"][0, 0] == pytest.approx(0.04)
    assert tables["rise_transition"][0, 0] == pytest.approx(0.05)
    assert tables["fall_power"][0, 0] == pytest.approx(-1.2 * (-8e-16 + 2e-07 * window) * 1e12, rel=1e-9)
    assert tables["rise_power"][0, 0] == pytest.approx((-1.2 * (-1.6e-14 + 1e-12 * window)
                                                        - 0.0005e-12 * 1.44) * 1e12, rel=1e-9)
    # Charge up to the 0.6 V threshold over the 0.6 V it swings by then
    assert model.capacitance["A"] == pytest.approx((9e-16 / 0.6 * 1e12, 8e-16 / 0.6 * 1e12))
    assert model.leakage == pytest.approx({"!A": 1.2e-3, "A": 36e-3})


@pytest.mark.parametrize("garble", ["missing", "empty", "not_a_number", "no_name", "repeated", "unknown_name"])
def test_garbled_echo_line_fails(root, mission, tmp_path, monkeypatch, garble):
    words = [word for word in EDGE_WORDS[1] if not word.startswith("delay=")]
    words += {"missing": [], "empty": ["delay="], "not_a_number": ["delay=nan"], "no_name": ["2e-11"],
              "repeated": ["delay=2e-11", "delay=2e-11"], "unknown_name": ["delay=2e-11", "q_vddh=1e-15"]}[garble]
    point = "A->Y, slew 0.01 ns, load 0.0005 pF: a measure of input edge 1 failed"
    with pytest.raises(characterise.CharacterisationError, match=point) as error:
        decode(root, mission, tmp_path, monkeypatch, first=words)
    assert not isinstance(error.value, characterise.NotSettledError)


def test_end_value_just_inside_the_settled_limit_passes(root, mission, tmp_path, monkeypatch):
    words = ["end=0.00119"] + EDGE_WORDS[1][1:]
    assert decode(root, mission, tmp_path, monkeypatch, first=words).arcs["A"].tables["cell_fall"][0, 0] > 0


def test_end_value_just_past_the_settled_limit_fails_before_a_failed_delay(root, mission, tmp_path, monkeypatch):
    # The settled limit is 0.1 % of the 1.2 V rail, 1.2 mV
    words = ["end=0.00121"] + [word for word in EDGE_WORDS[1][1:] if not word.startswith("delay=")] + ["delay="]
    with pytest.raises(characterise.NotSettledError, match="0.001 V has not settled to 0 V"):
        decode(root, mission, tmp_path, monkeypatch, first=words)


def test_non_positive_slew_fails(root, mission, tmp_path, monkeypatch):
    words = EDGE_WORDS[1][:-1] + ["slew=0"]
    with pytest.raises(characterise.CharacterisationError, match="output slew 0 s is not positive"):
        decode(root, mission, tmp_path, monkeypatch, first=words)


# ----------------------------------------------------------------------
# Settled windows
# ----------------------------------------------------------------------

EPSILON = characterise.SETTLE_EPSILON


@pytest.mark.parametrize("after, expected", [(0.99 * EPSILON, True), (1.01 * EPSILON, False)])
def test_tail_step_just_either_side_of_epsilon(after, expected):
    assert characterise.converged(-10 * EPSILON, after, -1.0) is expected


@pytest.mark.parametrize("before, expected", [(1.01e-4 / characterise.DECAY, True),
                                              (0.99e-4 / characterise.DECAY, False)])
def test_tail_step_just_either_side_of_the_decay(before, expected):
    assert characterise.converged(before, -1e-4, 1.0) is expected


@pytest.mark.parametrize("step, expected", [(0.99 * characterise.NOISE, True), (1.01 * characterise.NOISE, False)])
def test_tail_steps_at_the_noise_floor_need_no_decay(step, expected):
    assert characterise.converged(step, step, 1.0) is expected
    assert characterise.converged(-step, step, 1.0) is expected


def test_tail_of_a_zero_reference_never_converges():
    assert not characterise.converged(0.0, 0.0, 0.0)


def test_tail_steps_against_hand_values():
    checks = {"dqa_vddl": 1e-16, "ia_vddl": 1e-9, "dqb_vddl": 1e-17, "ib_vddl": 2e-10,
              "dqa_vddh": 3e-16, "ia_vddh": 4e-9, "dqb_vddh": 2e-17, "ib_vddh": 1e-10,
              "dchargea": 5e-19, "dchargeb": -1e-19}
    static = {"VDDL": 1e-11, "VDDH": 2e-11}
    energy, charge = characterise.tail_steps(checks, static, [1e-9, 1.5e-9, 2e-9], 5e-11,
                                             {"VDDL": 1.2, "VDDH": 1.8})
    # E(t) = sum of -V (q(t) - i(t) (t - 50 ps)) over the supplies
    first = (-1.2 * (1e-16 - (2e-10 * 1.45e-9 - 1e-9 * 0.95e-9))
             - 1.8 * (3e-16 - (1e-10 * 1.45e-9 - 4e-9 * 0.95e-9)))
    second = (-1.2 * (1e-17 - (1e-11 * 1.95e-9 - 2e-10 * 1.45e-9))
              - 1.8 * (2e-17 - (2e-11 * 1.95e-9 - 1e-10 * 1.45e-9)))
    assert energy == pytest.approx([first, second], rel=1e-12)
    assert charge == [5e-19, -1e-19]


def decaying(tau_supply, tau_input, start=50e-12, ramp_end=100e-12):
    """A waveform whose supply and input currents decay from the ramp's end with their own time constants."""
    time = numpy.arange(0, 20e-9, 1e-12)
    after = numpy.clip(time - ramp_end, 0, None)
    return {"time": time, "VDDL": numpy.where(time > ramp_end, -1e-4 * numpy.exp(-after / tau_supply), 0.0),
            "input": numpy.where(time > ramp_end, 1e-5 * numpy.exp(-after / tau_input), 0.0)}, start, ramp_end


def settle_of(tau, ramp_end, start, share=1.0):
    """Hand value: the time after the ramp when exp(-x / tau) (1 + share (x + ramp - start) / tau) meets epsilon."""
    x = numpy.arange(0, 20e-9, 1e-13)
    deviation = numpy.exp(-x / tau) * (1 + share * (x + ramp_end - start) / tau)
    return x[numpy.argmax(deviation <= EPSILON)]


def test_settling_time_of_a_single_tail_against_a_hand_value():
    waveform, start, ramp_end = decaying(0.3e-9, 0.01e-9)
    after = characterise.settled_after(waveform, start, ramp_end, {"VDDL": 1.2}, 0.0)
    assert after == pytest.approx(settle_of(0.3e-9, ramp_end, start), abs=2e-12)


@pytest.mark.parametrize("slow", ["supply", "input"])
def test_settling_time_is_the_later_of_energy_and_charge(slow):
    taus = (0.5e-9, 0.1e-9) if slow == "supply" else (0.1e-9, 0.5e-9)
    waveform, start, ramp_end = decaying(*taus)
    after = characterise.settled_after(waveform, start, ramp_end, {"VDDL": 1.2}, 0.0)
    # The input's charge has no current term, so its deviation is exp(-x / tau) alone
    expected = settle_of(0.5e-9, ramp_end, start, 1.0 if slow == "supply" else 0.0)
    assert after == pytest.approx(expected, abs=2e-12)


def test_waveform_before_the_edge_fails():
    waveform, _, _ = decaying(0.3e-9, 0.1e-9)
    with pytest.raises(characterise.CharacterisationError, match="ends before the edge starts"):
        characterise.settled_after(waveform, 30e-9, 31e-9, {"VDDL": 1.2}, 0.0)


@pytest.mark.parametrize("content, message", [
    (None, "unreadable"),
    (" time i(VVDDL) i(Va)\n 0 1 x\n 1e-12 2 3\n", "unreadable"),
    (" time i(VVDDL)\n 0 1\n 1e-12 2\n", "has 2 columns, not 3"),
    (" time i(VVDDL) i(Va)\n 0 1 nan\n 1e-12 2 3\n", "not finite"),
])
def test_missing_or_garbled_settling_waveform_fails(tmp_path, content, message):
    path = tmp_path / "settle.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.read_waveform(path, ["VDDL", "input"])


GRID_SLEWS = [0.01, 1.0]
GRID_LOADS = [0.0005, 0.00634]


def aged_inverter(root, mission, folder, slews=GRID_SLEWS, loads=GRID_LOADS, only=None):
    cell = netlist.parse(root / "cells" / "sd_inv.spice")
    function = logic.read(root / "cells" / "sd_inv.v")
    return characterise._characterise(cell, function, root / "cells" / "aged" / "lo_10y" / "sd_inv.spice",
                                      lo_conditions(mission, "lo_10y"), slews, loads, mission.settle_ns, folder,
                                      only)


def test_shortened_grid_reads_back_every_point_in_its_place(root, mission, tmp_path):
    model = aged_inverter(root, mission, tmp_path / "grid")
    short = (tmp_path / "grid" / "arcs_sd_inv_lo_10y_short.spice").read_text()
    whole = characterise.windows(GRID_SLEWS, GRID_LOADS, lo_conditions(mission, "lo_10y"), mission.settle_ns)
    stops = [float(line.split()[2]) for line in short.splitlines() if line.startswith("tran ")]
    assert len(stops) == 4 and all(stop < whole[(1, 1)].stop for stop in stops[2:])
    tables = model.arcs["A"].tables
    for name, values in tables.items():
        assert len(set(values.flatten())) == 4, name
    for i, j in itertools.product(range(2), range(2)):
        alone = aged_inverter(root, mission, tmp_path / f"point{i}{j}", only=(i, j)).arcs["A"].tables
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert tables[name][i, j] == alone[name][i, j], (name, i, j)
        for name in ("rise_power", "fall_power"):
            assert tables[name][i, j] == pytest.approx(alone[name][i, j], rel=1e-3), (name, i, j)


def planted(monkeypatch, passes, word, replacement):
    """ngspice output of the named passes with one word of edge 2 at slew 1, load 1 replaced."""
    real = spice.run

    def run(text, folder, name):
        output = real(text, folder, name)
        if not name.endswith(passes):
            return output
        lines = []
        for line in output.splitlines():
            if line.startswith("@@edge2 a 1 1 "):
                line = " ".join(replacement if part.startswith(word + "=") else part for part in line.split())
            lines.append(line)
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(spice, "run", run)


def test_failed_measure_of_a_shortened_edge_runs_its_whole_window(root, mission, tmp_path, monkeypatch):
    planted(monkeypatch, ("_short",), "delay", "delay=")
    model = aged_inverter(root, mission, tmp_path / "grid")
    assert (tmp_path / "grid" / "arcs_sd_inv_lo_10y_whole.spice").exists()
    alone = aged_inverter(root, mission, tmp_path / "point", only=(1, 1)).arcs["A"].tables
    assert model.arcs["A"].tables["cell_rise"][1, 1] == alone["cell_rise"][1, 1]


def test_failed_measure_in_both_runs_names_the_point(root, mission, tmp_path, monkeypatch):
    planted(monkeypatch, ("_short", "_whole"), "delay", "delay=")
    with pytest.raises(characterise.CharacterisationError,
                       match=r"sd_inv at lo_10y, arc A->Y, slew 1 ns, load 0.00634 pF: a measure of input edge 2"):
        aged_inverter(root, mission, tmp_path / "grid")


def test_planted_point_that_never_settles_fails_its_cell(root, mission, tmp_path, monkeypatch):
    planted(monkeypatch, ("_short", "_whole"), "end", "end=1.1")
    monkeypatch.setattr(characterise, "SETTLE_DOUBLINGS", 1)
    cell = netlist.parse(root / "cells" / "sd_inv.spice")
    function = logic.read(root / "cells" / "sd_inv.v")
    with pytest.raises(characterise.NotSettledError,
                       match=r"slew 1 ns, load 0.00634 pF: output at 1.100 V has not settled to 1.2 V"):
        characterise.characterise(cell, function, root / "cells" / "aged" / "lo_10y" / "sd_inv.spice",
                                  lo_conditions(mission, "lo_10y"), GRID_SLEWS, GRID_LOADS, mission.settle_ns,
                                  tmp_path / "grid")
