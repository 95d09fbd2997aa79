# ----------------------------------------------------------------------
# test_fit_liberty.py  Method B's Liberty written from stored fits
# ----------------------------------------------------------------------

import dataclasses
import itertools
import json
import math
import signal

from pathlib import Path

import numpy
import pytest

from sidrift import bti, config, fit
from sidrift.characterisation import liberty, readback
from sidrift.__main__ import main
from sidrift.characterisation.characterise import Arc, CellModel

ROOT  = Path(__file__).resolve().parents[1]
SLEWS = [0.01, 1.0]
LOADS = [0.001, 0.01]
ORIGIN = liberty.Origin("0123456789ab", "ngspice-test", "sky130A test build")

# Stress-ratio polynomials of the stored fits: each device's ratio to the
# sixth is 1 - p of its own input, and the axes are the devices themselves.
# The covered range is that of the probability box's corners.
MEAN = 0.8

# The lo pair's sd_inv pull-up stressed at DC, as in the fit tests, and
# the span of config/fit.toml: half its shift at 1 h to 1.1 times it at 15 y
REFERENCE = fit.Reference(bti.Stress("XMP", "p", 1.2, 0.4746, 4.23e-9, 1.0), 75.0)
SPAN = (0.5 * REFERENCE.shift(3600.0), 1.1 * REFERENCE.shift(config.parse_time("15y", "test")))
SCALE = 0.25


def fresh_model(cell, pair):
    """A t = 0 cell whose tables differ in every corner, between rise and fall and between the pairs."""
    inputs = ["A"] if cell == "sd_inv" else ["A", "B"]
    function = "!A" if cell == "sd_inv" else "!(A&B)"
    offset = 0.05 if pair == "hi" else 0.0
    arcs = {}
    for number, pin in enumerate(inputs):
        base = offset + 0.1 * number
        tables = {"cell_rise": numpy.array([[0.10, 0.20], [0.30, 0.40]]) + base,
                  "cell_fall": numpy.array([[0.11, 0.21], [0.31, 0.41]]) + base,
                  "rise_transition": numpy.array([[0.02, 0.06], [0.03, 0.07]]) + base / 10,
                  "fall_transition": numpy.array([[0.01, 0.05], [0.02, 0.06]]) + base / 10,
                  "rise_power": numpy.array([[0.5, 0.6], [0.7, 0.8]]),
                  "fall_power": numpy.array([[0.4, 0.45], [0.5, 0.55]])}
        arcs[pin] = Arc(pin, "negative_unate", {}, tables)
    capacitance = {pin: (0.0018 + 0.0001 * number, 0.0017) for number, pin in enumerate(inputs)}
    leakage = {"!A": 0.02, "A": 80.0} if cell == "sd_inv" else {"!A&!B": 0.01, "!A&B": 0.02, "A&!B": 0.03,
                                                                  "A&B": 60.0}
    return CellModel(cell, function, "Y", inputs, "VDDL", "VDDL", ["VDDL", "VSS"], "VSS", SLEWS, LOADS, arcs,
                     capacitance, leakage)


# Change per unit of each term, times the row number counted from 1;
# negative for cell_fall and doubled at hi
TERMS = (0.001, 0.01, 0.02)


def coefficients(keys, terms, pair):
    rows = []
    for pin, table in keys:
        sign = -1.0 if table == "cell_fall" else 1.0
        for _ in range(len(SLEWS) * len(LOADS)):
            row = len(rows) + 1
            rows.append([sign * (2.0 if pair == "hi" else 1.0) * TERMS[term] * row for term in range(terms)])
    return numpy.array(rows)


# Capacitance change in pF per unit of each term, times the row number
# counted from 1 over (pin, edge), rise before fall; doubled at hi
CAPACITANCE_TERMS = (-1e-4, -2e-4, -4e-4)


def capacitance_coefficients(pins, terms, pair):
    return numpy.array([[(2.0 if pair == "hi" else 1.0) * CAPACITANCE_TERMS[term] * row for term in range(terms)]
                        for row in range(1, len(pins) + 1)])


