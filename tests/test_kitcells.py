# ----------------------------------------------------------------------
# test_kitcells.py  Method A on the kit's own cells
# ----------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path

import pytest
from conftest import listed_miss, not_listed
from liberty.parser import parse_liberty

from sidrift import config, kitcells, kitlib, logic, netlist
from sidrift.characterisation import characterise, liberty, readback

ROOT = Path(__file__).resolve().parents[1]
KIT_CONFIG = ROOT / "config" / "kit.toml"
INV = "sky130_fd_sc_hd__inv_1"
TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def settings():
    return kitcells.load(KIT_CONFIG)


def write(tmp_path, edit):
    text = KIT_CONFIG.read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / "kit.toml"
    path.write_text(changed)
    return path


def replace(old, new):
    return lambda text: text.replace(old, new, 1)


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def test_kit_configuration_loads(settings):
    assert [corner.name for corner in settings.corners] == [TT, "ss_100C_1v60", "ff_n40C_1v95"]
    assert settings.required_corner == TT
    assert settings.cells[3].function.output == "X"
    assert settings.cells[3].joined == {"a_424_82#": "VGND"}
    assert settings.leaves_out("ff_n40C_1v95") and settings.leaves_out("ff_n40C_1v95", INV)
    assert not settings.leaves_out(TT, INV)
    # Added slews join the kit's own index
    assert len(settings.slews(TT, INV)) == 13 and len(settings.slews(TT, settings.cells[3].name)) == 7
    assert len(settings.loads(TT, INV)) == 8 and len(settings.loads("ss_100C_1v60", INV)) == 7


@pytest.mark.parametrize("edit, message", [
    (lambda text: text + f'\n[[left_out]]\ncell = "{INV}"\ncorner = "{TT}"\nreason = "slow"\n',
     "is required and cannot be left out"),
    (lambda text: text + f'\n[[left_out]]\ncell = "*"\ncorner = "{TT}"\nreason = "slow"\n',
     "is required and cannot be left out"),
    (lambda text: text + '\n[[left_out]]\ncell = "*"\ncorner = "nokit_corner"\nreason = "x"\n', "not configured"),
    (replace('function = "Y = !A"', 'function = "Y = !A &"'), "expression ends early"),
    (replace('function = "Y = !A"', 'function = "!A"'), "OUTPUT = EXPRESSION"),
    (replace('joined   = {"a_424_82#" = "VGND"}', 'joined   = {"a_424_82#" = "VSS"}'), "which is no supply"),
    (replace('ground          = "VGND"', 'ground          = "GND"'), "not among ports.supplies"),
    (replace("ss_100C_1v60 = [0.01, 0.0281727", "ss_100C_1v60 = [0.0281727, 0.01"), "points must rise"),
    (replace("[grid.load_pf.ff_n40C_1v95]", "[grid.load_pf.nokit_corner]"), "no loads for corner ff_n40C_1v95"),
    (replace("settle_ns = 10.0", "settle_ns = 10.0\nsettle = 1"), "unknown key 'settle'"),
])
def test_bad_kit_configuration_is_refused(tmp_path, edit, message):
    with pytest.raises(config.ConfigError, match=message):
        kitcells.load(write(tmp_path, edit))


# ----------------------------------------------------------------------
# Kit views
# ----------------------------------------------------------------------

def test_grid_that_misses_a_kit_index_point_is_refused(tmp_path, settings):
    kitcells.check_grid(settings, TT, INV, settings.kit_liberty(TT))
    edited = kitcells.load(write(tmp_path, replace("tt_025C_1v80 = [0.01, 0.0230506, ", "tt_025C_1v80 = [0.01, ")))
    with pytest.raises(kitcells.KitError, match="slew grid of sky130_fd_sc_hd__inv_1 misses"):
        kitcells.check_grid(edited, TT, INV, edited.kit_liberty(TT))
    edited = kitcells.load(write(tmp_path, replace("0.0678883, 0.181284]", "0.0678883, 0.18]")))
    with pytest.raises(kitcells.KitError, match="loads of sky130_fd_sc_hd__inv_1 at tt_025C_1v80 miss"):
        kitcells.check_grid(edited, TT, INV, edited.kit_liberty(TT))


