# ----------------------------------------------------------------------
# test_kitlib.py  Kit Liberty header, indices and LEF size reader
# ----------------------------------------------------------------------

import os
import re
import time
from pathlib import Path

import pytest

from sidrift import kitlib

CASES = Path(__file__).parent / "cases" / "kitlib"
KIT_FORM = CASES / "kit_form.lib"

TIMING_GRID = ((0.01, 0.1, 1.5), (0.0005, 0.005, 0.05))


def edited(tmp_path, source, *edits, name=None):
    text = source.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / (name or source.name)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, shares, ramp", [
    ("kit_form.lib", (0.5, 0.5, 0.2, 0.8, 1.0), 1 / 0.6),
    ("own_form.lib", (0.5, 0.5, 0.1, 0.9, 1.0), 1 / 0.8),
    ("derated.lib", (0.5, 0.5, 0.3, 0.7, 0.5), 0.5 / 0.4),
])
def test_thresholds_set_the_ramp(name, shares, ramp):
    thresholds = kitlib.header(CASES / name).thresholds
    assert (thresholds.input, thresholds.output, thresholds.slew_lower, thresholds.slew_upper,
            thresholds.slew_derate) == pytest.approx(shares)
    assert thresholds.ramp_per_slew == pytest.approx(ramp)


def test_kit_form_header():
    header = kitlib.header(KIT_FORM)
    assert header.name == "sd_kitform_tt"
    assert header.voltages == {"VGND": 0.0, "LOWLVPWR": 1.8, "VPWR": 1.8}
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 25.0, 1.0)


def test_own_form_header():
    header = kitlib.header(CASES / "own_form.lib")
    assert header.name == "sd_lo_10y"
    assert header.voltages == {"VDDL": 1.2, "VDDH": 1.8, "VSS": 0.0}
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 27.0, 1.0)


def test_header_without_thresholds_is_refused(tmp_path):
    text = re.sub(r".*(threshold_pct|slew_derate).*\n", "", KIT_FORM.read_text())
    path = tmp_path / "kit_form.lib"
    path.write_text(text)
    with pytest.raises(kitlib.KitLibraryError,
                       match=r"kit_form.lib: the library header lacks input_threshold_pct_rise, .*, "
                             r"slew_derate_from_library$"):
        kitlib.header(path)


def test_repeated_equal_value_is_accepted(tmp_path):
    path = edited(tmp_path, KIT_FORM, ("    nom_voltage : 1.8000000000;\n",
                                       "    nom_voltage : 1.8000000000;\n    nom_voltage : 1.80;\n"))
    assert kitlib.header(path).nom_voltage == 1.8


UPPER_RISE = "    slew_upper_threshold_pct_rise :  80.00000000;\n"
UPPER_FALL = "    slew_upper_threshold_pct_fall :  80.00000000;\n"
DERATE     = "    slew_derate_from_library : 1.0000000000;\n"
NOMINAL_V  = "    nom_voltage : 1.8000000000;\n"
LOAD_UNIT  = '    capacitive_load_unit(1.0000000000, "pf");\n'


@pytest.mark.parametrize("edits, message", [
    ([(UPPER_RISE, "")], r"kit_form.lib: the library header lacks slew_upper_threshold_pct_rise$"),
    ([(UPPER_FALL, UPPER_FALL.replace("80", "70"))],
     r"kit_form.lib: slew_upper_threshold_pct_rise 80 and slew_upper_threshold_pct_fall 70 differ"),
    ([(UPPER_FALL, UPPER_FALL.replace("80", "100")), (UPPER_RISE, UPPER_RISE.replace("80", "100"))],
     r"kit_form.lib: slew_upper threshold 1 is not a share between 0 and 1"),
    ([(UPPER_FALL, UPPER_FALL.replace("80", "20")), (UPPER_RISE, UPPER_RISE.replace("80", "20"))],
     r"kit_form.lib: slew thresholds 0.2 and 0.2 do not rise"),
    ([(DERATE, DERATE.replace("1.0", "1.01"))], r"kit_form.lib: slew derate 1.01 is outside \(0, 1\]"),
    ([(DERATE, "")], r"kit_form.lib: the library header lacks slew_derate_from_library"),
    ([('"1ns"', '"1ps"')], r"kit_form.lib: time_unit is '1ps', the grid needs '1ns'"),
    ([('    time_unit : "1ns";\n', "")], r"kit_form.lib: the library header lacks time_unit"),
    ([('"1V"', '"1mV"')], r"kit_form.lib: voltage_unit is '1mV'"),
    ([(LOAD_UNIT, LOAD_UNIT.replace("pf", "ff"))], r"kit_form.lib: capacitive_load_unit is \(1.0, ff\)"),
    ([(LOAD_UNIT, LOAD_UNIT.replace("1.0", "1000.0"))], r"kit_form.lib: capacitive_load_unit is \(1000"),
    ([(LOAD_UNIT, "")], r"kit_form.lib: the library header lacks capacitive_load_unit"),
    ([(NOMINAL_V, "")], r"kit_form.lib: the library header lacks nom_voltage$"),
    ([('    voltage_map("VGND", 0.0000000000);\n', ""), ('    voltage_map("LOWLVPWR", 1.8000000000);\n', ""),
      ('    voltage_map("VPWR", 1.8000000000);\n', "")], r"kit_form.lib: the library header has no voltage_map"),
    ([(NOMINAL_V, NOMINAL_V.replace("1.8", "1.8O"))], r"kit_form.lib: nom_voltage '1.8O000000000' is not a number"),
    ([(NOMINAL_V, NOMINAL_V + "    nom_voltage : 1.9;\n")],
     r"kit_form.lib: nom_voltage 1.9 differs from the earlier 1.8"),
    ([('"LOWLVPWR", 1.8000000000', '"LOWLVPWR", high')], r"kit_form.lib: voltage_map LOWLVPWR 'high' is not a number"),
    ([('    voltage_map("VPWR", 1.8000000000);\n', '    voltage_map("VPWR", 1.8);\n    voltage_map("VPWR", 1.6);\n')],
     r"kit_form.lib: voltage_map VPWR 1.6 differs from the earlier 1.8"),
    ([("1.8000000000;\n    output", "1.8000000000\n    output")], r"kit_form.lib: attribute nom_voltage has no ';'"),
    ([("/* A commented", "/ * A commented")], r"kit_form.lib: an unterminated comment"),
    ([("header } */", "header }")], r"kit_form.lib: an unterminated comment"),
    ([('library ("sd_kitform_tt")', 'cell ("sd_kitform_tt")')], r"kit_form.lib: expected a library group, found cell"),
])
def test_bad_header_is_refused_with_its_file(tmp_path, edits, message):
    path = edited(tmp_path, KIT_FORM, *edits)
    with pytest.raises(kitlib.KitLibraryError, match=message):
        kitlib.header(path)