def stored_fit(cell, pair, settings, fresh_path, shares=None):
    inputs = ("A",) if cell == "sd_inv" else ("A", "B")
    devices = [f"XMP{number}" for number in range(len(inputs))]
    orders = list(itertools.product((0, 1), repeat=len(inputs)))
    ratio_coefficients = numpy.array([[1.0 if order[device] == 0 else 0.0 for device in range(len(inputs))]
                                      for order in orders])
    ratios = fit.Ratios(devices, 1, ratio_coefficients, numpy.full(len(inputs), MEAN), numpy.eye(len(inputs)),
                        numpy.zeros((2, len(inputs))))
    corners = ratios.coordinates(list(itertools.product(settings.probability, repeat=len(inputs))))
    ratios.covered = numpy.vstack([corners.min(axis=0), corners.max(axis=0)])
    keys = sorted((pin, table) for pin in inputs for table in fit.TABLES)
    terms = 1 + len(inputs)
    states = list(fresh_model(cell, pair).leakage)
    leakage = numpy.array([[-2.0 * index, -5.0 * index, -1.0 * index][:terms] for index in range(len(states))])
    pins = fit.capacitance_keys({pin: None for pin in inputs})
    model = fit.Model(cell, pair, 1, SCALE, keys, coefficients(keys, terms, pair), numpy.full(terms, 0.01),
                      ratios, 24, states, leakage, pins, capacitance_coefficients(pins, terms, pair))
    return fit.Stored(model, inputs, REFERENCE, SPAN, settings.probability, fit.configuration(settings),
                      str(fresh_path), fit.sha256(fresh_path),
                      shares or {"delay": 0.4, "slew": 0.5, "power": 0.3})


@pytest.fixture
def settings(root, mission):
    return fit.load(root / "config" / "fit.toml", mission)


@pytest.fixture
def out(tmp_path, mission, settings):
    """A build folder with the t = 0 libraries of both pairs and the stored fits of sd_inv and sd_nand2."""
    for pair in mission.pairs:
        corner = config.Corner(pair, config.MissionTime("0", 0.0))
        models = [fresh_model(cell, pair.name) for cell in ("sd_inv", "sd_nand2")]
        path = tmp_path / "lib" / f"sidrift_{pair.name}_0.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.library(f"sidrift_{pair.name}_0", corner, mission, models, {}, ORIGIN))
        for cell in ("sd_inv", "sd_nand2"):
            target = fit.model_path(tmp_path, pair.name, cell)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(stored_fit(cell, pair.name, settings, path).to_json())
    return tmp_path


def write(mission, settings, out, age, pair="lo", cells=("sd_inv", "sd_nand2"), probabilities=None):
    text, left_out = fit.fitted_library(mission, settings, mission.pair(pair), age, f"sidrift_fit_{pair}",
                                        list(cells), out, probabilities)
    return text, left_out


def body(text):
    """The file after its header comment and library line."""
    lines = text.splitlines()
    return lines[lines.index("   */") + 1:]


def entry(text, cell, pin, table, i, j):
    return float(readback.cell_models_of(text)[cell].arcs[pin].tables[table][i, j])


# ----------------------------------------------------------------------
# t = 0 and one entry by hand
# ----------------------------------------------------------------------

@pytest.mark.parametrize("pair", ["lo", "hi"])
def test_at_t0_the_library_equals_method_a_entry_for_entry(mission, settings, out, pair):
    text, left_out = write(mission, settings, out, fit.Age("0", seconds=0.0), pair)
    assert left_out == {}
    assert body(text) == body((out / "lib" / f"sidrift_{pair}_0.lib").read_text())