def test_rails_come_from_the_kit_voltage_map(settings):
    header = kitlib.header(settings.kit_liberty(TT))
    conditions = kitcells.conditions(settings, settings.corner(TT), header)
    assert [conditions.rail(port) for port in ("VPWR", "VPB", "LOWLVPWR", "VGND", "VNB")] == [1.8, 1.8, 1.8, 0, 0]
    assert conditions.thresholds.ramp_per_slew == pytest.approx(1 / 0.6)
    with pytest.raises(kitcells.KitError, match="nom_voltage 1.8 V, the corner says 1.6 V"):
        kitcells.conditions(settings, dataclasses.replace(settings.corner(TT), vdd=1.6), header)
    with pytest.raises(kitcells.KitError, match="voltage_map has no VPWR"):
        kitcells.conditions(settings, settings.corner(TT),
                            dataclasses.replace(header, voltages={"VGND": 0.0}))


def test_thresholds_of_the_kit_header_set_the_ramp(tmp_path, settings):
    cell, function = kit_inverter(tmp_path, settings, "w=1e+06u")
    header = kitlib.header(settings.kit_liberty(TT))
    conditions = kitcells.conditions(settings, settings.corner(TT), header)
    wide = dataclasses.replace(conditions, thresholds=characterise.Thresholds(0.5, 0.5, 0.1, 0.9, 1.0))

    def ramp(chosen):
        text = characterise.deck(cell, function, cell.path, chosen, [0.1, 0.2], [0.001, 0.002], 1.0)[0]
        # First edge of the first point: [ 0 v0 t1 v0 t1+ramp v1 ]
        words = text.split("alter @va[pwl] = [")[1].split("]")[0].split()
        return float(words[4]) - float(words[2])

    # A 0.1 ns index slew is a 0.1 / 0.6 ns ramp at 20-80 % and 0.1 / 0.8 ns at 10-90 %
    assert ramp(conditions) == pytest.approx(0.1e-9 / 0.6, rel=1e-5)
    assert ramp(wide) == pytest.approx(0.1e-9 / 0.8, rel=1e-5)


def kit_inverter(tmp_path, settings, width):
    """The kit's plain inverter netlist, with its pull-up width written as given."""
    text = netlist.subcircuit(settings.spice, INV)
    assert "w=1e+06u" in text and "w=650000u" in text
    path = tmp_path / f"{INV}.spice"
    path.write_text(text.replace("w=1e+06u", width))
    cell = netlist.parse(path, expect=INV, ports=kitcells.roles(settings, settings.cells[0]))
    return cell, settings.cells[0].function


def test_kit_inverter_runs_natively_with_unit_suffixes(tmp_path, settings):
    header = kitlib.header(settings.kit_liberty(TT))
    conditions = kitcells.conditions(settings, settings.corner(TT), header)
    models = {}
    for label, width in (("suffix", "w=1e+06u"), ("plain", "w=1")):
        (tmp_path / label).mkdir()
        cell, function = kit_inverter(tmp_path / label, settings, width)
        assert cell.device("X1").model == "sky130_fd_pr__pfet_01v8_hvt" and cell.device("X1").width == 1.0
        assert (cell.inputs, cell.outputs, cell.input_supply, cell.ground) == (["A"], ["Y"], "VPWR", "VGND")
        models[label] = characterise.characterise(cell, function, cell.path, conditions, [0.05], [0.005, 0.01],
                                                  settings.settle_ns, tmp_path / label / "run")
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert models["suffix"].arcs["A"].tables[table] == pytest.approx(models["plain"].arcs["A"].tables[table],
                                                                         rel=1e-9)
    # The hvt pull-up is slower than the nMOS pull-down at equal load
    assert models["suffix"].arcs["A"].tables["rise_transition"][0, 1] > \
        models["suffix"].arcs["A"].tables["fall_transition"][0, 1]


def test_kit_inverter_with_a_garbled_width_is_refused(tmp_path, settings):
    with pytest.raises(netlist.NetlistError, match="1e\\+06x"):
        kit_inverter(tmp_path, settings, "w=1e+06x")


# ----------------------------------------------------------------------
# Required corner
# ----------------------------------------------------------------------

LIBRARY = """library (sidrift_kit_tt_025C_1v80) {
%s}
"""


