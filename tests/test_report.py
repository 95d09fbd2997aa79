# ----------------------------------------------------------------------
# test_report.py  Study report on a made-up build of the small mission
# ----------------------------------------------------------------------

import csv
import json
from pathlib import Path

import pytest

from sidrift import config, fit, report
from sidrift.characterisation import build

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
MISSION   = CASES / "mission_commands.toml"
FIT       = CASES / "fit_commands.toml"
REFERENCE = CASES / "report" / "study_small.toml"

# tau_prop and study power of every cell, fresh and at 10 y (ps, uW); the
# shifter's delays are those of sd_lhstd at lo in a make study build
STUDY = {
    "sd_inv":   ((100.00, 112.00), (4.0000, 3.9000)),
    "sd_nand2": ((120.00, 132.00), (5.0000, 4.8000)),
    "sd_buf":   ((200.00, 226.00), (8.0000, 7.7000)),
    "sd_lhstd": ((484.19, 590.89), (30.0000, 33.0000)),
}

# Planted method B errors of sd_inv delay on one held-out point, ps over a 2 ps bound
PLANTED = [-14.0, -2.0, -0.2, 0.0, 1.98, 2.0, 12.0]


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def centre_rows(mission, library, name, corner):
    """cell_rise and cell_fall of the first pin at the study's point, whose mean is the study table's tau_prop."""
    tau = STUDY[name][0][corner.time.seconds > 0]
    pin = library.cells[name].inputs[0]
    slew, load = mission.slews_ns[len(mission.slews_ns) // 2], mission.loads_pf[name][len(mission.loads_pf[name]) // 2]
    return [(pin, "cell_rise", slew, load, tau + 10), (pin, "cell_fall", slew, load, tau - 10)]


def make_build(out, mission, fitted):
    library = build.Library.load(mission)
    (out / "lib").mkdir(parents=True)
    (out / "lib" / f"sidrift_{mission.corners[0].name}.lib").write_text(
        "library (sidrift_lo_0) {\n  /*\n   * Generator commit 0123abc.\n   */\n}\n")

    # Shifts and study figures
    for corner in mission.corners:
        aged = corner.time.seconds > 0
        rows = []
        for name, cell in library.cells.items():
            for device in cell.devices:
                if device.polarity == "p":
                    rows.append([corner.name, name, device.name, "p", "1.2000", "", "0.4500", "0.5000",
                                 f"{corner.time.seconds:.0f}", "75", "0.2000000" if aged else "0.0000000", "no"])
        write_csv(out / "results" / "shifts" / f"{corner.name}.csv",
                  ["corner", "cell", "device", "polarity", "vstress_v", "vgs_v", "vth0_v", "alpha", "seconds",
                   "ageing_c", "dvth_v", "extrapolated"], rows)
        write_csv(out / "results" / "study" / f"{corner.name}.csv",
                  ["cell", "corner", "tau_01_ps", "tau_10_ps", "tau_prop_ps", "power_uw"],
                  [[name, corner.name, f"{STUDY[name][0][aged] + 10:.2f}", f"{STUDY[name][0][aged] - 10:.2f}",
                    f"{STUDY[name][0][aged]:.2f}", f"{STUDY[name][1][aged]:.4f}"] for name in library.cells])

    # Method B on unseen points: exact at the study's point, planted errors elsewhere
    aged_corners = [corner for corner in mission.corners if corner.time.seconds > 0]
    rows = []
    for name in fitted:
        cell_class = fit.cell_class(library.cells[name])
        power_bound = 0.015 if cell_class == "logic" else 0.14
        for corner in aged_corners:
            for pin, table, slew, load, value in centre_rows(mission, library, name, corner):
                rows.append([f"{name}/lo", cell_class, corner.name, "delay", table, pin, slew, load, value, value, 0,
                             "ps", 2, 0])
            rows.append([f"{name}/lo", cell_class, corner.name, "slew", "rise_transition", "A", 0.01, 0.0005, 50.5,
                         50, 0.5, "ps", 2.5, 0.2])
            power = STUDY[name][1][1]
            rows.append([f"{name}/lo", cell_class, corner.name, "power", "power", "", 0, 0, power + 0.001, power,
                         0.001, "uW", power_bound, 0.001 / power_bound])
    for error in PLANTED:
        rows.append(["sd_inv/lo", "logic", "held_10y_0.9", "delay", "cell_rise", "A", 0.01, 0.0005, 30 + error, 30,
                     error, "ps", 2, abs(error) / 2])
    write_csv(out / "fit" / "errors.csv", ["part", "class", "point", "kind", "table", "pin", "slew_ns", "load_pf",
                                           "predicted", "reference", "error", "unit", "bound", "share_of_bound"], rows)

    # Method C: the inverter's ratio on every cell
    ratio = STUDY["sd_inv"][0][1] / STUDY["sd_inv"][0][0]
    power_ratio = STUDY["sd_inv"][1][1] / STUDY["sd_inv"][1][0]
    rows = []
    for name in library.cells:
        power_bound = 0.015 if fit.cell_class(library.cells[name]) == "logic" else 0.14
        for corner in aged_corners:
            fresh = {table: value for _, table, _, _, value in centre_rows(mission, library, name, mission.corners[0])}
            for pin, table, slew, load, value in centre_rows(mission, library, name, corner):
                predicted = fresh[table] * ratio
                rows.append([corner.name, name, "delay", table, pin, slew, load, f"{predicted:.4f}", f"{value:.4f}",
                             f"{predicted - value:.4f}", "ps", "0", f"{abs(predicted - value) / max(2, 0.05 * value):.4f}"])
            rows.append([corner.name, name, "slew", "rise_transition", library.cells[name].inputs[0], 0.01, 0.0005,
                         "40.0000", "50.0000", "-10.0000", "ps", "-20", "4.0000"])
            predicted, reference = STUDY[name][1][0] * power_ratio, STUDY[name][1][1]
            rows.append([corner.name, name, "power", "power", "", 0, 0, f"{predicted:.4f}", f"{reference:.4f}",
                         f"{predicted - reference:.4f}", "uW", "0", f"{abs(predicted - reference) / power_bound:.4f}"])
    write_csv(out / "derate" / "method_c.csv", ["corner", "cell", "kind", "table", "pin", "slew_ns", "load_pf",
                                                 "method_c", "method_a", "error", "unit", "error_pct",
                                                 "share_of_bound"], rows)

    # Sign-off's arcs items
    items = []
    for name, cell in library.cells.items():
        for corner in mission.corners:
            arc = f"{cell.inputs[0]}-{cell.outputs[0]}"
            items += [{"name": f"{name}/{corner.name}/delay/{arc}/rise", "status": "pass", "table_ps": 105.0,
                       "ngspice_ps": [100.0, 100.0]},
                      {"name": f"{name}/{corner.name}/slew/{arc}/fall", "status": "pass", "table_ps": 10.0,
                       "ngspice_ps": [9.0, 9.5]},
                      {"name": f"{name}/{corner.name}/energy/{cell.outputs[0]}", "status": "pass",
                       "text": f"rise_power plus fall_power from {cell.inputs[0]}, when 1, is 2.7 fJ at slew 10 ps, "
                               f"load 0.5 fF; in ngspice the supplies give 2 fJ beyond leakage and the load's CV2"},
                      {"name": f"{name}/{corner.name}/capacitance/{cell.inputs[0]}", "status": "pass",
                       "text": "capacitance is 1.7 fF"}]
    (out / "signoff" / "sidrift").mkdir(parents=True)
    (out / "signoff" / "sidrift" / "report.json").write_text(json.dumps(
        {"verdict": "PASS", "checks": {"arcs": {"status": "pass", "items": items}}}))

    # Path study, gate, crossings and the breakdown
    curve = [["0", "0", "0", "spice", "500.00", "510.00", "505.00", "1.00000", "", "", ""],
             ["0", "0", "0", "method_a", "480.00", "490.00", "485.00", "1.00000", "-4.0", "-3.9", "0.000"],
             ["10y", "315576000", "10", "spice", "600.00", "620.00", "610.00", "1.20792", "", "", ""],
             ["10y", "315576000", "10", "method_a", "580.00", "600.00", "590.00", "1.21649", "-3.3", "-3.2", "0.709"],
             ["0", "0", "0", "method_c", "480.00", "490.00", "485.00", "1.00000", "-4.0", "-3.9", "0.000"],
             ["10y", "315576000", "10", "method_c", "537.60", "548.80", "543.20", "1.12000", "-10.4", "-11.5",
              "-7.279"]]
    write_csv(out / "results" / "path" / "lo_sd_lhstd.csv",
              ["time", "seconds", "years", "estimate", "rise_ps", "fall_ps", "delay_ps", "normalised", "error_rise_pct",
               "error_fall_pct", "normalised_error_pct"], curve)
    write_csv(out / "results" / "path" / "gate.csv",
              ["estimate", "corner", "shifter", "edge", "sta_ps", "spice_ps", "error_pct", "share_of_bound", "result"],
              [["method_a", "lo_10y", "sd_lhstd", "rise", "580.00", "600.00", "-3.333", "0.3333", "pass"],
               ["method_a", "lo_10y", "sd_lhstd", "fall", "600.00", "620.00", "-3.226", "0.3226", "pass"]])
    write_csv(out / "results" / "path" / "crossings.csv",
              ["pair", "shifter", "estimate", "crossing", "crossing_years", "range", "range_low_years",
               "range_high_years", "least_normalised_error_pct", "largest_normalised_error_pct",
               "not_resolved_from", "missing"],
              [["lo", "sd_lhstd", "spice", "no crossing within 15 y", "", "beyond 15 y", "15", "inf", "0", "0", "",
                ""],
               ["lo", "sd_lhstd", "method_a", "no crossing within 10 y", "", "beyond 10 y", "10", "inf", "0", "0.7",
                "spice", ""]])
    write_csv(out / "results" / "breakdown.csv",
              ["pair", "cell", "aged", "dvth_mv", "tau_01_ps", "tau_10_ps", "tau_prop_ps", "change_ps", "change_pct",
               "share_pct"],
              [["lo", "sd_lhstd", "none", "", "494.19", "474.19", "484.19", "0.00", "0.00", "0.0"],
               ["lo", "sd_lhstd", "XMP1", "200.00", "520.00", "500.00", "510.00", "25.81", "5.33", "24.2"],
               ["lo", "sd_lhstd", "all", "", "600.89", "580.89", "590.89", "106.70", "22.04", "100.0"]])
    return out


@pytest.fixture
def mission():
    return config.load(MISSION)


@pytest.fixture
def settings(mission):
    return fit.load(FIT, mission)


@pytest.fixture
def made(tmp_path, mission):
    return make_build(tmp_path / "build", mission, ["sd_inv", "sd_nand2", "sd_buf", "sd_lhstd"])


@pytest.fixture(scope="module")
def reported(tmp_path_factory):
    """One whole report with its figures, which take seconds to draw, for the tests that only read it."""
    mission = config.load(MISSION)
    out = make_build(tmp_path_factory.mktemp("report") / "build", mission,
                     ["sd_inv", "sd_nand2", "sd_buf", "sd_lhstd"])
    path = report.run(mission, fit.load(FIT, mission), out, reference=REFERENCE)
    return out, path.read_text()


def run(mission, settings, out, **options):
    return report.run(mission, settings, out, reference=REFERENCE, **options)


def histogram_counts(out, method, cell_class, kind):
    with open(out / "report" / "histograms.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if (row["method"], row["class"], row["kind"])
                == (method, cell_class, kind)]
    return {(row["low"], row["high"]): int(row["count"]) for row in rows if int(row["count"])}


# ----------------------------------------------------------------------
# Whole report
# ----------------------------------------------------------------------

def test_report_and_every_figure_are_written(reported):
    out, text = reported
    for name in ("shifts", "degradation_delay", "degradation_power", "errors_method_a", "errors_method_b",
                 "errors_method_c", "path", "breakdown"):
        assert (out / "report" / f"{name}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert f"({name}.png)" in text
    assert "generator commit 0123abc" in text
    assert "Sign-off's verdict in the report it read is PASS" in text
    assert "fitted to a 32 nm high-k process" in text
    assert "ages the pMOS only (NBTI)" in text
    assert "Every part of this report was built in this run." in text
    assert "no crossing within 15 y" in text


def test_one_histogram_against_a_hand_count(reported):
    out, _ = reported

    # Six zero errors at the study's point (three logic cells, rise and fall)
    # and the seven planted shares -7, -1, -0.1, 0, 0.99, 1 and 6
    assert histogram_counts(out, "method_b", "logic", "delay") == {
        ("-inf", "-5"): 1, ("-1", "-0.9"): 1, ("-0.1", "0"): 1, ("0", "0.1"): 7, ("0.9", "1"): 1,
        ("1", "1.1"): 1, ("5", "inf"): 1}


def test_normalised_degradation_against_a_hand_division(reported):
    _, text = reported

    # tau_prop at 10 y over t = 0 is 590.89 / 484.19 = 1.22036; method C is the inverter's 112 / 100
    row = next(line for line in text.splitlines() if line.startswith("| sd_lhstd | lo_10y |"))
    assert row.split(" | ")[2:4] == ["1.2204", "1.2204"]
    assert row.split(" | ")[4] == "1.1200"

    # The findings give the change over the inverter's: 22.04 / 12.00 = 1.84
    assert "| sd_lhstd | +22.0 % | 1.84 |" in text

    # Most optimistic method C entry: the fresh fall 474.19 ps times 1.12 is
    # 531.09 ps against 580.89 ps aged, -49.80 ps, below the rise's -47.40 ps
    assert ("sd_lhstd, tau_prop -8.2 % at lo_10y, and -49.8 ps on its most optimistic delay entry (531.1 against "
            "580.9 ps, A cell_fall, slew 0.123 ns, load 6.34 fF at lo_10y)") in text
    assert "method C against direct SPICE is sd_lhstd at lo_10y -7.3 %" in text


def test_method_a_shares_from_sign_off_items(reported):
    out, _ = reported

    # Delay 105 against 100 ps is one 5 % bound; slew 10 against the farther
    # 9 ps is 1 ps over the 2 ps floor; energy 2.7 against 2 fJ is
    # ln 1.35 / ln 1.35, one bound
    for kind, bin_ in (("delay", ("1", "1.1")), ("slew", ("0.5", "0.6")), ("power", ("1", "1.1"))):
        assert histogram_counts(out, "method_a", "logic", kind) == {bin_: 6}


def test_ci_report_names_the_parts_it_does_not_build(made, mission, tmp_path):
    settings_path = tmp_path / "fit.toml"
    settings_path.write_text(FIT.read_text().replace('cells = ["sd_inv"]', 'cells = ["sd_inv", "sd_lhstd"]'))
    (made / "results" / "path" / "crossings.csv").unlink()
    text = run(mission, fit.load(settings_path, mission), made, ci=True).read_text()
    assert "- method B of sd_nand2, sd_buf: CI fits sd_inv, sd_lhstd only" in text
    assert "- the path study's log time grid and its crossing times" in text
    assert "not built in this run (the path study's log time grid" in text
    row = next(line for line in text.splitlines() if line.startswith("| sd_nand2 | lo_10y |"))
    assert "not built" in row


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["results/shifts/lo_10y.csv", "results/study/lo_0.csv", "fit/errors.csv",
                                  "derate/method_c.csv", "signoff/sidrift/report.json", "results/path/lo_sd_lhstd.csv",
                                  "results/path/gate.csv", "results/path/crossings.csv", "results/breakdown.csv",
                                  "lib/sidrift_lo_0.lib"])
def test_a_missing_input_stops_the_report_with_its_name(made, mission, settings, name):
    (made / name).unlink()
    with pytest.raises(report.ReportError, match=f"{made / name}: no such file"):
        run(mission, settings, made)
    assert not (made / "report" / "report.md").exists()


def test_a_garbled_number_stops_the_report_with_its_line(made, mission, settings):
    path = made / "results" / "study" / "lo_10y.csv"
    path.write_text(path.read_text().replace("590.89", "590.8x"))
    with pytest.raises(report.ReportError, match=rf"{path}:5: tau_prop_ps is not a number \('590.8x'\)"):
        run(mission, settings, made)


def test_a_ragged_row_and_a_missing_column_fail(made, mission, settings):
    path = made / "results" / "breakdown.csv"
    path.write_text(path.read_text() + "lo,sd_lhstd,XMP2\n")
    with pytest.raises(report.ReportError, match=f"{path}:5: the row does not match the header"):
        run(mission, settings, made)
    path.write_text(path.read_text().replace("share_pct", "share"))
    with pytest.raises(report.ReportError, match=f"{path}: no column share_pct"):
        run(mission, settings, made)


def test_garbled_sign_off_reports_fail(made, mission, settings):
    path = made / "signoff" / "sidrift" / "report.json"
    good = path.read_text()
    path.write_text(good[:-10])
    with pytest.raises(report.ReportError, match="not JSON"):
        run(mission, settings, made)
    path.write_text(good.replace("is 2.7 fJ", "was 2.7 fJ", 1))
    with pytest.raises(report.ReportError, match="energy of arcs item sd_inv/lo_0/energy/Y is not read"):
        run(mission, settings, made)
    path.write_text(good.replace('"table_ps": 105.0', '"table_ps": null', 1))
    with pytest.raises(report.ReportError, match="sd_inv/lo_0/delay/A-Y/rise has no table_ps"):
        run(mission, settings, made)


def test_an_empty_histogram_is_an_error(made, mission, settings):
    path = made / "derate" / "method_c.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("lo_10y,sd_lhstd,slew")) + "\n")
    with pytest.raises(report.ReportError, match="Method C has no slew error of a shifter cell"):
        run(mission, settings, made)


def test_a_wrong_study_point_in_a_method_table_fails(made, mission, settings):
    # Method B's own method A column must give the study table's tau_prop
    path = made / "fit" / "errors.csv"
    path.write_text(path.read_text().replace("lo_10y,delay,cell_rise,A,0.123,0.00634,122.0,122.0",
                                             "lo_10y,delay,cell_rise,A,0.123,0.00634,122.1,122.1", 1))
    with pytest.raises(report.ReportError, match="method A's tau_prop 112.0500 ps .* of sd_inv at lo_10y differ"):
        run(mission, settings, made)


def test_a_cell_without_unseen_points_fails(made, mission, settings):
    path = made / "fit" / "errors.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("sd_buf/")) + "\n")
    with pytest.raises(report.ReportError, match="no unseen point of sd_buf"):
        run(mission, settings, made)


def test_a_quoted_figure_outside_the_mission_fails(made, mission, settings, tmp_path):
    reference = tmp_path / "study.toml"
    reference.write_text(REFERENCE.read_text().replace('time       = "10y"', 'time       = "5y"', 1))
    with pytest.raises(report.ReportError, match="time '5y' is not an aged mission time"):
        report.run(mission, settings, made, reference=reference)


# ----------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------

def test_histogram_bins_just_past_each_limit():
    counts = report.histogram([-5.0001, -5.0, 4.9999, 5.0, -1.0, -0.9999, 0.9999, 1.0, 0.3])
    edges = report.bin_edges()
    assert len(edges) == 101 and edges[40] == -1.0 and edges[53] == 0.3
    assert counts[0] == 1 and counts[-1] == 1
    assert counts[1] == 1 and counts[len(edges) - 1] == 1
    assert counts[1 + edges.index(-1.0)] == 2
    assert counts[1 + edges.index(0.9)] == 1 and counts[1 + edges.index(1.0)] == 1
    assert counts[1 + edges.index(0.3)] == 1
    assert sum(counts) == 9


def test_largest_share_and_farthest_value_in_both_orders():
    assert report.largest_share([0.5, -2.0]) == -2.0
    assert report.largest_share([-2.0, 0.5]) == -2.0
    assert report.largest_share([1.0, -1.0]) == 1.0
    assert report.farthest(10.0, [9.0, 9.5]) == 9.0
    assert report.farthest(10.0, [9.5, 9.0]) == 9.0
    low, high = (report.Error("method_c", "sd_inv", "logic", "delay", "lo_10y", share, 0.0, "", 0.0, 0.0)
                 for share in (-2.0, 0.5))
    assert report.least_share([low, high]) is low
    assert report.least_share([high, low]) is low


def test_signed_share_refuses_a_bound_that_is_not_positive():
    assert report.signed_share(-1.0, 2.0, "here") == -0.5
    with pytest.raises(report.ReportError, match="here: bound 0.0 is not positive"):
        report.signed_share(1.0, 0.0, "here")
