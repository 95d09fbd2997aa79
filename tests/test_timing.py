# ----------------------------------------------------------------------
# test_timing.py  Cost split of a cell job and a method B run
# ----------------------------------------------------------------------

import time

import pytest

from sidrift.characterisation import spice
from sidrift.tools import timing


@pytest.mark.parametrize("name, kind", [
    ("arcs_sd_inv_lo_10y", "arcs"),
    ("arcs_sd_inv_lo_10y_short", "arcs short"),
    ("arcs_sd_inv_lo_10y_whole", "arcs whole"),
    ("study_sd_inv_lo_10y", "study"),
    ("stress_sd_nand2_hi", "stress"),
    ("sweep_pfet_01v8_1p8_0", "sweep"),
])
def test_run_names_split_by_kind(name, kind):
    assert timing.kind_of(name) == kind


def test_run_of_no_known_kind_fails():
    with pytest.raises(timing.TimingError, match="path_sd_lhstd_lo_0 is of no known kind"):
        timing.kind_of("path_sd_lhstd_lo_0")


def test_clock_against_runs_of_known_length(monkeypatch):
    def run(deck, folder, name):
        time.sleep(0.05 if name.startswith("arcs") else 0.02)
        return ""

    monkeypatch.setattr(spice, "run", run)

    def job():
        for name in ("arcs_sd_inv_lo_0", "arcs_sd_inv_lo_0_short", "study_sd_inv_lo_0", "arcs_sd_inv_lo_0"):
            spice.run("", None, name)

    total, spent, counts = timing.measure(job)
    assert spice.run is run
    assert counts == {"arcs": 2, "arcs short": 1, "study": 1}
    assert spent["arcs"] == pytest.approx(0.10, abs=0.02)
    assert spent["study"] == pytest.approx(0.02, abs=0.01)
    assert sum(spent.values()) <= total < sum(spent.values()) + 0.05


def test_clock_restores_the_run_after_a_failure(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "")
    real = spice.run
    with pytest.raises(timing.TimingError):
        timing.measure(lambda: spice.run("", None, "path_x"))
    assert spice.run is real


@pytest.mark.parametrize("option, value", [("--cell", "sd_nokit"), ("--corner", "lo_11y"), ("--pair", "mid")])
def test_unknown_cell_corner_or_pair_fails(root, tmp_path, capsys, option, value):
    code = timing.main(["--config", str(root / "config" / "mission.toml"), "--fit-config",
                        str(root / "config" / "fit.toml"), "--out", str(tmp_path), option, value])
    assert code == 1
    assert "timing:" in capsys.readouterr().err