def cells_library(tmp_path, names):
    path = tmp_path / "sidrift_kit_tt_025C_1v80.lib"
    path.write_text(LIBRARY % "".join(f"  cell ({name}) {{ area : 1; }}\n" for name in names))
    return path


def report(tmp_path, status="pass", verdict="OPEN", value=8.04, name=TT):
    data = {"verdict": verdict,
            "figures": {f"kit_median_error_{name}_extracted_pct": value},
            "checks": {"reference": {"items": [{"name": f"{name}/extracted", "status": status, "text": "x"}]}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


def test_required_corner_that_holds_its_cells_passes(tmp_path, settings):
    library = cells_library(tmp_path, [cell.name for cell in settings.cells])
    assert kitcells.check_required(settings, library, report(tmp_path)) == 8.04


@pytest.mark.parametrize("missing", ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1"])
def test_required_corner_without_a_logic_cell_fails(tmp_path, settings, missing):
    library = cells_library(tmp_path, [cell.name for cell in settings.cells if cell.name != missing])
    with pytest.raises(kitcells.KitError, match=f"lacks {missing}"):
        kitcells.check_required(settings, library, report(tmp_path))


def test_required_corner_may_lack_the_shifter(tmp_path, settings):
    library = cells_library(tmp_path, settings.required_cells)
    assert kitcells.check_required(settings, library, report(tmp_path)) == 8.04


@pytest.mark.parametrize("arguments, message", [
    ({"status": "fail"}, "did not pass"),
    ({"verdict": "FAIL"}, "verdict is FAIL"),
    ({"name": "ss_100C_1v60"}, "no item tt_025C_1v80/extracted"),
    ({"value": "8.04"}, "is not a number"),
])
def test_required_corner_with_a_failed_or_odd_report_fails(tmp_path, settings, arguments, message):
    library = cells_library(tmp_path, settings.required_cells)
    with pytest.raises(kitcells.KitError, match=message):
        kitcells.check_required(settings, library, report(tmp_path, **arguments))


def test_required_corner_with_missing_or_garbled_inputs_fails(tmp_path, settings):
    library = cells_library(tmp_path, settings.required_cells)
    with pytest.raises(kitcells.KitError, match="no sign-off report"):
        kitcells.check_required(settings, library, tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(kitcells.KitError, match="cannot read the reference check"):
        kitcells.check_required(settings, library, garbled)
    with pytest.raises(kitcells.KitError, match="no such file"):
        kitcells.check_required(settings, tmp_path / "absent.lib", report(tmp_path))


def test_the_check_line_names_the_parts_left_out(settings):
    assert kitcells.check_summary(dataclasses.replace(settings, left_out=[]), 8.04) == (
        f"kit: {TT} holds sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1; "
        "sign-off's reference median 8.04 % passed; none left out")
    left_out = [{"cell": "*", "corner": "ff_n40C_1v95", "reason": "slow"},
                {"cell": INV, "corner": "ss_100C_1v60", "reason": "slow"}]
    line = kitcells.check_summary(dataclasses.replace(settings, left_out=left_out), 8.04)
    assert line.endswith(f"passed; 2 left out in {KIT_CONFIG} and not checked: every cell at ff_n40C_1v95, "
                         f"{INV} at ss_100C_1v60")


# ----------------------------------------------------------------------
# Probe
# ----------------------------------------------------------------------

def test_probe_repeats_the_point_and_changes_one_thing_at_a_time(tmp_path, settings):
    (tmp_path / "cell").mkdir()
    cell, function = kit_inverter(tmp_path / "cell", settings, "w=1e+06u")
    chosen = dataclasses.replace(settings, netlist=str(tmp_path / "cell" / "{cell}.spice"))
    # The ngspice library takes over 30 s to load, so its decks are only read here
    results = kitcells.probe(chosen, TT, INV, 0.05, 0.02, tmp_path / "probe", kitcells.PROBES[:2])
    assert kitcells.PROBES[2:] == ("models of libs.tech/ngspice", "both changes")
    conditions = kitcells.conditions(settings, settings.corner(TT), kitlib.header(settings.kit_liberty(TT)))
    model = characterise.characterise(cell, function, cell.path, conditions, [0.05], [0.02], settings.settle_ns,
                                      tmp_path / "direct")
    for table in kitcells.PROBE_TABLES:
        assert results["as extracted"][table] == pytest.approx(float(model.arcs["A"].tables[table][0, 0]), rel=1e-9)
    # A standard-threshold pull-up is faster; the pull-down is the same device
    assert results["pull-up pfet_01v8"]["rise_transition"] < 0.9 * results["as extracted"]["rise_transition"]
    assert results["pull-up pfet_01v8"]["fall_transition"] == pytest.approx(
        results["as extracted"]["fall_transition"], rel=0.02)
    other = kitcells.probe_conditions(conditions, settings, settings.corner(TT))
    text = characterise.deck(cell, function, cell.path, other, [0.05], [0.02], settings.settle_ns)[0]
    assert "libs.tech/ngspice/sky130.lib.spice tt\n" in text and "libs.tech/combined" not in text
    with pytest.raises(kitcells.KitError, match="no cell named"):
        kitcells.probe(chosen, TT, "sky130_fd_sc_hd__nokit_1", 0.05, 0.02, tmp_path / "probe")
    with pytest.raises(kitcells.KitError, match="no probe named"):
        kitcells.probe(chosen, TT, INV, 0.05, 0.02, tmp_path / "probe", ["pull-up lvt"])


@pytest.mark.parametrize("point, covered", [(0.0230506 * (1 + 0.9e-5), True), (0.0230506 * (1 + 1.1e-5), False),
                                            (0.0230506 * (1 - 1.1e-5), False)])
def test_kit_index_point_is_on_the_grid_within_its_printed_digits(point, covered):
    assert kitcells.covers([0.01, 0.0230506, 0.0531329], [0.01, point]) is covered


# ----------------------------------------------------------------------
# Several sensitising states
# ----------------------------------------------------------------------

A21OI = "sky130_fd_sc_hd__a21oi_1"
CONDITIONAL = "plan:conditional-arcs"


def literals(condition):
    return frozenset(condition.replace(" ", "").replace("(", "").replace(")", "").split("&"))


def test_kit_aoi_cell_gets_an_arc_per_sensitising_state(tmp_path, settings):
    # The kit's schematic of a cell outside config/kit.toml, on the native path at tt
    function = logic.assignment("Y = !((A1 & A2) | B1)")
    assert function.side_states("B1") == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    cell = kitcells.KitCell(A21OI, function, {})
    (tmp_path / f"{A21OI}.spice").write_text(netlist.subcircuit(settings.spice, A21OI))
    chosen = dataclasses.replace(settings, cells=[cell], netlist=str(tmp_path / "{cell}.spice"))
    parsed, path = kitcells.read_cell(chosen, cell)
    corner = settings.corner(TT)
    conditions = kitcells.conditions(settings, corner, kitlib.header(settings.kit_liberty(TT)))
    try:
        model = characterise.characterise(parsed, function, path.resolve(), conditions, [0.05, 0.1],
                                          [0.005, 0.01], settings.settle_ns, tmp_path / "run")
    except characterise.CharacterisationError as error:
        if "pin B1 has 3 sensitising side states" not in str(error):
            raise
        listed_miss(CONDITIONAL, error)

    # One arc of B1 under when for each state of A1 and A2, and one default arc
    text = kitcells.library(chosen, corner, conditions, [model], liberty.origin_of(settings.kit))
    [group] = [group for group in parse_liberty(text).get_groups("cell") if str(group.args[0]).strip('"') == A21OI]
    [output] = [pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == "Y"]
    arcs = [timing for timing in output.get_groups("timing") if readback.attribute_value(timing, "related_pin") == "B1"]
    conditional = {literals(readback.attribute_value(timing, "when")): timing for timing in arcs
                   if readback.attribute_value(timing, "when") is not None}
    assert set(conditional) == {frozenset({"!A1", "!A2"}), frozenset({"!A1", "A2"}), frozenset({"A1", "!A2"})}
    assert len(arcs) == 4

    # Both pull-ups of A1 and A2 on make the fastest rise, so the states differ
    rises = {state: timing.get_groups("cell_rise")[0].get_array("values") for state, timing in conditional.items()}
    assert (rises[frozenset({"!A1", "!A2"})] < rises[frozenset({"!A1", "A2"})]).all()
    not_listed(CONDITIONAL)