def test_one_entry_against_a_hand_calculation_and_the_fit(mission, settings, out):
    # dVref 0.2 V over the 0.25 V scale is x = 0.8. At p = 0.5 the ratio is
    # 0.5 ** (1/6) = 0.890899, so z = 0.090899. The lo sd_inv cell_rise at
    # slew 1.0 ns, load 0.001 pF is row 7 of the change: 0.30 ns fresh plus
    # 0.8 * 0.007 + 0.8 * 0.090899 * 0.07 = 0.010690 ns. Its cell_fall would
    # give 0.3054, the hi pair 0.3714 and a change of the wrong sign 0.2893.
    text, _ = write(mission, settings, out, fit.Age("dvref", dvref=0.2))
    assert entry(text, "sd_inv", "A", "cell_rise", 1, 0) == pytest.approx(0.310690, abs=1e-6)

    stored = fit.read_stored(fit.model_path(out, "lo", "sd_inv"), "sd_inv", "lo")
    fresh = {("A", name): fresh_model("sd_inv", "lo").arcs["A"].tables[name] for name in fit.TABLES}
    tables, _ = fit.evaluate(stored.model, fresh, 0.0, 0.2, (0.5,))
    for name in fit.TABLES:
        assert numpy.allclose(readback.cell_models_of(text)["sd_inv"].arcs["A"].tables[name],
                              tables[("A", name)], rtol=0, atol=5e-7)


def test_leakage_against_a_hand_calculation(mission, settings, out):
    # State A of sd_inv has -2 per x and -5 per x z in the log of aged over
    # fresh: at x = 0.8 and z = 0.090899 that is -1.963595, a factor of
    # 0.140353 on the fresh 80 nW, so 11.2282 nW. State !A has none and stays.
    text, _ = write(mission, settings, out, fit.Age("dvref", dvref=0.2))
    assert readback.cell_models_of(text)["sd_inv"].leakage == pytest.approx({"!A": 0.02, "A": 11.2282}, rel=1e-5)


def test_capacitance_against_a_hand_calculation(mission, settings, out):
    # sd_inv's A rise is row 1 of the capacitance change: -1e-4 pF per x and
    # -2e-4 per x z, so at x = 0.8 and z = 0.090899 the fresh 1.8 fF falls by
    # 0.0945438 fF to 1.705456 fF. A fall is row 2, -2e-4 and -4e-4: 1.7 fF
    # falls by 0.1890877 fF to 1.510912 fF. Rise and fall swapped would give
    # 1.610912 and 1.605456 fF, and the hi pair's doubled change 1.61091 fF.
    text, _ = write(mission, settings, out, fit.Age("dvref", dvref=0.2))
    rise, fall = readback.cell_models_of(text)["sd_inv"].capacitance["A"]
    assert rise == pytest.approx(0.001705456, abs=5e-9)
    assert fall == pytest.approx(0.001510912, abs=5e-9)
    assert "rise_capacitance and fall_capacitance are those of sidrift_lo_0.lib plus the fitted change" in text


def test_a_fitted_capacitance_that_is_not_positive_is_refused(mission, settings, out):
    path = fit.model_path(out, "lo", "sd_inv")
    data = json.loads(path.read_text())
    data["capacitance_pf"][1] = [-0.003, 0.0]
    path.write_text(json.dumps(data))
    with pytest.raises(fit.FitError, match="sd_inv/lo: the fitted input capacitance at dVref 200.000 mV is not "
                                           "positive"):
        write(mission, settings, out, fit.Age("dvref", dvref=0.2))


