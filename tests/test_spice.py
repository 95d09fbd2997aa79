# ----------------------------------------------------------------------
# test_spice.py  Deck templates and ngspice runs
# ----------------------------------------------------------------------

import pytest

from sidrift import spice


def test_fill_replaces_every_key():
    assert spice.fill("V1 a 0 {{volts}} ; {{volts}}", {"volts": 1.2}) == "V1 a 0 1.2 ; 1.2"


def test_fill_leaves_ngspice_braces_alone():
    assert spice.fill("{t1+ramp} {{x}}", {"x": 1}) == "{t1+ramp} 1"


def test_missing_value_fails():
    with pytest.raises(spice.SpiceError, match="no value for"):
        spice.fill("{{volts}} {{amps}}", {"volts": 1.2})


def test_unused_value_fails():
    with pytest.raises(spice.SpiceError, match="not used: amps"):
        spice.fill("{{volts}}", {"volts": 1.2, "amps": 1})


def test_missing_template_fails():
    with pytest.raises(spice.SpiceError, match="is missing"):
        spice.template("absent.spice")


def test_ngspice_error_is_reported(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice exited"):
        spice.run("* broken\n.include absent.spice\n.end\n", tmp_path, "broken")


def test_error_lines_are_found():
    output = "Reference value\nError: measure  d1  trig(TRIG) : out of interval\n meas tran d1 failed!\n"
    assert len(spice.errors(output)) == 2


def test_workers_keep_one_folder_each(tmp_path):
    workers = spice.Workers(tmp_path, 2)
    folders = workers.map([lambda folder: folder.name for _ in range(6)])
    assert set(folders) <= {"worker0", "worker1"}
