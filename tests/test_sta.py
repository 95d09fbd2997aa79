# ----------------------------------------------------------------------
# test_sta.py  OpenSTA paths, limits and power on a library
# ----------------------------------------------------------------------

import re

import pytest
from liberty.parser import parse_liberty

from sidrift import config, logic, netlist, sta
from sidrift.characterisation import build, characterise, liberty
from sidrift.config import Corner, MissionTime

SLEWS = [0.01, 0.123, 1.5]
LOADS = [0.0005, 0.00634, 0.08]
CELLS = ["sd_inv", "sd_lhstd"]

# Hand-calculation point: every input rises in 0.123 ns and falls in
# 0.01 ns, so a swapped edge reads other table entries.
RISE_SLEW = 0.123
FALL_SLEW = 0.01
LOAD      = 0.00634
DENSITY   = 0.2
DUTY      = 0.3


# ----------------------------------------------------------------------
# Test library and runs
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def library_path(tmp_path_factory):
    from conftest import ROOT
    mission = config.load(ROOT / "config" / "mission.toml")
    pair = mission.pairs[0]
    conditions = build.conditions(mission, mission.corner("lo_0"))
    folder = tmp_path_factory.mktemp("sta_library")
    models = []
    for name in CELLS:
        cell = netlist.parse(ROOT / "cells" / f"{name}.spice")
        function = logic.read(ROOT / "cells" / f"{name}.v")
        models.append(characterise.characterise(cell, function, ROOT / "cells" / f"{name}.spice", conditions,
                                                SLEWS, LOADS, mission.settle_ns, folder / name))
    corner = Corner(pair, MissionTime("0", 0.0))
    path = folder / "sidrift_test.lib"
    path.write_text(liberty.library("sidrift_test", corner, mission, models, {}, liberty.origin(mission)))
    return path


