# ----------------------------------------------------------------------
# test_commands.py  Every command of the characteriser on small cases
# ----------------------------------------------------------------------

import csv
import functools
import json
import re
import shutil
import signal
from pathlib import Path

import numpy
import pytest

from sidrift import config, fit, kitcells, mapping, netlist
from sidrift.characterisation import readback
from sidrift.__main__ import main

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
MISSION = CASES / "mission_commands.toml"
SMALL   = CASES / "mission_small.toml"
FIT     = CASES / "fit_commands.toml"
EIGHT   = CASES / "fit_commands_eight.toml"
KIT     = CASES / "kit" / "kit_small.toml"
INV     = "sky130_fd_sc_hd__inv_1"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
TT      = "tt_025C_1v80"


def run(*argv):
    """python -m sidrift in this process, because a new interpreter spends about 3 s importing scikit-learn."""
    # The command line takes SIGTERM and SIGINT for itself, so pytest's handlers are put back
    handlers = {number: signal.getsignal(number) for number in (signal.SIGTERM, signal.SIGINT)}
    try:
        return main([str(word) for word in argv])
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


def sidrift(out, *arguments, mission=MISSION):
    return run("--config", mission, "--out", out, "--workers", 2, *arguments)


def kit(out, action, *arguments, settings):
    return run("--out", out, "--workers", 2, "kit", action, *arguments, "--kit-config", settings)


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def listing(tmp_path, text="plan:report  not built yet\n"):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def study_figure(out, corner, cell, column):
    table = rows(out / "results" / "study" / f"{corner}.csv")
    return float(next(row for row in table if row["cell"] == cell)[column])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("commands")
    assert sidrift(out, "corners") == 0
    return out


# ----------------------------------------------------------------------
# Device sweep
# ----------------------------------------------------------------------

