# ----------------------------------------------------------------------
# test_build.py  Corner outputs, progress and stops
# ----------------------------------------------------------------------

import os
import signal
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty

from sidrift import config
from sidrift.characterisation import build, spice, study

SMALL = "tests/cases/mission_small.toml"
CORNERS = ("lo_0", "lo_10y")
CELLS = ("sd_inv", "sd_nand2")


def command(root, out, *arguments, config_path=SMALL):
    return [sys.executable, "-m", "sidrift", "--config", str(root / config_path), "--out", str(out),
            "--workers", "1", *arguments]


def environment(root):
    return dict(os.environ, PYTHONPATH=str(root / "src"))


def corner_files(out, name):
    return [out / "lib" / f"sidrift_{name}.lib", out / "results" / "shifts" / f"{name}.csv",
            out / "results" / "study" / f"{name}.csv"] + [out / "aged" / name / f"{cell}.spice" for cell in CELLS]


@pytest.fixture(scope="module")
def small_build(tmp_path_factory):
    from conftest import ROOT
    out = tmp_path_factory.mktemp("small")

    # A corner that the configuration does not hold, left from an earlier build
    (out / "lib").mkdir()
    (out / "lib" / "sidrift_lo_5y.lib").write_text("library (sidrift_lo_5y) { }\n")
    (out / "aged" / "lo_5y").mkdir(parents=True)
    result = subprocess.run(command(ROOT, out, "corners"), env=environment(ROOT), cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    return out, result.stderr


# ----------------------------------------------------------------------
# Whole corners
# ----------------------------------------------------------------------

def test_every_corner_writes_its_four_outputs(small_build):
    out, _ = small_build
    for name in CORNERS:
        for path in corner_files(out, name):
            assert path.is_file(), path
    assert not (out / "stage").exists()
    assert sorted(path.name for path in (out / "verilog").glob("*.v")) == ["sd_inv.v", "sd_nand2.v"]


def test_corner_outside_the_configuration_is_removed(small_build):
    out, _ = small_build
    assert not (out / "lib" / "sidrift_lo_5y.lib").exists()
    assert not (out / "aged" / "lo_5y").exists()


def test_one_progress_line_per_cell_and_corner(small_build):
    _, stderr = small_build
    lines = [line for line in stderr.splitlines() if line.startswith("sidrift: cells ")]
    assert len(lines) == len(CORNERS) * len(CELLS)
    assert lines[0].startswith("sidrift: cells 1/4  sd_inv lo_0 done  0:")
    assert lines[-1].startswith("sidrift: cells 4/4  sd_nand2 lo_10y done  ")
    assert "lo_0: 2 cells written" in stderr


def test_study_figures_are_the_liberty_values_at_the_grid_centre(small_build):
    # Centre of the slew grid 0.123 ns; of the sd_inv loads 6.34 fF
    out, _ = small_build
    rows = (out / "results" / "study" / "lo_10y.csv").read_text().splitlines()
    assert rows[0] == "cell,corner,tau_01_ps,tau_10_ps,tau_prop_ps,power_uw"
    cells = {row.split(",")[0]: row.split(",") for row in rows[1:]}
    library = parse_liberty((out / "lib" / "sidrift_lo_10y.lib").read_text())
    cell = [group for group in library.get_groups("cell") if group.args[0] == "sd_inv"][0]
    timing = cell.get_groups("pin")[-1].get_groups("timing")[0]
    rise = timing.get_groups("cell_rise")[0].get_array("values")[1][1] * 1e3
    fall = timing.get_groups("cell_fall")[0].get_array("values")[1][1] * 1e3
    assert float(cells["sd_inv"][2]) == pytest.approx(rise, abs=0.01)
    assert float(cells["sd_inv"][3]) == pytest.approx(fall, abs=0.01)
    assert float(cells["sd_inv"][4]) == pytest.approx((rise + fall) / 2, abs=0.01)
    assert rise != pytest.approx(fall, abs=1.0)
    assert 1.0 < float(cells["sd_inv"][5]) < 10.0


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_bad_configuration_leaves_the_earlier_build_untouched(root, tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text((root / SMALL).read_text().replace('times         = ["0", "10y"]',
                                                      'times         = ["0", "10 years"]'))
    out = tmp_path / "build"
    planted = corner_files(out, "lo_0")
    for path in planted:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("earlier build\n")
    result = subprocess.run(["make", "-s", "libs", f"CONFIG={bad}", f"BUILD={out}"], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not a number with unit" in result.stdout + result.stderr
    for path in planted:
        assert path.read_text() == "earlier build\n", path


def plant_earlier_build(out):
    for path in corner_files(out, "lo_10y"):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("earlier build\n")


def assert_only_lo_0(out):
    for path in corner_files(out, "lo_0"):
        assert path.is_file(), path
    for path in corner_files(out, "lo_10y"):
        assert not path.exists(), path
    assert not (out / "stage").exists()


def signalled_build(root, out, name, trigger):
    """A build that sends itself the signal at the trigger; the exit status of every ngspice run comes back too."""
    plant_earlier_build(out)
    result = subprocess.run([sys.executable, str(root / "tests" / "signal_build.py"), name, trigger,
                             *command(root, out, "corners")[3:]], env=environment(root), cwd=root,
                            capture_output=True, text=True)
    exits = [int(code) for code in result.stdout.split()[1:]]
    return result.returncode, result.stderr, exits


def test_stop_part_way_leaves_only_whole_corners(root, tmp_path):
    out = tmp_path / "build"
    plant_earlier_build(out)
    process = subprocess.Popen(command(root, out, "corners"), env=environment(root), cwd=root,
                               stderr=subprocess.PIPE, text=True)
    seen = []
    for line in process.stderr:
        seen.append(line)
        if "lo_0: 2 cells written" in line:
            process.send_signal(signal.SIGTERM)
            break
    rest = process.stderr.read()
    assert process.wait() == 128 + signal.SIGTERM, "".join(seen) + rest
    assert "stopped by signal SIGTERM" in rest
    assert_only_lo_0(out)


def test_stop_during_a_log_record_is_kept(root, tmp_path):
    out = tmp_path / "build"
    status, stderr, _ = signalled_build(root, out, "SIGTERM", "record")
    assert status == 128 + signal.SIGTERM, stderr[-3000:]
    assert "Logging error" not in stderr
    assert "stopped by signal SIGTERM" in stderr
    assert_only_lo_0(out)


def test_interrupt_ends_the_running_ngspice(root, tmp_path):
    # The ngspice that was running is the last one started and ends on SIGTERM
    out = tmp_path / "build"
    status, stderr, exits = signalled_build(root, out, "SIGINT", "ngspice")
    assert status == 128 + signal.SIGINT, stderr[-3000:]
    assert "stopped by signal SIGINT" in stderr
    assert exits[-1] == -signal.SIGTERM, exits
    assert set(exits[:-1]) == {0}, exits
    assert_only_lo_0(out)


def test_failed_cell_leaves_its_corner_out_and_names_it(root, tmp_path, monkeypatch):
    small = config.load(root / SMALL)
    original = study.power

    def failing(cell, *arguments):
        if cell.name == "sd_nand2" and arguments[2].corner == "lo_10y":
            raise study.StudyError("planted failure")
        return original(cell, *arguments)

    monkeypatch.setattr(study, "power", failing)
    out = tmp_path / "build"
    with pytest.raises(build.BuildError, match=r"1 of 4 cell builds failed, corners not written: lo_10y; "
                                                r"sd_nand2 at lo_10y: planted failure"):
        build.build(small, small.corners, out, spice.Workers(out / "run", 2), everything=True)
    for path in corner_files(out, "lo_0"):
        assert path.is_file(), path
    for path in corner_files(out, "lo_10y"):
        assert not path.exists(), path
    assert not (out / "stage").exists()


def test_corner_without_figures_writes_no_study_table(root, tmp_path):
    small = config.load(root / SMALL)
    out = tmp_path / "build"
    stale = out / "results" / "study" / "lo_10y.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text("earlier build\n")
    from sidrift.characterisation import spice
    build.build(small, [small.corner("lo_10y")], out, spice.Workers(out / "run", 2), figures=False)
    assert (out / "lib" / "sidrift_lo_10y.lib").is_file()
    assert (out / "results" / "shifts" / "lo_10y.csv").is_file()
    assert not stale.exists()