def test_each_input_takes_its_own_probability(mission, settings, out):
    # sd_nand2 at lo, arc B, cell_rise at slew 0.01 ns, load 0.01 pF: 0.30 ns
    # fresh. Keys sort A before B, so B cell_rise is rows 21 to 24 and this
    # entry row 22: 0.022 per x, 0.22 per x z1 and 0.44 per x z2. With
    # pA = 0.2 and pB = 0.6, z1 = 0.8 ** (1/6) - 0.8 = 0.163492 and
    # z2 = 0.4 ** (1/6) - 0.8 = 0.058374, and the change is 0.8 * 0.022 +
    # 0.8 * (0.22 * 0.163492 + 0.44 * 0.058374) = 0.066922 ns. The inputs'
    # probabilities swapped give 0.085423 ns.
    age = fit.Age("dvref", dvref=0.2)
    text, _ = write(mission, settings, out, age, probabilities={"sd_nand2": (0.2, 0.6)})
    assert entry(text, "sd_nand2", "B", "cell_rise", 0, 1) == pytest.approx(0.366922, abs=1e-6)
    swapped, _ = write(mission, settings, out, age, probabilities={"sd_nand2": (0.6, 0.2)})
    assert entry(swapped, "sd_nand2", "B", "cell_rise", 0, 1) == pytest.approx(0.385423, abs=1e-6)
    assert "Signal probabilities: sd_inv A 0.5; sd_nand2 A 0.2, B 0.6." in text


def test_an_age_gives_each_cell_its_reference_shift(mission, settings, out):
    # The reference pMOS reaches 193.43 mV at 10 y (the fit tests' hand value)
    seconds = config.parse_time("10y", "test")
    text, _ = write(mission, settings, out, fit.Age("10y", seconds=seconds))
    assert REFERENCE.shift(seconds) == pytest.approx(0.19343, abs=1e-5)
    assert "mission time 10y (315576000 s)" in text
    assert "dVref: sd_inv 193.43 mV, sd_nand2 193.43 mV." in text


# ----------------------------------------------------------------------
# Trained span
# ----------------------------------------------------------------------

@pytest.mark.parametrize("end, factor, inside", [
    (0, 0.9999, False), (0, 1.0001, True), (1, 0.9999, True), (1, 1.0001, False),
])
def test_dvref_just_outside_the_span_is_refused(mission, settings, out, end, factor, inside):
    age = fit.Age("dvref", dvref=SPAN[end] * factor)
    if inside:
        text, _ = write(mission, settings, out, age)
        assert "cell (sd_inv)" in text
    else:
        span = f"{SPAN[0] * 1e3:.3f} to {SPAN[1] * 1e3:.3f} mV"
        with pytest.raises(fit.FitError, match=f"outside the trained span {span}"):
            write(mission, settings, out, age)


@pytest.mark.parametrize("probability, inside", [
    (0.0499, False), (0.05, True), (0.95, True), (0.9501, False),
])
def test_probability_just_outside_the_span_is_refused(mission, settings, out, probability, inside):
    age = fit.Age("dvref", dvref=0.2)
    probabilities = {"sd_nand2": (0.5, probability)}
    if inside:
        write(mission, settings, out, age, probabilities=probabilities)
    else:
        with pytest.raises(fit.FitError, match="probability .* of B is outside the trained span 0.05 to 0.95"):
            write(mission, settings, out, age, probabilities=probabilities)


def narrow(out, pair, low, high):
    """Shrink sd_nand2's covered range to the coordinates of the probabilities low and high of A and of B."""
    path = fit.model_path(out, pair, "sd_nand2")
    data = json.loads(path.read_text())
    stored = fit.read_stored(path, "sd_nand2", pair)
    ends = stored.model.ratios.coordinates([low, high])
    data["ratios"]["covered"] = [numpy.minimum(*ends).tolist(), numpy.maximum(*ends).tolist()]
    path.write_text(json.dumps(data))
    return ends