@pytest.fixture(scope="module")
def limits_run(library_path, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta_limits")
    report, failures = sta.run(library_path, folder)
    return report, failures, folder


@pytest.fixture(scope="module")
def point_run(library_path, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta_point")
    report, failures = sta.run(library_path, folder, slew=(RISE_SLEW, FALL_SLEW), load=LOAD,
                               density=DENSITY, duty=DUTY)
    return report, failures


@pytest.fixture(scope="module")
def clean_log(limits_run):
    return (limits_run[2] / sta.LOG).read_text()


def cell_group(library, name):
    return [cell for cell in library.get_groups("cell") if cell.args[0] == name][0]


def output_pin(cell):
    return [pin for pin in cell.get_groups("pin") if pin["direction"] == "output"][0]


def value_of(group, name):
    return float(str(group[name]).strip('"'))


def table(pin, group, kind):
    return pin.get_groups(group)[0].get_groups(kind)[0].get_array("values")


def max_capacitance(library_path, name):
    return value_of(output_pin(cell_group(parse_liberty(library_path.read_text()), name)), "max_capacitance")


def when(cell, state):
    return [value_of(leak, "value") for leak in cell.get_groups("leakage_power")
            if str(leak["when"]).strip('"') == state][0]


# ----------------------------------------------------------------------
# Clean run
# ----------------------------------------------------------------------

def test_run_at_the_limits_passes_with_every_cell_and_report(library_path, limits_run):
    report, failures, folder = limits_run
    assert failures == []
    assert set(report.paths) == {"sd_inv_Y", "sd_lhstd_X"}
    assert set(report.instances) == {"u_sd_inv", "u_sd_lhstd"}
    assert {row.check for row in report.limits} == {"max slew", "max capacitance"}
    assert report.violations == []
    assert report.power["internal"] != 0
    assert "sd_lhstd u_sd_lhstd (.A(sd_lhstd_A), .X(sd_lhstd_X));" in (folder / sta.NETLIST).read_text()

    # Inputs at the largest slew of the index, outputs at max_capacitance
    constraints = (folder / sta.CONSTRAINTS).read_text()
    for name in CELLS:
        port = "sd_inv_Y" if name == "sd_inv" else f"{name}_X"
        assert f"set_input_transition {SLEWS[-1]!r} [get_ports {name}_A]" in constraints
        load = max_capacitance(library_path, name) * sta.LOAD_SHARE
        assert f"set_load -pin_load {load!r} [get_ports {port}]" in constraints
    for row in report.limits:
        if row.check == "max capacitance":
            assert row.value == pytest.approx(row.limit, rel=1e-4)


def test_command_line_prints_a_pass_line(library_path, tmp_path, capsys):
    assert sta.main([str(library_path), "--out", str(tmp_path)]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("sidrift_test.lib") and " pass " in line
    assert (tmp_path / "sidrift_test" / sta.LOG).is_file()


# ----------------------------------------------------------------------
# Power against the library's own tables
# ----------------------------------------------------------------------

def test_power_against_a_hand_calculation(library_path, point_run):
    # OpenSTA's rule (power/Power.cc, findOutputInternalPower): the energy of
    # an output is the mean of rise_power and fall_power, each read at the
    # slew of the input edge that causes it (the opposite edge for a
    # negative_unate arc) and at the output load, times the output's
    # transition density. Switching is C V^2 density / 2 on the output's
    # related_power_pin rail, and leakage weights each when-state by its duty.
    report, failures = point_run
    assert failures == []
    library = parse_liberty(library_path.read_text())
    rails = {str(entry[0]): float(entry[1]) for entry in library.get_attributes("voltage_map")}
    slew_at = {value: index for index, value in enumerate(SLEWS)}
    load_at = LOADS.index(LOAD)
    density_per_second = DENSITY * 1e9

    for name, rail, negative in (("sd_inv", "VDDL", True), ("sd_lhstd", "VDDH", False)):
        cell = cell_group(library, name)
        pin = output_pin(cell)
        rise = table(pin, "internal_power", "rise_power")
        fall = table(pin, "internal_power", "fall_power")
        rise_cause, fall_cause = (FALL_SLEW, RISE_SLEW) if negative else (RISE_SLEW, FALL_SLEW)
        energy = (rise[slew_at[rise_cause], load_at] + fall[slew_at[fall_cause], load_at]) / 2
        swapped = (rise[slew_at[fall_cause], load_at] + fall[slew_at[rise_cause], load_at]) / 2
        internal = energy * 1e-12 * density_per_second
        switching = 0.5 * LOAD * 1e-12 * rails[rail] ** 2 * density_per_second
        leakage = (DUTY * when(cell, "A") + (1 - DUTY) * when(cell, "!A")) * 1e-9
        leakage_swapped = ((1 - DUTY) * when(cell, "A") + DUTY * when(cell, "!A")) * 1e-9

        reported = report.instances[f"u_{name}"]
        assert reported["internal"] == pytest.approx(internal, rel=1e-4), name
        assert reported["switching"] == pytest.approx(switching, rel=1e-4), name
        assert reported["leakage"] == pytest.approx(leakage, rel=1e-4), name

        # The point tells a swapped edge or state apart
        assert abs(swapped / energy - 1) > 1e-3, name
        assert abs(leakage_swapped / leakage - 1) > 1e-3, name


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

def with_inverter_slew_limit(path, folder, limit):
    text = path.read_text()
    pin = text.index("pin (Y) {", text.index("cell (sd_inv)"))
    end = text.index("timing ()", pin)
    block = re.sub(r"\n\s*max_transition : [^;]+;", "", text[pin:end])
    block = block.replace("pin (Y) {", f"pin (Y) {{\n      max_transition : {limit:.6g};", 1)
    written = folder / "sidrift_limit.lib"
    written.write_text(text[:pin] + block + text[end:])
    return written


def inverter_slew(limits_run):
    report = limits_run[0]
    return [row.value for row in report.limits if row.check == "max slew" and row.pin == "u_sd_inv/Y"][0]


def test_output_slew_just_past_its_limit_fails(library_path, limits_run, tmp_path):
    path = with_inverter_slew_limit(library_path, tmp_path, inverter_slew(limits_run) * 0.999)
    _, failures = sta.run(path, tmp_path / "run")
    assert len(failures) == 1
    assert failures[0].startswith("max slew at u_sd_inv/Y") and "VIOLATED" in failures[0]


def test_output_slew_just_inside_its_limit_passes(library_path, limits_run, tmp_path):
    path = with_inverter_slew_limit(library_path, tmp_path, inverter_slew(limits_run) * 1.001)
    _, failures = sta.run(path, tmp_path / "run")
    assert failures == []


def test_load_just_past_max_capacitance_fails(library_path, tmp_path):
    # 1 ppm over the smallest limit, well inside the 1 fF that the
    # -violators form of the report would let through
    limits = {name: max_capacitance(library_path, name) for name in CELLS}
    load = min(limits.values()) * (1 + 1e-6)
    _, failures = sta.run(library_path, tmp_path, load=load)
    capacitance = sorted(line.split(":")[0] for line in failures if line.startswith("max capacitance"))
    expected = sorted(f"max capacitance at u_{name}/{'Y' if name == 'sd_inv' else 'X'}"
                      for name, limit in limits.items() if limit < load)
    assert expected and capacitance == expected


def test_least_slack_picks_the_least_in_either_order():
    tight = sta.Limit("max slew", "u_a/Y", 1.5, 1.4, 0.1, "MET")
    loose = sta.Limit("max slew", "u_b/Y", 1.5, 1.2, 0.3, "MET")
    other = sta.Limit("max capacitance", "u_c/Y", 0.08, 0.09, -0.01, "VIOLATED")
    assert sta.least_slack([tight, loose, other], "max slew") is tight
    assert sta.least_slack([other, loose, tight], "max slew") is tight
    assert sta.least_slack([loose], "max capacitance") is None


def test_output_without_max_capacitance_fails(library_path, tmp_path):
    path = tmp_path / "sidrift_open.lib"
    path.write_text(re.sub(r"\s*max_capacitance : [^;]+;", "", library_path.read_text(), count=1))
    with pytest.raises(sta.StaError, match="sd_inv/Y: output has no max_capacitance"):
        sta.run(path, tmp_path / "run")


# ----------------------------------------------------------------------
# Log scan
# ----------------------------------------------------------------------

def cells(library_path):
    return sta.library_cells(library_path)


@pytest.mark.parametrize("line", [
    "Warning 366: run.tcl line 1, port 'sd_inv_Z' not found.",
    "Error: run.tcl, 2 invalid command name \"report_nothing\"",
    "Critical 226: sidrift_test.lib line 44, unsupported table axes.",
])
def test_message_line_fails(library_path, clean_log, line):
    assert sta.scan_log(clean_log, cells(library_path))[1] == []
    text = clean_log.replace("@@ begin power\n", f"@@ begin power\n{line}\n")
    failures = sta.scan_log(text, cells(library_path))[1]
    assert failures == [f"sta said: {line}"]


@pytest.mark.parametrize("name", sta.SECTIONS)
def test_missing_section_fails(library_path, clean_log, name):
    text = re.sub(rf"@@ begin {name}\n.*?@@ end {name}\n", "", clean_log, flags=re.S)
    assert text != clean_log
    failures = sta.scan_log(text, cells(library_path))[1]
    assert f"{name} section missing from the log" in failures


def test_log_that_stops_early_fails(library_path, clean_log):
    text = clean_log[:clean_log.index("@@ end instance_power")]
    failures = sta.scan_log(text, cells(library_path))[1]
    assert "instance_power section missing from the log" in failures
    assert "the script did not reach its end" in failures


def test_unparsed_limit_line_fails(library_path, clean_log):
    text = clean_log.replace("@@ begin limits\n", "@@ begin limits\nmax slew\nu_sd_inv/Y  1.5  slow\n")
    failures = sta.scan_log(text, cells(library_path))[1]
    assert failures == ["limits section: unparsed line 'u_sd_inv/Y  1.5  slow'"]


def test_violated_limit_line_fails(library_path, clean_log):
    text = re.sub(r"^(u_sd_lhstd/X .*)\(MET\)$", r"\1(VIOLATED)", clean_log, count=1, flags=re.M)
    assert text != clean_log
    failures = sta.scan_log(text, cells(library_path))[1]
    assert len(failures) == 1 and failures[0].startswith("max slew at u_sd_lhstd/X")


def test_output_without_a_limit_row_fails(library_path, clean_log):
    lines = clean_log.splitlines(keepends=True)
    row = max(index for index, line in enumerate(lines) if line.startswith("u_sd_inv/Y "))
    text = "".join(lines[:row] + lines[row + 1:])
    failures = sta.scan_log(text, cells(library_path))[1]
    assert failures == ["limits section holds no max capacitance check of u_sd_inv/Y"]


def test_garbled_power_total_fails(library_path, clean_log):
    text = re.sub(r"^Total\s+\S+", "Total  n/a", clean_log, flags=re.M)
    failures = sta.scan_log(text, cells(library_path))[1]
    assert failures == ["power section holds 0 total lines, not one"]


def test_instance_row_missing_fails(library_path, clean_log):
    text = re.sub(r"^.* u_sd_lhstd\n", "", clean_log, flags=re.M)
    failures = sta.scan_log(text, cells(library_path))[1]
    assert failures == ["instance_power section holds no row for u_sd_lhstd"]


def test_path_missing_fails(library_path, clean_log):
    text = clean_log.replace("Endpoint: sd_inv_Y (output port)", "Endpoint: sd_inv_Y (somewhere)")
    failures = sta.scan_log(text, cells(library_path))[1]
    assert failures == ["checks section holds no path to sd_inv_Y"]


# ----------------------------------------------------------------------
# Inputs and tool
# ----------------------------------------------------------------------

def test_missing_library_fails(tmp_path, capsys):
    with pytest.raises(sta.StaError, match="sidrift_none.lib: no such file"):
        sta.run(tmp_path / "sidrift_none.lib", tmp_path / "run")
    assert sta.main([str(tmp_path / "sidrift_none.lib"), "--out", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("garble", ["truncated", "binary"])
def test_garbled_library_fails(library_path, tmp_path, garble, capsys):
    path = tmp_path / "sidrift_bad.lib"
    if garble == "truncated":
        text = library_path.read_text()
        path.write_text(text[:len(text) // 2])
    else:
        path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(sta.StaError, match="sidrift_bad.lib"):
        sta.run(path, tmp_path / "run")
    assert sta.main([str(path), "--out", str(tmp_path)]) == 1
    assert "sidrift_bad.lib          FAIL" in capsys.readouterr().out


def test_missing_sta_fails(library_path, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(sta.StaError, match="sta is not on PATH"):
        sta.run(library_path, tmp_path / "run")


def test_script_error_fails_with_the_exit_status(library_path, tmp_path, monkeypatch):
    script = tmp_path / "broken.tcl"
    script.write_text("read_liberty $liberty_file\nreport_nothing\n")
    monkeypatch.setattr(sta, "SCRIPT", script)
    with pytest.raises(sta.StaError, match=r"sta exited with 1 \(Error: .*report_nothing"):
        sta.run(library_path, tmp_path / "run")