def test_unclosed_header_is_refused(tmp_path):
    path = edited(tmp_path, CASES / "derated.lib", ("}\n", ""))
    with pytest.raises(kitlib.KitLibraryError, match=r"derated.lib: the library group is not closed"):
        kitlib.header(path)


def test_missing_or_binary_library_is_refused(tmp_path):
    with pytest.raises(kitlib.KitLibraryError, match=r"absent.lib: no such file"):
        kitlib.header(tmp_path / "absent.lib")
    path = tmp_path / "binary.lib"
    path.write_bytes(b"library (x) {\n\xff\xfe\x00}\n")
    with pytest.raises(kitlib.KitLibraryError, match=r"binary.lib: not a text file"):
        kitlib.header(path)


# ----------------------------------------------------------------------
# Timing table indices
# ----------------------------------------------------------------------

def test_timing_groups_share_one_grid():
    assert kitlib.indices(KIT_FORM, "sd_two_arcs") == [TIMING_GRID]


def test_cell_name_is_matched_whole():
    assert kitlib.indices(KIT_FORM, "sd_two_arcs_2") == [((0.02, 0.2, 2.0), (0.001, 0.01, 0.1))]


def test_distinct_grids_come_back_sorted(tmp_path):
    path = edited(tmp_path, KIT_FORM, ('related_pin : "B";', 'related_pin : "B";\n'
                                       '                cell_rise ("del_1_3_3") {\n'
                                       '                    index_1("0.005, 0.1, 1.5");\n'
                                       '                    index_2("0.0005, 0.005, 0.05");\n'
                                       '                }'))
    assert kitlib.indices(path, "sd_two_arcs") == [((0.005, 0.1, 1.5), TIMING_GRID[1]), TIMING_GRID]


TIMING_INDEX = '''                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");'''


@pytest.mark.parametrize("path, cell, message", [
    (KIT_FORM, "sd_two", r"kit_form.lib: no cell sd_two$"),
    (KIT_FORM, "sd_ghost", r"kit_form.lib: no cell sd_ghost$"),
    (KIT_FORM, "sd_tap", r"kit_form.lib: cell sd_tap has no timing table"),
    (CASES / "own_form.lib", "sd_inv", r"own_form.lib: cell_rise of cell sd_inv has no index_1 of its own"),
    (CASES / "absent.lib", "sd_inv", r"absent.lib: no such file"),
])
def test_bad_cell_is_refused(path, cell, message):
    with pytest.raises(kitlib.KitLibraryError, match=message):
        kitlib.indices(path, cell)