def test_sweep_measures_the_applied_shift_of_every_device(tmp_path, capsys):
    assert sidrift(tmp_path, "sweep", "--shift", "0.05", mission=SMALL) == 0
    found = rows(tmp_path / "results" / "device_sweep.csv")
    assert [row["device"] for row in found] == ["sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                                                "sky130_fd_pr__pfet_01v8 w=1.2 l=0.15"]
    for row in found:
        assert (row["vds_v"], row["applied_v"], row["result"]) == ("1.2", "0.05000", "pass")
        assert float(row["vth_shifted_v"]) - float(row["vth_fresh_v"]) == pytest.approx(0.05, abs=1e-3)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and all(line.endswith("of +50.0 mV  pass") for line in lines)


# ----------------------------------------------------------------------
# Partial corners
# ----------------------------------------------------------------------

def test_partial_corner_holds_the_named_cell_alone(tmp_path, caplog):
    # lo_0 is the first unaged corner, whose whole build writes the Verilog models
    assert sidrift(tmp_path, "corners", "--no-figures", "lo_0", "--cells", "sd_inv", mission=SMALL) == 0
    text = (tmp_path / "lib" / "sidrift_lo_0.lib").read_text()
    assert re.findall(r"^  cell \((\w+)\)", text, re.MULTILINE) == ["sd_inv"]
    assert "Partial build of sd_inv alone, made with --cells." in text
    assert "The whole library of corner lo_0 is made without --cells." in text
    assert [path.name for path in (tmp_path / "aged" / "lo_0").iterdir()] == ["sd_inv.spice"]
    assert {row["cell"] for row in rows(tmp_path / "results" / "shifts" / "lo_0.csv")} == {"sd_inv"}
    assert not (tmp_path / "results" / "study").exists()
    assert not (tmp_path / "verilog").exists()
    assert not (tmp_path / "lib" / "sidrift_lo_10y.lib").exists()
    assert "partial build: the Liberty of lo_0 holds sd_inv only" in caplog.text


def test_whole_corner_has_no_partial_note(built):
    for path in (built / "lib").glob("*.lib"):
        text = path.read_text()
        assert "--cells" not in text and "Partial build" not in text, path
        assert len(re.findall(r"^  cell \(", text, re.MULTILINE)) == 4, path


def test_partial_corner_of_an_unknown_cell_fails(tmp_path, caplog):
    assert sidrift(tmp_path, "corners", "lo_0", "--cells", "sd_inv", "sd_xor2", mission=SMALL) == 1
    assert f"sd_xor2 is not a cell of {SMALL}" in caplog.text
    assert not (tmp_path / "lib").exists()


def test_partial_build_of_every_corner_is_refused(tmp_path, caplog):
    assert sidrift(tmp_path, "corners", "--cells", "sd_inv", mission=SMALL) == 1
    assert "--cells needs the corners named" in caplog.text
    assert not (tmp_path / "lib").exists()


# ----------------------------------------------------------------------
# Grid midpoints
# ----------------------------------------------------------------------

def refine_build(built, tmp_path, method_b=True):
    """The corner builds, with method A's library of lo_0 standing in as method B's."""
    out = tmp_path / "build"
    for folder in ("lib", "aged"):
        shutil.copytree(built / folder, out / folder)
    if method_b:
        (out / "lib" / "fit").mkdir()
        shutil.copy(out / "lib" / "sidrift_lo_0.lib", out / "lib" / "fit" / "sidrift_fit_lo_0.lib")
    return out


def refine(out, *arguments):
    return sidrift(out, "refine", "lo_0", "--cells", "sd_inv", "--points", CASES / "refine_commands.toml",
                   *arguments)


def test_refine_names_the_worst_midpoint_of_a_coarse_grid(built, tmp_path, capsys, caplog):
    # Three points per axis leave the midpoints of the case outside the bound
    out = refine_build(built, tmp_path)
    assert refine(out) == 1
    found = rows(out / "results" / "refine.csv")
    midpoints = [row for row in found if row["kind"] == "midpoint"]
    assert len(midpoints) == 2 * 4 * (3 * 2 + 2 * 3 + 2 * 2)
    assert {(row["slew_ns"], row["load_pf"]) for row in midpoints} == {
        (slew, load) for slew in ("0.01", "0.0665", "0.123", "0.8115", "1.5")
        for load in ("0.0005", "0.00342", "0.00634", "0.04317", "0.08")} - {
        (slew, load) for slew in ("0.01", "0.123", "1.5") for load in ("0.0005", "0.00634", "0.08")}
    assert {row["method"] for row in found} == {"A", "B"}
    worst = max(float(row["share_of_bound"]) for row in found)
    assert worst > 1.0
    printed = capsys.readouterr().out
    assert float(re.search(r"^worst midpoint error: ([\d.]+) of the bound$", printed, re.MULTILINE).group(1)) == \
        pytest.approx(worst, abs=0.006)
    assert re.search(r"^B lo_0     sd_inv    point    worst ", printed, re.MULTILINE)
    assert "a point between grid points misses the interpolation bound" in caplog.text

    # At a grid cell's centre the bilinear value is the mean of the library's four entries around it
    tables = readback.cell_models(out / "lib" / "sidrift_lo_0.lib")["sd_inv"].arcs["A"].tables
    for name in ("cell_rise", "fall_transition"):
        row = next(row for row in midpoints if (row["method"], row["table"], row["slew_ns"], row["load_pf"]) ==
                   ("A", name, "0.0665", "0.00342"))
        assert float(row["interpolated_ns"]) == pytest.approx(tables[name][:2, :2].mean(), rel=1e-5)

    # A second run of that centre, the testbench's point, in a deck of its own
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        mid, point = (float(next(row for row in found if (row["method"], row["kind"], row["table"], row["slew_ns"],
                                                          row["load_pf"]) == ("A", kind, name, "0.0665", "0.00342"))
                                 ["simulated_ns"]) for kind in ("midpoint", "point"))
        assert point == pytest.approx(mid, rel=0.005)

    # At a grid slew each simulated value lies between the table's two entries of its load interval, which a
    # swapped edge or table misses
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        row = next(row for row in midpoints if (row["method"], row["table"], row["slew_ns"], row["load_pf"]) ==
                   ("A", name, "0.123", "0.00342"))
        low, high = tables[name][1, 0], tables[name][1, 1]
        assert low < float(row["simulated_ns"]) < high


def test_refine_without_method_b_fails_with_the_missing_library(built, tmp_path, caplog):
    out = refine_build(built, tmp_path, method_b=False)
    assert refine(out) == 1
    assert "method B's library of lo_0 is not built" in caplog.text
    assert not (out / "results" / "refine.csv").exists()


# ----------------------------------------------------------------------
# Libraries read back
# ----------------------------------------------------------------------

def test_readback_passes_every_built_library(built, capsys):
    libraries = sorted((built / "lib").glob("*.lib"))
    assert [path.name for path in libraries] == ["sidrift_lo_0.lib", "sidrift_lo_10y.lib"]
    assert readback.main([str(path) for path in libraries]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"readback: {path.name} holds every required group and attribute" for path in libraries]


# ----------------------------------------------------------------------
# Method B
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def samples(built):
    assert sidrift(built, "fit", "--fit-config", str(FIT), "--ci", "samples") == 0
    return built


def test_fit_samples_store_the_draw_and_the_held_out_run(samples):
    found = rows(samples / "fit" / "samples" / "lo" / "sd_inv.csv")
    # The fixed design of the box's three probabilities at both ends of the span, and the held-out run
    assert [(row["kind"], row["label"]) for row in found] == [("train", f"train{index:02d}") for index in range(6)] + [
        ("held", "held_10y_0.9")]
    assert [float(row["p_A"]) for row in found[:6]] == [0.05, 0.5, 0.95] * 2
    held = found[-1]
    assert (float(held["seconds"]), float(held["p_A"])) == (pytest.approx(config.parse_time("10y", FIT)), 0.9)
    assert all(0.05 <= float(row["p_A"]) <= 0.95 and float(row["power_uw"]) > 0 for row in found)
    assert all(float(row["A/cell_rise/2/2"]) > float(row["A/cell_rise/0/0"]) for row in found)


def test_fit_score_fails_on_the_miss_of_an_undersampled_fit(samples, tmp_path, capsys, caplog):
    # The fixed design alone, at the two ends of the span, leaves its middle untrained, and the fit misses
    # the slew bound at the aged mission corner
    assert sidrift(samples, "fit", "--fit-config", str(FIT), "--ci", "--pending", str(listing(tmp_path)),
                   "score") == 1
    assert re.search(r"^\| sd_inv/lo \|.*\| MISS \|$", capsys.readouterr().out, re.MULTILINE)
    slew = next(row for row in rows(samples / "fit" / "score.csv")
                if (row["points"], row["kind"]) == ("corners", "slew"))
    assert float(slew["share_of_bound"]) > 1.0 and slew["point"] == "lo_10y"
    assert "sd_inv/lo slew misses the unseen-point bound" in caplog.text
    assert not (samples / "fit" / "model" / "lo" / "sd_inv.json").exists()


def test_fit_score_passes_with_the_miss_left_out_and_listed(samples, tmp_path, capsys):
    settings = tmp_path / "fit.toml"
    settings.write_text(FIT.read_text() + '"sd_inv/lo" = "slew 1.17 of the bound at lo_10y"\n')
    pending = listing(tmp_path, "method-b:left-out:sd_inv/lo  slew 1.17 of the bound at lo_10y\n")
    assert sidrift(samples, "fit", "--fit-config", str(settings), "--ci", "--pending", str(pending), "score") == 0
    output = capsys.readouterr().out
    assert re.search(r"^\| sd_inv/lo \|.*\| miss, left out \|$", output, re.MULTILINE)
    assert output.endswith(f"method B: unseen-point gate passed on 0 parts; 1 left out and listed on {pending}: "
                           "sd_inv/lo\n")


def test_fit_study_skips_what_the_stored_draws_cannot_fit(built, tmp_path, capsys):
    # The fixed design of six, three Halton draws and the box design at the study's two levels, in a copy.
    # One draw is held back, so two remain: a count of three is one too many, and degree 4 needs eight
    # samples, the design and two draws
    samples = tmp_path / "build"
    for folder in ("lib", "results"):
        shutil.copytree(built / folder, samples / folder)
    assert sidrift(samples, "fit", "--fit-config", str(FIT), "--ci", "samples", "--samples", "3", "--check") == 0
    stored = rows(samples / "fit" / "samples" / "lo" / "sd_inv.csv")
    assert [row["label"] for row in stored if row["kind"] == "check"] == [f"check{index:02d}" for index in range(6)]
    assert sidrift(samples, "fit", "--fit-config", str(FIT), "--ci", "study", "--degrees", "1", "4",
                   "--coordinate-degrees", "1", "--counts", "0", "1", "2", "3", "--validation", "1") == 0
    found = rows(samples / "fit" / "study.csv")
    assert [(row["part"], row["degree"], row["coordinate_degree"], row["draws"]) for row in found] == [
        ("sd_inv/lo", "1", "1", "0"), ("sd_inv/lo", "1", "1", "1"), ("sd_inv/lo", "1", "1", "2"),
        ("sd_inv/lo", "4", "1", "2")]
    assert all(float(row[column]) >= 0 for row in found
               for column in ("validation_delay", "delay_share", "power_share"))
    assert all(row["uncovered"] == "0" for row in found)
    assert capsys.readouterr().out.startswith("sd_inv/lo      degree 1  order 1    0 draws  validation delay")


def test_fit_study_needs_the_box_design(samples, caplog):
    # The samples of the module's build were simulated without --check
    assert sidrift(samples, "fit", "--fit-config", str(FIT), "--ci", "study", "--degrees", "1", "--counts", "0",
                   "--validation", "0") == 1
    assert "sd_inv/lo: the stored runs do not hold the study's box design of 6 points" in caplog.text


def test_fit_study_fails_when_no_count_can_be_tried(built, tmp_path, caplog):
    samples = tmp_path / "build"
    for folder in ("lib", "results"):
        shutil.copytree(built / folder, samples / folder)
    assert sidrift(samples, "fit", "--fit-config", str(FIT), "--ci", "samples", "--check") == 0
    # No Halton draw past the fixed design, so none can be held back
    assert sidrift(samples, "fit", "--fit-config", str(FIT), "--ci", "study", "--degrees", "1", "--counts", "0",
                   "--validation", "1") == 1
    assert "no degree and count could be tried on the stored draws" in caplog.text
    assert not (samples / "fit" / "study.csv").exists()


def test_fit_liberty_entry_against_the_fit_and_method_a(built, tmp_path, capsys):
    # A draw of eight that passes, in a copy so that the four-draw samples stay
    samples = tmp_path / "build"
    for folder in ("lib", "results"):
        shutil.copytree(built / folder, samples / folder)
    assert sidrift(samples, "fit", "--fit-config", str(EIGHT), "--ci", "samples") == 0
    assert sidrift(samples, "fit", "--fit-config", str(EIGHT), "--ci", "--pending", str(listing(tmp_path)),
                   "score") == 0
    capsys.readouterr()
    assert sidrift(samples, "fit", "--fit-config", str(EIGHT), "--ci", "liberty") == 0
    written = samples / "lib" / "fit" / "ci" / "sidrift_fit_lo_10y.lib"
    printed = capsys.readouterr().out.splitlines()
    assert f"sidrift_fit_lo_10y: 1 cells written to {written}" in printed
    assert printed[-1].startswith("2 method B libraries made in ")

    # The entry that ages most: cell_rise at the largest load and least slew
    fresh = readback.cell_models(samples / "lib" / "sidrift_lo_0.lib")["sd_inv"]
    aged = readback.cell_models(samples / "lib" / "sidrift_lo_10y.lib")["sd_inv"]
    model = readback.cell_models(written)["sd_inv"]
    before, after = fresh.arcs["A"].tables["cell_rise"][0, -1], aged.arcs["A"].tables["cell_rise"][0, -1]
    value = model.arcs["A"].tables["cell_rise"][0, -1]
    assert after - before > 0.05

    # The fit's own evaluation at the corner's dVref and the reference workload
    stored = fit.read_stored(fit.model_path(samples, "lo", "sd_inv"), "sd_inv", "lo")
    seconds = config.parse_time("10y", "test")
    tables = {("A", name): fresh.arcs["A"].tables[name] for name in fit.TABLES}
    evaluated, _ = fit.evaluate(stored.model, tables, 0.0, stored.reference.shift(seconds), (0.5,))
    assert value == pytest.approx(evaluated[("A", "cell_rise")][0, -1], rel=5e-6)

    # Method A within a quarter of the change: a swapped rise and fall or a
    # change of the wrong sign is off by the whole change or more
    assert abs(value - after) < 0.25 * (after - before)
    assert abs(model.arcs["A"].tables["cell_fall"][0, -1] - after) > after - before

    # At t = 0 method B is method A, entry for entry
    unaged = readback.cell_models(samples / "lib" / "fit" / "ci" / "sidrift_fit_lo_0.lib")["sd_inv"]
    for name, table in fresh.arcs["A"].tables.items():
        assert numpy.array_equal(unaged.arcs["A"].tables[name], table)
    assert unaged.leakage == fresh.leakage

    # At the box corner A = 0.05, the library entry against the fit and against the held-out direct run
    # there, within a quarter of the change from t = 0
    assert sidrift(samples, "fit", "--fit-config", str(EIGHT), "--ci", "liberty", "--pair", "lo", "--age", "10y",
                   "--probability", "sd_inv/A=0.05", "--name", "sidrift_fit_corner") == 0
    corner = readback.cell_models(samples / "lib" / "fit" / "ci" / "sidrift_fit_corner.lib")["sd_inv"]
    evaluated, _ = fit.evaluate(stored.model, tables, 0.0, stored.reference.shift(seconds), (0.05,))
    direct = next(row for row in rows(samples / "fit" / "samples" / "lo" / "sd_inv.csv")
                  if row["label"] == "held_10y_0.05")
    for name, i, j in (("cell_rise", 0, 2), ("rise_transition", 0, 2)):
        value = corner.arcs["A"].tables[name][i, j]
        assert value == pytest.approx(evaluated[("A", name)][i, j], rel=5e-6)
        reference = float(direct[f"A/{name}/{i}/{j}"])
        change = reference - fresh.arcs["A"].tables[name][i, j]
        assert change > 0.01
        assert abs(value - reference) < 0.25 * change


# ----------------------------------------------------------------------
# Method C and the derate SDC
# ----------------------------------------------------------------------

def test_derate_writes_both_sdcs_and_times_the_alu(built, tmp_path, capsys):
    assert mapping.main([str(path) for path in sorted((built / "lib").glob("*.lib"))]) == 0
    capsys.readouterr()
    assert sidrift(built, "derate", "--pending", str(listing(tmp_path))) == 0
    output = capsys.readouterr().out

    # d(t) computed here from the study tables
    factor = (study_figure(built, "lo_10y", "sd_inv", "tau_prop_ps")
              / study_figure(built, "lo_0", "sd_inv", "tau_prop_ps"))
    assert factor > 1.05
    assert re.search(rf"^lo_10y +d\(t\) {factor:.4f} ", output, re.MULTILINE)
    flat = (built / "sdc" / "sidrift_lo_10y_flat.sdc").read_text()
    assert f"set_timing_derate -late -cell_delay {factor:.6f}\n" in flat

    per_cell = (built / "sdc" / "sidrift_lo_10y.sdc").read_text()
    for cell in ("sd_inv", "sd_nand2", "sd_buf", "sd_lhstd"):
        for edge in ("rise", "fall"):
            assert f"set_timing_derate -late -cell_delay -{edge} " in per_cell
            assert f"[get_lib_cells sidrift_lo_0/{cell}]" in per_cell
    assert "set_timing_derate -late -cell_delay -rise 1.0000 [get_lib_cells sidrift_lo_0/sd_inv]" in \
        (built / "sdc" / "sidrift_lo_0.sdc").read_text()
    assert re.search(r"^lo_10y +per-cell SDC +late misses +\d+ of \d+", output, re.MULTILINE)
    assert output.endswith(f"derate: 0 findings, each on {tmp_path / 'pending'}\n")
    assert (built / "derate" / "report.md").is_file()


# ----------------------------------------------------------------------
# Path study
# ----------------------------------------------------------------------

def test_paths_on_the_grid_with_every_estimate_method_b_not_built(built, tmp_path, capsys):
    # A copy of the small build with its derate SDC, and a fit configuration
    # that leaves the inverter out, so that method B builds no path here
    out = tmp_path / "build"
    for folder in ("lib", "results", "aged"):
        shutil.copytree(built / folder, out / folder)
    assert mapping.main([str(path) for path in sorted((out / "lib").glob("*.lib"))]) == 0
    assert sidrift(out, "derate", "--pending", str(listing(tmp_path))) == 0
    settings = tmp_path / "fit.toml"
    settings.write_text(FIT.read_text() + '"sd_inv/lo" = "slew 1.17 of the bound at lo_10y"\n')
    capsys.readouterr()
    assert sidrift(out, "paths", "--grid", "--ci", "--fit-config", str(settings), "--paths",
                   str(CASES / "paths_commands.toml")) == 0
    printed = capsys.readouterr().out.splitlines()
    reason = f"sd_inv left out by {settings}: slew 1.17 of the bound at lo_10y"
    assert printed[-4].startswith("paths: shifter paths: Method A STA within 10 % of direct SPICE on 4 of 4 edges "
                                  "at 2 corners")
    assert printed[-3] == f"paths: shifter paths: Method B STA built no path; not built: sd_lhstd at lo ({reason})"
    assert printed[-2].startswith("paths: logic paths: Method A STA within 10 % of direct SPICE on 4 of 4 edges "
                                  "at 2 corners")
    assert printed[-1] == f"paths: logic paths: Method B STA built no path; not built: inv_4 at lo ({reason})"
    gate = rows(out / "results" / "path" / "logic" / "gate.csv")
    assert {(row["path"], row["corner"]) for row in gate} == {("inv_4", "lo_0"), ("inv_4", "lo_10y")}

    # Every estimate on its own times: the grid for direct SPICE and method C
    table = rows(out / "results" / "path" / "lo_sd_lhstd.csv")
    counts = {name: sum(row["estimate"] == name for row in table) for name in ("spice", "method_a", "method_c",
                                                                              "derate_sdc", "method_b")}
    assert counts == {"spice": 19, "method_a": 2, "method_c": 19, "derate_sdc": 2, "method_b": 0}
    value = {(row["time"], row["estimate"]): row for row in table}

    # Normalised delay and method C computed here from the same table and the study
    # tables, whose d(t) the grid's own runs give within 0.02 ps of tau_prop
    spice = [float(value[(time, "spice")]["delay_ps"]) for time in ("0", "10y")]
    assert float(value[("10y", "spice")]["normalised"]) == pytest.approx(spice[1] / spice[0], abs=1e-5)
    factor = (study_figure(out, "lo_10y", "sd_inv", "tau_prop_ps")
              / study_figure(out, "lo_0", "sd_inv", "tau_prop_ps"))
    assert factor > 1.05
    for edge in ("rise", "fall"):
        fresh = float(value[("0", "method_a")][f"{edge}_ps"])
        assert float(value[("10y", "method_c")][f"{edge}_ps"]) == pytest.approx(fresh * factor, rel=2e-4)

    # The derate SDC computed here: each fresh stage delay times its cell's late
    # derate for the stage's input edge
    from sidrift import paths
    from sidrift.characterisation import build
    mission = config.load(MISSION)
    library = build.Library.load(mission, ["sd_inv", "sd_lhstd"])
    path = paths.chain(library, "sd_lhstd")
    load = 4 * readback.timing_tables(out / "lib" / "sidrift_lo_0.lib")[1]["sd_inv"].capacitance["A"]
    fresh = paths.time_library([path], out / "lib" / "sidrift_lo_0.lib", tmp_path / "sta",
                               mission.slews_ns[paths.SLEW_INDEX], load)
    lines = (out / "sdc" / "sidrift_lo_10y.sdc").read_text().splitlines()
    late = {}
    for line in lines:
        found = re.fullmatch(r"set_timing_derate -late -cell_delay -(rise|fall) ([0-9.]+) "
                             r"\[get_lib_cells sidrift_lo_0/(\w+)\]", line)
        if found:
            late[(found.group(3), found.group(1))] = float(found.group(2))
    for edge in ("rise", "fall"):
        inputs = path.edges(path.input_edge(edge))[:-1]
        expected = sum(delay * late[(stage.cell, input_edge)] for delay, stage, input_edge
                       in zip(fresh["sd_lhstd"].stages[edge], path.stages, inputs))
        assert float(value[("10y", "derate_sdc")][f"{edge}_ps"]) == pytest.approx(expected * 1e3, abs=0.02)

    # Crossings on the grid, and the path report
    crossings = {row["estimate"]: row for row in rows(out / "results" / "path" / "crossings.csv")}
    assert crossings["method_b"]["missing"].startswith("sd_inv left out by")
    assert crossings["spice"]["largest_normalised_error_pct"] == "0.000"
    assert crossings["method_a"]["crossing"].startswith(("no crossing within 10 y", "at or before"))
    assert "## Crossings of the margin" in (out / "path" / "report.md").read_text()


def test_breakdown_equals_the_corner_builds_and_names_a_difference(built, tmp_path, capsys, caplog):
    out = tmp_path / "build"
    for folder in ("results", "aged"):
        shutil.copytree(built / folder, out / folder)
    assert sidrift(out, "breakdown") == 0
    table = {row["aged"]: row for row in rows(out / "results" / "breakdown.csv")}
    assert list(table) == ["none", "XMPI1", "XMPI2", "XMP1", "XMP2", "XMPO", "all"]
    for aged, corner in (("none", "lo_0"), ("all", "lo_10y")):
        for column in ("tau_01_ps", "tau_10_ps", "tau_prop_ps"):
            assert table[aged][column] == f"{study_figure(out, corner, 'sd_lhstd', column):.2f}"
    assert float(table["all"]["change_ps"]) > 10
    assert capsys.readouterr().out.splitlines()[-1].startswith("breakdown: 7 runs written to")

    # The corner build's figure a hundredth of a picosecond off stops it
    path = out / "results" / "study" / "lo_10y.csv"
    row = next(row for row in rows(path) if row["cell"] == "sd_lhstd")
    path.write_text(path.read_text().replace(f"sd_lhstd,lo_10y,{row['tau_01_ps']},",
                                             f"sd_lhstd,lo_10y,{float(row['tau_01_ps']) + 0.01:.2f},"))
    assert sidrift(out, "breakdown") == 1
    assert "sd_lhstd lo all: tau_01, tau_10, tau_prop" in caplog.text


def test_report_of_an_empty_build_exits_with_the_missing_file(tmp_path, caplog):
    assert sidrift(tmp_path / "build", "report", "--fit-config", FIT) == 1
    assert f"{tmp_path / 'build' / 'lib' / 'sidrift_lo_0.lib'}: no such file" in caplog.text
    assert not (tmp_path / "build" / "report").exists()


# ----------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_case(tmp_path_factory):
    """The small kit case with the kit's schematic of the inverter as its netlist, built once."""
    folder = tmp_path_factory.mktemp("kit")
    schematic = netlist.subcircuit(kitcells.load(ROOT / "config" / "kit.toml").spice, INV)
    (folder / "netlists").mkdir()
    (folder / "netlists" / f"{INV}.spice").write_text(schematic)
    settings = folder / "kit.toml"
    settings.write_text(KIT.read_text()
                        .replace('"tests/cases/kit/', f'"{CASES}/kit/')
                        .replace('"build/extracted/{cell}.spice"', f'"{folder}/netlists/{{cell}}.spice"'))
    out = folder / "build"
    assert kit(out, "libs", settings=settings) == 0
    return out, settings


def test_kit_schematics_join_the_shifter_net_to_ground(tmp_path):
    settings = kitcells.load(ROOT / "config" / "kit.toml")
    assert kit(tmp_path, "schematics", settings=ROOT / "config" / "kit.toml") == 0
    assert sorted(path.name for path in (tmp_path / "kit" / "schematic").iterdir()) == [f"{SHIFTER}.spice"]
    header, source, body = (tmp_path / "kit" / "schematic" / f"{SHIFTER}.spice").read_text().split("\n", 2)
    assert header == f"* {SHIFTER} from the kit's schematic, with a_424_82# to VGND"
    assert source == f"* Written by sidrift kit schematics from {settings.spice}"
    original = netlist.subcircuit(settings.spice, SHIFTER)
    assert original.count("a_424_82#") == 9
    assert body == original.replace("a_424_82#", "VGND")


def test_kit_libs_write_the_case_grid(kit_case):
    out, _ = kit_case
    _, cells = readback.timing_tables(kitcells.library_path(out, TT))
    assert list(cells) == [INV]
    arc = cells[INV].arcs["A"]
    assert arc.sense == "negative_unate"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert (list(arc.tables[name].index_1), list(arc.tables[name].index_2)) == ([0.05, 0.06], [0.005, 0.006])
        assert arc.tables[name].values[1, 1] > arc.tables[name].values[0, 0] > 0


def test_kit_check_reads_the_library_and_the_sign_off_report(kit_case, capsys):
    out, settings = kit_case
    report = out / "signoff" / "kit" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({"verdict": "OPEN",
                                  "figures": {f"kit_median_error_{TT}_extracted_pct": 8.04},
                                  "checks": {"reference": {"items": [{"name": f"{TT}/extracted", "status": "pass"}]}}}))
    assert kit(out, "check", settings=settings) == 0
    assert capsys.readouterr().out == f"kit: {TT} holds {INV}; sign-off's reference median 8.04 % passed; none left out\n"


