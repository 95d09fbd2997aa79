# ----------------------------------------------------------------------
# test_kitreport.py  Kit reference errors from sign-off's report
# ----------------------------------------------------------------------

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sidrift import kitreport

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "kit_reference"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def sheet(tmp_path, rows, name="reference.tt.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(f"{row}\n" for row in rows))
    return path


def test_errors_are_own_minus_kit_over_kit(tmp_path):
    rows = kitreport.read_csv(sheet(tmp_path, ["c,A-Y,combinational,cell_rise,0 0,110,100",
                                               "c,A-Y,combinational,cell_rise,0 1,45,50",
                                               "c,A-Y,combinational,cell_rise,1 0,-10,-20"]))
    assert [round(row[3], 9) for row in rows] == [10.0, -10.0, 50.0]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_keeps_its_sign_whichever_order(tmp_path, order):
    # Errors +10 %, -30 % and +29.9 %: the worst is -30 %, the median of the absolute errors 29.9 %
    entries = ["c,A-Y,combinational,cell_fall,0 0,110,100",
               "c,A-Y,combinational,cell_fall,0 1,70,100",
               "c,A-Y,combinational,cell_fall,0 2,129.9,100"]
    rows = kitreport.read_csv(sheet(tmp_path, [entries[index] for index in order]))
    [entry] = kitreport.table_errors(rows)
    assert (entry.worst_pct, entry.worst_index, entry.entries) == (pytest.approx(-30.0), "0 1", 3)
    assert entry.median_pct == pytest.approx(29.9)
    assert kitreport.cell_medians(rows) == {"c": pytest.approx(29.9)}


@pytest.mark.parametrize("rows, message", [
    (["c,A-Y,combinational,cell_fall,0 0,abc,100"], "is not a number"),
    (["c,A-Y,combinational,cell_fall,0 0,10,0"], "kit_ps is zero"),
    ([], "no entries"),
])
def test_garbled_sheet_fails(tmp_path, rows, message):
    with pytest.raises(kitreport.ReportError, match=message):
        kitreport.read_csv(sheet(tmp_path, rows))


def test_sheet_without_its_columns_or_file_fails(tmp_path):
    path = tmp_path / "short.csv"
    path.write_text("cell,table,own_ps\nc,cell_rise,1\n")
    with pytest.raises(kitreport.ReportError, match="expected columns"):
        kitreport.read_csv(path)
    with pytest.raises(kitreport.ReportError, match="no such file"):
        kitreport.read_csv(tmp_path / "absent.csv")


def test_corner_medians_are_sign_off_figures(tmp_path):
    data = {"figures": {"kit_median_error_tt_extracted_pct": 8.04},
            "checks": {"reference": {"items": [{"name": "tt/extracted", "status": "pass"}]}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    assert kitreport.corner_medians(path) == {"tt": (8.04, "pass")}
    data["figures"] = {}
    path.write_text(json.dumps(data))
    with pytest.raises(kitreport.ReportError, match="has no median figure"):
        kitreport.corner_medians(path)
    path.write_text("{")
    with pytest.raises(kitreport.ReportError, match="cannot read"):
        kitreport.corner_medians(path)


# ----------------------------------------------------------------------
# Figures of the kit reference document
# ----------------------------------------------------------------------

def test_document_figure_matches_the_sheet_it_came_from():
    # The fixture holds sign-off's inv_1 entries at tt from the run the document names
    rows = kitreport.read_csv(FIXTURES / "reference.tt_025C_1v80.inv_1.csv")
    errors = {entry.table: entry for entry in kitreport.table_errors(rows)}
    line = next(line for line in (ROOT / "doc" / "kit_reference.rst").read_text().splitlines()
                if re.match(r"tt_025C_1v80\s+inv_1\s", line))
    cells = re.split(r"\s{2,}", line.strip())
    assert cells[2] == f"{kitreport.cell_medians(rows)['sky130_fd_sc_hd__inv_1']:.1f}"
    rise = errors["rise_transition"]
    assert cells[5] == f"{rise.median_pct:.1f} / {rise.worst_pct:+.1f}"
    # One entry by hand: 1916.33 ps against the kit's 1475.3 ps at 53.1 ps and 181.3 fF
    entry = next(row for row in rows if row[1] == "rise_transition" and row[2] == "2 7")
    assert entry[3] == pytest.approx((1916.33 - 1475.3) / 1475.3 * 100)


# ----------------------------------------------------------------------
# Command line and make target
# ----------------------------------------------------------------------

def sign_off_folder(build):
    """Sign-off's output of the kit at tt, holding the inv_1 entries of the document's run."""
    folder = build / "signoff" / "kit"
    (folder / "models").mkdir(parents=True)
    shutil.copy(FIXTURES / "reference.tt_025C_1v80.inv_1.csv", folder / "models" / "reference.tt_025C_1v80.csv")
    report = {"figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 8.22},
              "checks": {"reference": {"items": [{"name": "tt_025C_1v80/extracted", "status": "pass"}]}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def columns(line):
    return re.split(r"\s{2,}", line.strip())


def test_command_line_writes_the_document_tables(tmp_path, capsys):
    assert kitreport.main([str(sign_off_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert columns(lines[1]) == ["Corner", "Median (%)", "Result"]
    assert columns(lines[3]) == ["tt_025C_1v80", "8.22", "pass"]
    header = next(line for line in lines if line.startswith("Corner") and "Cell" in line)
    assert columns(header) == ["Corner", "Cell", "Median (%)", "cell_rise (%)", "cell_fall (%)",
                               "rise_transition (%)", "fall_transition (%)"]

    # The inv_1 row is the document's, column for column
    row = next(line for line in lines if re.match(r"tt_025C_1v80\s+inv_1\s", line))
    document = next(line for line in (ROOT / "doc" / "kit_reference.rst").read_text().splitlines()
                    if re.match(r"tt_025C_1v80\s+inv_1\s", line))
    assert columns(row) == columns(document)
    assert columns(row)[3:] == ["26.4 / +60.1", "4.6 / -170.5", "13.7 / +40.6", "4.0 / +13.7"]


def test_command_line_with_a_missing_sheet_fails(tmp_path, capsys):
    folder = sign_off_folder(tmp_path)
    (folder / "models" / "reference.tt_025C_1v80.csv").unlink()
    assert kitreport.main([str(folder), "--out", str(tmp_path / "tables.rst")]) == 1
    assert "reference.tt_025C_1v80.csv: no such file" in capsys.readouterr().err
    assert not (tmp_path / "tables.rst").exists()


def test_make_target_named_by_the_document_writes_its_tables(tmp_path):
    assert "``make kit-report``" in (ROOT / "doc" / "kit_reference.rst").read_text()
    folder = sign_off_folder(tmp_path)
    result = subprocess.run(["make", "-s", "kit-report", f"BUILD={tmp_path}"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "report" / "kit_reference.rst").read_text() == kitreport.text(folder)
