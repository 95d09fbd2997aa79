# ----------------------------------------------------------------------
# test_spice.py  Deck templates and ngspice runs
# ----------------------------------------------------------------------

import pytest

from sidrift.characterisation import spice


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


# ----------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------

def test_results_come_back_in_job_order_with_one_progress_line_each(tmp_path, caplog):
    workers = spice.Workers(tmp_path, 3)
    jobs = [lambda folder, value=value: (value * value, folder.name) for value in range(5)]
    with caplog.at_level("INFO", logger="sidrift"):
        results = workers.map(jobs, [f"job{value}" for value in range(5)], "cells")
    assert [square for square, _ in results] == [0, 1, 4, 9, 16]
    assert {folder for _, folder in results} <= {"worker0", "worker1", "worker2"}
    lines = [record.getMessage() for record in caplog.records]
    assert len(lines) == 5
    assert lines[-1].startswith("cells 5/5  job")
    assert all(" done  0:0" in line for line in lines)


def test_failed_job_is_raised_and_named_in_progress(tmp_path, caplog):
    def failing(folder):
        raise spice.SpiceError("planted failure")

    workers = spice.Workers(tmp_path, 1)
    with caplog.at_level("INFO", logger="sidrift"):
        with pytest.raises(spice.SpiceError, match="planted failure"):
            workers.map([lambda folder: 1, failing, lambda folder: 3], ["first", "second", "third"])
    assert "jobs 2/3  second failed" in caplog.text


def test_each_reports_every_failure_and_goes_on(tmp_path):
    def failing(folder):
        raise spice.SpiceError("planted failure")

    workers = spice.Workers(tmp_path, 2)
    seen = sorted((index, result, type(error).__name__ if error else None)
                  for index, result, error in workers.each([failing, lambda folder: 2, failing]))
    assert seen == [(0, None, "SpiceError"), (1, 2, None), (2, None, "SpiceError")]