# sd_nand2's covered range shrunk to A from 0.2 to 0.8 and B from 0.3 to 0.6,
# so the two coordinates have unequal ranges; each coordinate falls as its
# own input's probability rises
@pytest.mark.parametrize("workload, refused", [
    ((0.2, 0.45), None), ((0.1999, 0.45), "z1"), ((0.8, 0.45), None), ((0.8001, 0.45), "z1"),
    ((0.5, 0.3), None), ((0.5, 0.2999), "z2"), ((0.5, 0.6), None), ((0.5, 0.6001), "z2"),
    ((0.45, 0.2), "z2"), ((0.3, 0.45), None),
])
def test_a_workload_outside_the_covered_coordinates_is_refused(mission, settings, out, workload, refused):
    narrow(out, "lo", (0.8, 0.6), (0.2, 0.3))
    age = fit.Age("dvref", dvref=0.2)
    probabilities = {"sd_nand2": workload}
    if refused is None:
        text, _ = write(mission, settings, out, age, probabilities=probabilities)
        assert "cell (sd_nand2)" in text
        return
    stored = fit.read_stored(fit.model_path(out, "lo", "sd_nand2"), "sd_nand2", "lo")
    index = int(refused[1]) - 1
    low, high = stored.model.ratios.covered[:, index]
    with pytest.raises(fit.FitError, match=f"sd_nand2/lo: workload A {workload[0]:g}, B {workload[1]:g} puts "
                                           f"stress-ratio coordinate {refused} at .*, outside the range "
                                           f"{low:.6g} to {high:.6g} that the training draws cover"):
        write(mission, settings, out, age, probabilities=probabilities)


def test_the_box_corners_lie_inside_the_covered_range(mission, settings, out):
    # The stored fit's range is that of the box's corners, so every corner is accepted, at t = 0 too
    first, last = settings.probability
    for workload in itertools.product((first, last), repeat=2):
        for age in (fit.Age("dvref", dvref=0.2), fit.Age("0", seconds=0.0)):
            text, _ = write(mission, settings, out, age, probabilities={"sd_nand2": workload})
            assert "cell (sd_nand2)" in text


@pytest.mark.parametrize("words, message", [
    (["sd_inv/B=0.3"], "not an input"),
    (["sd_nokit/A=0.3"], "not an input"),
    (["sd_inv/A=high"], "not a number"),
    (["sd_inv/A=1.0"], "outside"),
])
def test_a_garbled_probability_fails(words, message):
    with pytest.raises(fit.FitError, match=message):
        fit.probabilities_of(words, ["sd_inv"], {"sd_inv": ["A"]}, 0.5)


def test_probabilities_default_to_the_reference_workload():
    found = fit.probabilities_of(["sd_nand2/B=0.3"], ["sd_inv", "sd_nand2"],
                                 {"sd_inv": ["A"], "sd_nand2": ["A", "B"]}, 0.5)
    assert found == {"sd_inv": (0.5,), "sd_nand2": (0.5, 0.3)}


# ----------------------------------------------------------------------
# Stored fits
# ----------------------------------------------------------------------

def test_a_stored_fit_reads_back_whole(settings, out):
    path = fit.model_path(out, "lo", "sd_nand2")
    stored = fit.read_stored(path, "sd_nand2", "lo")
    again = stored_fit("sd_nand2", "lo", settings, out / "lib" / "sidrift_lo_0.lib")
    assert stored.to_json() == again.to_json()
    assert stored.span == SPAN and stored.inputs == ("A", "B") and stored.timing_passed


