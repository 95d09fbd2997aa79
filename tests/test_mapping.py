# ----------------------------------------------------------------------
# test_mapping.py  Yosys mapping of the test ALU
# ----------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# Package from the source tree
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from sidrift import mapping  # noqa: E402
from sidrift.characterisation import spice  # noqa: E402

VECTORS = 1 << 14

CELLS = {
    "sd_inv":   (("A",),     "Y", "!A",     1.25),
    "sd_nand2": (("A", "B"), "Y", "!(A&B)", 1.88),
    "sd_nor2":  (("A", "B"), "Y", "!(A|B)", 1.88),
    "sd_buf":   (("A",),     "X", "A",      1.88),
    "sd_lhstd": (("A",),     "X", "A",      5.00),
}
LOGIC = ["sd_inv", "sd_nand2", "sd_nor2", "sd_buf"]


# ----------------------------------------------------------------------
# Test library
# ----------------------------------------------------------------------

def liberty_text(name, cells, dont_use=()):
    lines = [f"library ({name}) {{",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1mA";',
             "  capacitive_load_unit (1, pf);"]
    for cell in cells:
        pins, output, function, area = CELLS[cell]
        sense = "positive_unate" if function == "A" else "negative_unate"
        lines += [f"  cell ({cell}) {{", f"    area : {area:g};"]
        if cell in dont_use:
            lines.append("    dont_use : true;")
        for pin in pins:
            lines += [f"    pin ({pin}) {{", "      direction : input;", "      capacitance : 0.002;", "    }"]
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";']
        for pin in pins:
            lines += ["      timing () {",
                      f'        related_pin : "{pin}";',
                      f"        timing_sense : {sense};"]
            lines += [f'        {table} (scalar) {{ values ("0.02"); }}'
                      for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
            lines.append("      }")
        lines += ["    }", "  }"]
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(folder, name, cells, dont_use=()):
    path = folder / f"{name}.lib"
    path.write_text(liberty_text(name, cells, dont_use))
    return path


@pytest.fixture(autouse=True)
def no_terminal(monkeypatch):
    # Drop TERM as a batch job does, the case in which Yosys's abc can hang
    monkeypatch.delenv("TERM", raising=False)


def instances(netlist):
    return {match.group(1) for match in re.finditer(r"^\s*(\S+)\s+\S+\s+\($", netlist.read_text(), re.M)}


# ----------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------

def test_alu_maps_onto_library_cells(tmp_path):
    liberty = write_library(tmp_path, "sidrift_test", LOGIC)
    counts = mapping.map_design(liberty, tmp_path / "map")

    assert set(counts) == set(LOGIC)
    assert sum(counts.values()) > 0
    netlist = tmp_path / "map" / "alu74181_mapped.v"
    assert instances(netlist) <= set(counts)
    assert "$_" not in netlist.read_text()
    log = (tmp_path / "map" / "map.log").read_text()
    assert "Chip area for module '\\alu74181'" in log


def test_dont_use_cell_stays_unmapped(tmp_path):
    cells = LOGIC + ["sd_lhstd"]
    liberty = write_library(tmp_path, "sidrift_test", cells, dont_use=["sd_lhstd"])
    counts = mapping.map_design(liberty, tmp_path / "map")

    assert "sd_lhstd" not in counts
    assert "sd_lhstd" not in instances(tmp_path / "map" / "alu74181_mapped.v")


def test_inverter_only_library_fails(tmp_path):
    liberty = write_library(tmp_path, "sidrift_inv", ["sd_inv"])
    with pytest.raises(mapping.MappingError, match="sidrift_inv.lib"):
        mapping.map_design(liberty, tmp_path / "map")


@pytest.mark.parametrize("garble", ["truncated", "no_colon", "binary"])
def test_garbled_liberty_fails(tmp_path, garble):
    text = liberty_text("sidrift_bad", LOGIC)
    liberty = tmp_path / "sidrift_bad.lib"
    if garble == "truncated":
        liberty.write_text(text[:len(text) // 2])
    elif garble == "no_colon":
        liberty.write_text(text.replace('function : "!(A&B)";', 'function "!(A&B)" ;'))
    else:
        liberty.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(mapping.MappingError, match="sidrift_bad.lib"):
        mapping.map_design(liberty, tmp_path / "map")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="sidrift_none.lib"):
        mapping.map_design(tmp_path / "sidrift_none.lib", tmp_path / "map")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    liberty = write_library(tmp_path, "sidrift_test", LOGIC)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(mapping.MappingError, match="sidrift_test.lib: yosys is not on PATH"):
        mapping.map_design(liberty, tmp_path / "map")


def test_main_exits_one_on_failure(tmp_path, capsys):
    good = write_library(tmp_path, "sidrift_a", LOGIC)
    bad = write_library(tmp_path, "sidrift_b", ["sd_inv"])
    assert mapping.main([str(good), "--out", str(tmp_path / "map")]) == 0
    assert mapping.main([str(good), str(bad), "--out", str(tmp_path / "map")]) == 1

    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert re.match(r"sidrift_a\.lib +pass +sd_inv +\d+ +sd_nand2 +\d+ +sd_nor2 +\d+ +sd_buf +\d+ +total +\d+$", lines[0])
    assert re.match(r"sidrift_b\.lib +FAIL ", lines[2])


# ----------------------------------------------------------------------
# Log and netlist checks
# ----------------------------------------------------------------------

STAT = "6. Printing statistics.\n   Chip area for module '\\alu74181': 171.630000\n"


def test_log_with_stat_passes():
    mapping.scan_log(STAT, "x.lib")


def test_log_buffer_note_fails():
    with pytest.raises(mapping.MappingError, match="cannot detect the buffer gate"):
        mapping.scan_log("ABC: Warnings: genlib library reader cannot detect the buffer gate.\n" + STAT, "x.lib")


def test_log_warning_fails():
    with pytest.raises(mapping.MappingError, match="x.lib: 1 distinct warning lines"):
        mapping.scan_log("Warning: Replacing memory \\m with list of registers.\n" + STAT, "x.lib")


def test_log_without_stat_fails():
    with pytest.raises(mapping.MappingError, match="statistics section missing"):
        mapping.scan_log("5. Executing ABC pass.\n", "x.lib")
    with pytest.raises(mapping.MappingError, match="no chip area"):
        mapping.scan_log("6. Printing statistics.\n", "x.lib")


def netlist_json(folder, types):
    cells = {f"c{k}": {"type": kind} for k, kind in enumerate(types)}
    path = folder / "netlist.json"
    path.write_text(json.dumps({"modules": {"alu74181": {"attributes": {}, "cells": cells}}}))
    return path


@pytest.mark.parametrize("types, message", [
    (["sd_inv", "$_AND_"],   r"not in the library: \$_AND_ x1"),
    (["sd_nor2", "$lut"],    r"not in the library: \$lut x1"),
    (["sd_inv", "sd_lhstd"], r"dont_use cells: sd_lhstd x1"),
    ([],                     r"holds no cells"),
])
def test_netlist_check_fails(tmp_path, types, message):
    cells = {"sd_inv": False, "sd_nand2": False, "sd_nor2": False, "sd_lhstd": True}
    with pytest.raises(mapping.MappingError, match=message):
        mapping.netlist_cells(netlist_json(tmp_path, types), "x.lib", cells)


def test_liberty_scan_reads_dont_use(tmp_path):
    cells = LOGIC + ["sd_lhstd"]
    liberty = write_library(tmp_path, "sidrift_test", cells, dont_use=["sd_lhstd"])
    assert mapping.library_cells(liberty) == {"sd_inv": False, "sd_nand2": False, "sd_nor2": False, "sd_buf": False,
                                              "sd_lhstd": True}


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

def simulate(folder, sources):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    program = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2005", "-o", str(program)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_alu_matches_reference_model(tmp_path):
    cases = ROOT / "tests" / "cases"
    output = simulate(tmp_path, [cases / "alu74181.v", cases / "alu74181_tb.v"])
    assert "FAIL" not in output, output
    passed = re.search(r"^PASS (\d+) checks$", output, re.M)
    assert passed and int(passed.group(1)) > 5 * VECTORS, output


def test_mapped_netlist_matches_rtl(tmp_path):
    liberty = write_library(tmp_path, "sidrift_test", LOGIC)
    mapping.map_design(liberty, tmp_path / "map")

    text, renamed = re.subn(r"^module alu74181\(", "module alu74181_mapped(",
                            (tmp_path / "map" / "alu74181_mapped.v").read_text(), flags=re.M)
    assert renamed == 1
    mapped = tmp_path / "mapped.v"
    mapped.write_text(text)
    bench = tmp_path / "bench.v"
    template = (ROOT / "tests" / "cases" / "alu74181_mapped_tb.v").read_text()
    bench.write_text(spice.fill(template, {"vectors": VECTORS}, "alu74181_mapped_tb.v"))

    models = [ROOT / "cells" / f"{cell}.v" for cell in LOGIC]
    output = simulate(tmp_path, models + [mapping.DESIGN, mapped, bench])
    assert "DIFFERS" not in output, output
    assert f"CHECKED {VECTORS} ERRORS 0" in output.splitlines(), output
