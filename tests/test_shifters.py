# ----------------------------------------------------------------------
# test_shifters.py  Level shifters: structure, resolution, stress, figures
# ----------------------------------------------------------------------

import pytest

from sidrift import logic, netlist, stress
from sidrift.characterisation import build, characterise, spice, study

SHIFTERS = ("sd_lhstd", "sd_ndls", "sd_dsls")


def cell(root, name):
    return netlist.parse(root / "cells" / f"{name}.spice")


# ----------------------------------------------------------------------
# Structure
# ----------------------------------------------------------------------

def test_standard_shifter_structure(root):
    lhstd = cell(root, "sd_lhstd")
    assert lhstd.ports == ["A", "X", "VDDL", "VDDH", "VSS"]
    assert len(lhstd.devices) == 10
    first, second = lhstd.device("XMNI1").drain, lhstd.device("XMNI2").drain
    assert lhstd.device("XMN1").gate == first and lhstd.device("XMN2").gate == second
    mp1, mp2 = lhstd.device("XMP1"), lhstd.device("XMP2")
    assert (mp1.gate, mp2.gate) == (mp2.drain, mp1.drain)
    assert mp1.source == mp2.source == "VDDH"
    assert lhstd.device("XMPO").source == "VDDH" and lhstd.device("XMPO").gate == mp2.drain
    for name in ("XMPI1", "XMPI2"):
        assert lhstd.device(name).source == "VDDL" and lhstd.device(name).body == "VDDL"


def test_ndls_output_is_the_differential_node(root):
    ndls = cell(root, "sd_ndls")
    assert ndls.device("XMN1").drain == "X" and ndls.device("XMP1").drain == "X"
    # Feedback from the output to the opposite pull-up through a full transmission gate
    assert {ndls.device("XMT2N").source, ndls.device("XMT2P").source} == {"X"}
    assert ndls.device("XMT2N").drain == ndls.device("XMT2P").drain == ndls.device("XMP2").gate


def test_dsls_structure(root):
    dsls = cell(root, "sd_dsls")
    mpx = dsls.device("XMPX")
    assert mpx.gate == "VSS" and mpx.source == "VDDH"
    others = [device for device in dsls.devices if device.polarity == "p" and device.name != "XMPX"]
    for device in others:
        assert mpx.width / mpx.length == pytest.approx(2 * device.width / device.length)
    assert dsls.device("XMP1").source == mpx.drain
    assert dsls.device("XMP2").source == "VDDH"


# ----------------------------------------------------------------------
# Resolution at every corner
# ----------------------------------------------------------------------

def test_every_shifter_resolves_within_its_window_at_every_corner(root, mission, tmp_path):
    # The slowest slew and the largest load, on the committed aged netlists,
    # with the configured window and no doubling
    workers = spice.Workers(tmp_path)
    jobs = []
    for corner in mission.corners:
        for name in SHIFTERS:
            shifter = cell(root, name)
            function = logic.read(root / "cells" / f"{name}.v")
            path = root / "cells" / "aged" / corner.name / f"{name}.spice"
            jobs.append(lambda folder, shifter=shifter, function=function, path=path, corner=corner: (
                characterise._characterise(shifter, function, path, build.conditions(mission, corner),
                                           [mission.slews(shifter.name)[-1]], [mission.loads_pf[shifter.name][-1]],
                                           mission.settle_ns, folder)))
    models = workers.map(jobs)
    assert len(models) == 16 * len(SHIFTERS)
    for model in models:
        assert model.arcs["A"].tables["cell_rise"][0, 0] < mission.settle_ns


# ----------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("sd_dsls", {"XMPX": 1.0, "XMP1": 0.5, "XMP2": 0.5}),
    ("sd_lhstd", {"XMP1": 0.5006, "XMP2": 0.5021, "XMPI1": 0.5, "XMPI2": 0.5, "XMPO": 0.5}),
    ("sd_ndls", {"XMP1": 0.5013, "XMP2": 0.5027, "XMT1P": 0.5005, "XMT2P": 0.4991}),
])
def test_alpha_of_the_shifter_pmos(root, mission, tmp_path, name, expected):
    shifter = cell(root, name)
    pair = mission.pairs[0]
    thresholds = {device.name: (0.4266 if device.body == "VDDH" else 0.4746) for device in shifter.devices
                  if device.polarity == "p"}
    alphas = stress.alphas(shifter, pair, thresholds, mission, tmp_path, root / "cells" / f"{name}.spice",
                           mission.ageing_temperature_c)
    for device, value in expected.items():
        assert alphas[device].alpha == pytest.approx(value, abs=0.003), device


def test_stress_voltage_is_the_domain_of_each_device(root, mission):
    dsls = cell(root, "sd_dsls")
    pair = mission.pairs[0]
    assert build.stress_voltage(dsls.device("XMP1"), pair) == pair.vddh
    lhstd = cell(root, "sd_lhstd")
    assert build.stress_voltage(lhstd.device("XMPI1"), pair) == pair.vddl


# ----------------------------------------------------------------------
# Study figures against second simulations
# ----------------------------------------------------------------------

def test_study_figures_against_a_second_simulation(root, mission, tmp_path):
    shifter = cell(root, "sd_lhstd")
    function = logic.read(root / "cells" / "sd_lhstd.v")
    corner = mission.corner("lo_0")
    slew, load = study.centre(mission.slews_ns), study.centre(mission.loads_pf["sd_lhstd"])
    path = root / "cells" / "aged" / "lo_0" / "sd_lhstd.spice"
    conditions = build.conditions(mission, corner)
    watts = study.power(shifter, function, path, conditions, slew, load, tmp_path / "study")
    model = characterise._characterise(shifter, function, path, conditions, [slew, 1.5], [load, 0.08],
                                       mission.settle_ns, tmp_path / "grid")
    tau_01, tau_10 = study.tau_prop(model, slew, load)

    ramp = slew / 0.6
    edge = spice.pwl([(0.0, 0.0)] + conditions.input_points(slew, 0.5, 0.0, 1.2, True))
    values = {"models": spice.models(mission.kit, mission.section), "netlist": path, "ramp": f"{ramp:.6g}",
              "width": f"{2.0 - ramp:.6g}", "load": load, "edge": edge}
    deck = spice.fill((root / "tests" / "cases" / "sd_lhstd_study.spice").read_text(), values, "sd_lhstd_study.spice")
    output = spice.run(deck, tmp_path / "second", "second")
    average = float(spice.tagged(output, "@@average")[0][0]) * 1e6
    up = float(spice.tagged(output, "@@up")[0][0]) * 1e9
    assert watts == pytest.approx(average, rel=0.01)
    # The edge starts from the DC state, as the table's does; the study's power
    # keeps the study's own straight ramp
    assert tau_01 == pytest.approx(up, rel=0.02)
    assert abs(tau_01 - tau_10) > 0.02 * tau_01