@pytest.mark.parametrize("edits, message", [
    ([(TIMING_INDEX, TIMING_INDEX.replace("0.1000000000", "0.1OOOOOOOOO"))],
     r"kit_form.lib: index_1 '0.1OOOOOOOOO' is not a number"),
    ([(TIMING_INDEX, TIMING_INDEX.replace("0.1000000000", "1.5000000000"))],
     r"kit_form.lib: index_1 of cell sd_two_arcs does not rise"),
    ([(TIMING_INDEX, TIMING_INDEX.split("\n")[0])], r"kit_form.lib: cell_fall of cell sd_two_arcs has no index_1"),
    ([('index_2("0.0005000000, 0.0050000000, 0.0500000000");\n                    values("0.01',
       'values("0.01')], r"kit_form.lib: cell_fall of cell sd_two_arcs has no index_2"),
    ([('cell ("sd_tap")', 'cell ("sd_two_arcs")')], r"kit_form.lib: cell sd_two_arcs is defined 2 times"),
    ([("    }\n}\n", "")], r"kit_form.lib: cell sd_tap is not closed"),
])
def test_bad_table_is_refused_with_its_file(tmp_path, edits, message):
    path = edited(tmp_path, KIT_FORM, *edits)
    cell = "sd_tap" if "not closed" in message else "sd_two_arcs"
    with pytest.raises(kitlib.KitLibraryError, match=message):
        kitlib.indices(path, cell)


# ----------------------------------------------------------------------
# LEF sizes
# ----------------------------------------------------------------------

LEF = CASES / "cells.lef"


@pytest.mark.parametrize("macro, area", [("sd_inv", 1.38 * 2.72), ("sd_inv_4", 2.76 * 2.72)])
def test_lef_area(macro, area):
    assert kitlib.lef_area(LEF, macro) == pytest.approx(area)


@pytest.mark.parametrize("edits, macro, message", [
    ([], "sd_ghost", r"cells.lef: no MACRO sd_ghost$"),
    ([], "sd_in", r"cells.lef: no MACRO sd_in$"),
    ([("SIZE 1.380 BY", "SIZE 1.380")], "sd_inv", r"cells.lef:7: cannot read 'SIZE 1.380 2.720 ;'"),
    ([("SIZE 1.380 BY", "SIZE 1.38O BY")], "sd_inv", r"cells.lef:7: cannot read 'SIZE 1.38O BY 2.720 ;'"),
    ([("2.720 ;\n  SITE", "2.720\n  SITE")], "sd_inv", r"cells.lef:7: cannot read 'SIZE 1.380 BY 2.720'"),
    ([("SIZE 1.380 BY", "SIZE 0.000 BY")], "sd_inv", r"cells.lef:7: SIZE 0 BY 2.72 of MACRO sd_inv is empty"),
    ([("  SIZE 1.380 BY 2.720 ;\n", "")], "sd_inv", r"cells.lef:4: MACRO sd_inv has no SIZE"),
    ([("  SITE unithd ;\n", "  SIZE 1.380 BY 2.720 ;\n")], "sd_inv", r"cells.lef:8: MACRO sd_inv repeats SIZE"),
    ([("END sd_inv_4\n", "")], "sd_inv_4", r"cells.lef:18: MACRO sd_inv_4 has no END sd_inv_4"),
    ([("MACRO sd_inv_4", "MACRO sd_inv")], "sd_inv", r"cells.lef:18: MACRO sd_inv is defined again"),
    ([("END sd_inv\n", "")], "sd_inv", r"cells.lef:4: MACRO sd_inv has no END sd_inv before line 17"),
])
def test_bad_lef_is_refused_with_file_and_line(tmp_path, edits, macro, message):
    path = edited(tmp_path, LEF, *edits)
    with pytest.raises(kitlib.KitLibraryError, match=message):
        kitlib.lef_area(path, macro)


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(kitlib.KitLibraryError, match=r"absent.lef: no such file"):
        kitlib.lef_area(tmp_path / "absent.lef", "sd_inv")


# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's Liberty and LEF files cannot be found")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def test_kit_typical_library_and_lef():
    folder = kit_folder()
    start = time.perf_counter()

    header = kitlib.header(folder / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    thresholds = header.thresholds
    assert (thresholds.input, thresholds.output, thresholds.slew_lower, thresholds.slew_upper,
            thresholds.slew_derate) == pytest.approx((0.5, 0.5, 0.2, 0.8, 1.0))
    assert header.voltages["LOWLVPWR"] == 1.8
    assert header.nom_voltage == 1.8

    grids = kitlib.indices(folder / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__inv_1")
    assert len(grids) == 1
    slews = grids[0][0]
    assert (slews[0], slews[-1], len(slews)) == (0.01, 1.5, 7)

    assert kitlib.lef_area(folder / "lef" / "sky130_fd_sc_hd.lef", "sky130_fd_sc_hd__inv_1") == pytest.approx(3.7536)
    assert time.perf_counter() - start < 2.0


@pytest.mark.parametrize("corner, volts, celsius", [
    ("tt_025C_1v80", 1.8, 25.0),
    ("ss_100C_1v60", 1.6, 100.0),
    ("ff_n40C_1v95", 1.95, -40.0),
])
def test_kit_corner_headers(corner, volts, celsius):
    header = kitlib.header(kit_folder() / "lib" / f"sky130_fd_sc_hd__{corner}.lib")
    assert header.name == f"sky130_fd_sc_hd__{corner}"
    assert (header.nom_voltage, header.nom_temperature) == (volts, celsius)
    assert header.thresholds.ramp_per_slew == pytest.approx(1 / 0.6)