def test_kit_refine_passes_on_close_points(kit_case, capsys):
    out, settings = kit_case
    assert kit(out, "refine", settings=settings) == 0
    found = rows(out / "results" / "kit_refine.csv")
    assert sorted(row["table"] for row in found) == sorted(kitcells.PROBE_TABLES)
    assert {(row["corner"], row["cell"], row["slew_ns"], row["load_pf"]) for row in found} == {
        (TT, INV, "0.055", "0.0055")}
    worst = float(found[0]["share_of_bound"])
    assert 0 < worst < 1.0 and all(float(row["share_of_bound"]) <= worst for row in found)
    printed = re.search(r"\nworst midpoint error: ([\d.]+) of the bound\n$", capsys.readouterr().out)
    assert float(printed.group(1)) == pytest.approx(worst, abs=0.006)


def test_kit_probe_repeats_a_library_entry(kit_case, capsys, monkeypatch):
    out, settings = kit_case

    # The two probes on the ngspice model library take over 30 s to load it, so only the first two run
    monkeypatch.setattr(kitcells, "probe", functools.partial(kitcells.probe, names=kitcells.PROBES[:2]))
    assert kit(out, "probe", TT, INV, "0.05", "0.005", settings=settings) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"{INV} at {TT}, slew 0.05 ns, load 0.005 pF, values in ps"
    assert lines[1].split() == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    probes = {line[:30].strip(): [float(word) for word in line[30:].split()] for line in lines[2:]}
    assert list(probes) == ["as extracted", "pull-up pfet_01v8"]
    _, cells = readback.timing_tables(kitcells.library_path(out, TT))
    tables = cells[INV].arcs["A"].tables
    for value, name in zip(probes["as extracted"], kitcells.PROBE_TABLES):
        assert value == pytest.approx(tables[name].values[0, 0] * 1e3, rel=1e-3)
    assert probes["pull-up pfet_01v8"][2] < 0.9 * probes["as extracted"][2]

    assert kit(out, "probe", TT, INV, settings=settings) == 1
    assert kit(out, "probe", TT, INV, "fast", "0.005", settings=settings) == 1