def garble(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("coefficients_ns"), "coefficients_ns is missing"),
    (lambda data: data.update(window=3), "unknown key"),
    (lambda data: data.update(cell="sd_nor2"), "holds sd_nor2/lo"),
    (lambda data: data["coefficients_ns"].pop(), "do not fit"),
    (lambda data: [row.pop() for row in data["coefficients_ns"]], "do not fit"),
    (lambda data: data["power_uw"].append(1.0), "do not fit"),
    (lambda data: [row.append(0.0) for row in data["ratios"]["axes"]], "do not fit"),
    (lambda data: data["ratios"]["mean"].__setitem__(0, "x"), "not an array of numbers"),
    (lambda data: data["ratios"].update(degree=1.5), "ratios: degree must be an integer"),
    (lambda data: data.update(coordinate_degree=0), "coordinate_degree must be at least 1"),
    (lambda data: data.update(coordinate_degree=2, degree=2), "do not fit"),
    (lambda data: data.pop("coordinate_degree"), "coordinate_degree is missing"),
    (lambda data: data["ratios"]["coefficients"][1].__setitem__(0, -0.01), "ratio coefficient is negative"),
    (lambda data: data["ratios"]["covered"].reverse(), "least first"),
    (lambda data: data["ratios"]["covered"].pop(), "least and the greatest"),
    (lambda data: data["ratios"].pop("covered"), "ratios must give"),
    (lambda data: data["coefficients_ns"][3].__setitem__(1, float("nan")), "finite"),
    (lambda data: data["entries"].__setitem__(0, "Z/cell_rise"), "not one table of an input"),
    (lambda data: data["span_v"].reverse(), "rising"),
    (lambda data: data["shares"].update(delay=-1), "negative"),
    (lambda data: data["reference"].pop("vth0_v"), "reference must give"),
    (lambda data: data.update(fresh_sha256="abc"), "SHA-256"),
    (lambda data: data.pop("capacitance_pf"), "capacitance_pf is missing"),
    (lambda data: data["capacitance_pf"].pop(), "capacitance_pf does not fit 4 capacitances"),
    (lambda data: data["capacitance_pf"][2].__setitem__(0, "x"), "capacitance_pf is not an array of numbers"),
    (lambda data: data["capacitance_pins"].reverse(), "capacitance_pins must give the rise and fall"),
    (lambda data: data["capacitance_pins"].__setitem__(0, "A/rising"), "capacitance_pins must give"),
])
def test_a_garbled_model_fails_with_its_name(mission, settings, out, change, message):
    path = fit.model_path(out, "lo", "sd_nand2")
    garble(path, change)
    with pytest.raises(fit.FitError, match=message) as error:
        write(mission, settings, out, fit.Age("dvref", dvref=0.2))
    assert str(path) in str(error.value)


def test_a_cut_or_missing_model_fails_with_its_name(mission, settings, out):
    path = fit.model_path(out, "lo", "sd_inv")
    path.write_text(path.read_text()[:200])
    with pytest.raises(fit.FitError, match=f"{path}: not a stored fit"):
        write(mission, settings, out, fit.Age("dvref", dvref=0.2))
    path.unlink()
    with pytest.raises(fit.FitError, match=f"{path}: no such file; run 'sidrift fit score' first"):
        write(mission, settings, out, fit.Age("dvref", dvref=0.2))


def test_a_fit_of_another_configuration_or_t0_library_is_refused(mission, settings, out, root, tmp_path):
    changed = tmp_path / "fit.toml"
    changed.write_text((root / "config" / "fit.toml").read_text().replace("seed         = 20261220",
                                                                         "seed         = 20261221"))
    with pytest.raises(fit.FitError, match="fitted with another configuration"):
        write(mission, fit.load(changed, mission), out, fit.Age("dvref", dvref=0.2))
    library = out / "lib" / "sidrift_lo_0.lib"
    library.write_text(library.read_text().replace("value : 80;", "value : 81;", 1))
    with pytest.raises(fit.FitError, match="changed since the fit"):
        write(mission, settings, out, fit.Age("dvref", dvref=0.2))


def test_a_timing_miss_is_left_out_and_a_power_miss_kept(mission, settings, out):
    fit.model_path(out, "lo", "sd_inv").unlink()
    missed = dataclasses.replace(settings, left_out={"sd_inv/lo": "slew 1.40 of the bound at lo_10y"})
    stored = stored_fit("sd_nand2", "lo", settings, out / "lib" / "sidrift_lo_0.lib",
                        {"delay": 0.4, "slew": 0.5, "power": 1.3})
    fit.model_path(out, "lo", "sd_nand2").write_text(stored.to_json())
    text, left_out = write(mission, missed, out, fit.Age("dvref", dvref=0.2))
    assert left_out == {"sd_inv": "slew 1.40 of the bound at lo_10y"}
    assert "cell (sd_inv)" not in text and "cell (sd_nand2)" in text
    assert "Left out: sd_inv, its fit misses at lo: slew 1.40 of the bound at lo_10y." in text
    assert "sd_nand2: study power missed the unseen-point bound (1.30 of it)" in text


def test_nothing_is_written_when_every_cell_is_left_out(mission, settings, out):
    fit.model_path(out, "lo", "sd_inv").unlink()
    missed = dataclasses.replace(settings, left_out={"sd_inv/lo": "delay 1.2 of the bound"})
    with pytest.raises(fit.FitError, match="nothing written"):
        write(mission, missed, out, fit.Age("dvref", dvref=0.2), cells=("sd_inv",))


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def sidrift(out, *arguments):
    # The command line takes SIGTERM and SIGINT for itself, so pytest's handlers are put back
    handlers = {number: signal.getsignal(number) for number in (signal.SIGTERM, signal.SIGINT)}
    try:
        return main(["--config", str(ROOT / "config" / "mission.toml"), "--out", str(out), "fit", "liberty",
                     "--fit-config", str(ROOT / "config" / "fit.toml"), "--cells", "sd_inv", "sd_nand2",
                     *arguments])
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


def test_the_command_writes_every_mission_corner(out, mission, capsys):
    assert sidrift(out) == 0
    written = sorted(path.name for path in (out / "lib" / "fit").glob("*.lib"))
    assert written == sorted(f"sidrift_fit_{corner.name}.lib" for corner in mission.corners)
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == len(mission.corners) + 1
    assert all(" 2 cells written to " in line for line in printed[:-1])
    assert printed[-1].startswith(f"{len(mission.corners)} method B libraries made in ")
    header = (out / "lib" / "fit" / "sidrift_fit_lo_1y.lib").read_text()
    assert "Holds the chosen cells only; not in it: sd_nor2, sd_buf, sd_lhstd, sd_ndls, sd_dsls." in header
    assert "Model extrapolation: no." in header and "Generated by sidrift.fit with method B" in header
    assert readback.problems_of(header) == []


def test_the_command_writes_nothing_from_a_garbled_model(out, caplog):
    # The lo libraries come first and would be whole; none is written
    path = fit.model_path(out, "hi", "sd_nand2")
    path.write_text("{")
    assert sidrift(out) == 1
    assert not (out / "lib" / "fit").exists()
    assert f"{path}: not a stored fit" in caplog.text


def test_the_command_refuses_an_age_past_the_span(out, caplog):
    # 1.1 times dVref at 15 y is reached at 15 * 1.1 ** 6 = 26.6 y
    assert sidrift(out, "--pair", "lo", "--age", "27y") == 1
    assert "outside the trained span" in caplog.text
    assert sidrift(out, "--pair", "lo", "--age", "1y", "--dvref", "0.2") == 1
    assert "not both" in caplog.text
    assert math.isclose(15 * 1.1 ** 6, 26.57, abs_tol=0.01)


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "lo_1y", "--pair", "lo"], "give no --pair"),
    (["--name", "mine"], "--name needs one pair and one age"),
    (["--pair", "lo", "--dvref", "-0.1"], "negative"),
    (["--pair", "lo", "--age", "10 years"], "not a number with unit"),
    (["--corners", "lo_7y"], "no corner named"),
    (["--cells", "sd_nokit"], "sd_nokit is not a cell of"),
    (["--pair", "lo", "--age", "1y", "--probability", "sd_inv/B=0.3"], "not an input"),
])
def test_the_command_refuses_a_garbled_request(out, caplog, arguments, message):
    assert sidrift(out, *arguments) == 1
    assert message in caplog.text
    assert not (out / "lib" / "fit").exists()


def test_the_command_writes_one_named_library_at_a_dvref(out, capsys):
    assert sidrift(out, "--pair", "hi", "--dvref", "0.2", "--name", "mine") == 0
    text = (out / "lib" / "fit" / "mine.lib").read_text()
    assert text.startswith("library (mine) {")
    assert "dVref 200.00 mV at every cell's reference pMOS" in text
    assert "operating_conditions (tt_hi_dvref200mV)" in text
