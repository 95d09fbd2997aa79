# ----------------------------------------------------------------------
# test_config.py  Mission configuration checks
# ----------------------------------------------------------------------

import logging
import re
import tomllib

import pytest

from sidrift import config, kit


def write(tmp_path, root, edit):
    text = (root / "config" / "mission.toml").read_text()
    text = edit(text)
    path = tmp_path / "mission.toml"
    path.write_text(text)
    return path


def replace(old, new):
    def edit(text):
        assert old in text, old
        return text.replace(old, new, 1)
    return edit


def test_default_corners_match_the_specification(mission, root):
    limits = tomllib.loads((root / "signoff" / "sidrift.limits.toml").read_text())
    assert [corner.name for corner in mission.corners] == [corner["name"] for corner in limits["corner"]]
    for corner, locked in zip(mission.corners, limits["corner"]):
        assert corner.pair.vddh == locked["vdd"]
        assert corner.pair.vddl == locked["params"]["vddl"]
    assert not mission.extrapolated


def test_times_in_seconds(mission):
    seconds = {time.name: time.seconds for time in mission.times}
    assert seconds["0"] == 0
    assert seconds["1h"] == 3600
    assert seconds["10y"] == pytest.approx(10 * 365.25 * 86400)
    assert seconds["1mo"] == pytest.approx(365.25 * 86400 / 12)


@pytest.mark.parametrize("edit, message", [
    (replace("[process]\n", "[process]\ncolour = 1\n"), "unknown key 'colour' in \\[process\\]"),
    (replace("[process]\n", "speed = 1\n[process]\n"), "unknown key 'speed'"),
    (replace("vddl = 1.2\n", "vddl = 1.6\n"), "VDDL 1.6 V is not below VDDH 1.6 V"),
    (replace("vddh = 1.8\n", "vddh = 1.8011\n"), "unequal swings"),
    (replace("vddh = 1.6\n", "vddh = 1.6011\n"), "unequal swings"),
    (replace('"6mo"', '"-6mo"'), "negative"),
    (replace('"1h"', '"1"'), "has no unit"),
    (replace('"1h"', '"1 fortnight"'), "not a number with unit"),
    (replace('"1y", "2y"', '"2y", "1y"'), "must rise"),
    (replace("[0.01, 0.023", "[0.023, 0.01"), "points must rise"),
    (replace("sd_inv   = [0.0005, 0.00117", "sd_inv   = [0.00117, 0.0005"), "points must rise"),
    (replace("duty      = 0.5", "duty      = 1.0"), "outside"),
    (replace("temperature_c = 75", "temperature_c = \"hot\""), "expected a number"),
    (replace("sd_buf   = 4\n", ""), "no entry for sd_buf"),
    (lambda text: text + "\n[[pair]]\nname = \"lo\"\nvddl = 1.0\nvddh = 1.4\n", "pair names repeat"),
    (lambda text: text.replace("[workload]", "[workload"), "mission.toml"),
])
def test_bad_input_is_refused(tmp_path, root, edit, message):
    with pytest.raises(config.ConfigError, match=message):
        config.load(write(tmp_path, root, edit))


def test_swing_just_inside_tolerance_passes(tmp_path, root):
    path = write(tmp_path, root, replace("vddh = 1.8\n", "vddh = 1.8009\n"))
    assert config.load(path).pairs[1].vddh == 1.8009


def test_vddl_just_below_vddh_passes(tmp_path, root):
    edit = lambda text: replace("vddl = 1.4\n", "vddl = 1.799\n")(replace("vddl = 1.2\n", "vddl = 1.599\n")(text))
    assert config.load(write(tmp_path, root, edit), edges=False).pairs[0].vddl == 1.599

    # The edge file was made at VDDL 1.2 V, so it cannot serve this pair
    with pytest.raises(config.ConfigError, match="was made at VDDL 1.2 V, not 1.599 V"):
        config.load(write(tmp_path, root, edit))


def slew_edit(slew):
    return replace("slew_ns   = 0.05\n", f"slew_ns   = {slew}\n")


def test_workload_slew_just_inside_the_shorter_phase_loads(tmp_path, root):
    # Duty 0.5 of 100 ns: the full ramp, slew / 0.6, must stay below 25 ns
    assert config.load(write(tmp_path, root, slew_edit(14.99))).stress_slew_ns == 14.99


@pytest.mark.parametrize("slew", [15.0, 15.01])
def test_workload_slew_past_the_shorter_phase_is_refused(tmp_path, root, slew):
    with pytest.raises(config.ConfigError, match="does not fit in the shorter phase"):
        config.load(write(tmp_path, root, slew_edit(slew)))


@pytest.mark.parametrize("duty, slew, fits", [(0.8, 5.99, True), (0.8, 6.0, False),
                                              (0.2, 5.99, True), (0.2, 6.0, False)])
def test_workload_slew_fits_the_shorter_phase_at_either_duty(tmp_path, root, duty, slew, fits):
    # Duty 0.8 or 0.2 of 100 ns: the shorter phase is 20 ns, so the ramp must stay below 10 ns
    path = write(tmp_path, root, lambda text: replace("duty      = 0.5", f"duty      = {duty}")(
        slew_edit(slew)(text)))
    if fits:
        assert config.load(path).duty == duty
    else:
        with pytest.raises(config.ConfigError, match="does not fit in the shorter phase"):
            config.load(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(config.ConfigError, match="no such file"):
        config.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("celsius, flagged", [(125.0, False), (125.1, True), (-40.0, False), (-40.1, True)])
def test_ageing_temperature_outside_model_is_flagged(tmp_path, root, caplog, celsius, flagged):
    path = write(tmp_path, root, replace("temperature_c = 75", f"temperature_c = {celsius}"))
    with caplog.at_level(logging.WARNING, logger="sidrift"):
        mission = config.load(path)
    assert mission.extrapolated is flagged
    assert ("model extrapolation" in caplog.text) is flagged
    assert bool(mission.notes) is flagged


def test_unknown_kit_is_refused(monkeypatch):
    with pytest.raises(kit.KitError, match="kit 'nokit' not found"):
        kit.section_lines("nokit", "tt")


def test_unknown_process_section_is_refused(mission):
    with pytest.raises(kit.KitError, match="no process section 'xx'"):
        kit.section_lines(mission.kit, "xx")


def test_section_includes_are_absolute(mission):
    lines = kit.section_lines(mission.kit, mission.section)
    includes = [line for line in lines if line.startswith(".include")]
    assert includes and all(re.match(r"\.include /", line) for line in includes)
    assert not any(line.lower().startswith(".lib") for line in lines)


def test_oxide_thickness_of_the_pfet(mission):
    assert kit.oxide_thickness(mission.kit, "sky130_fd_pr__pfet_01v8") == pytest.approx(4.23e-9)


@pytest.mark.parametrize("values", ["[0.01]", "[1.5]", "[2.0]", "[0.005]"])
def test_added_slew_on_or_outside_the_grid_is_refused(tmp_path, root, values):
    path = write(tmp_path, root, replace("sd_dsls = [0.8, 1.25]", f"sd_dsls = {values}"))
    with pytest.raises(config.ConfigError, match="strictly between"):
        config.load(path)


def test_added_slews_join_the_cell_index(mission):
    assert mission.slews("sd_dsls") == sorted(mission.slews_ns + [0.8, 1.25])
    assert mission.slews("sd_inv") == mission.slews_ns


# ----------------------------------------------------------------------
# Trip points
# ----------------------------------------------------------------------

def test_thresholds_come_from_the_configuration(mission):
    assert (mission.thresholds.input, mission.thresholds.slew_lower, mission.thresholds.slew_upper) == (0.5, 0.2, 0.8)
    assert mission.thresholds.ramp_per_slew == pytest.approx(1 / 0.6)


def test_wider_slew_thresholds_give_a_longer_ramp(tmp_path, root):
    edit = lambda text: replace("slew_lower_pct = 20", "slew_lower_pct = 10")(
        replace("slew_upper_pct = 80", "slew_upper_pct = 90")(text))
    assert config.load(write(tmp_path, root, edit), edges=False).thresholds.ramp_per_slew == pytest.approx(1 / 0.8)

    # Rows of the edge file are normalised between the 20 and 80 % points
    with pytest.raises(config.ConfigError, match="between its slew trip points, not 1"):
        config.load(write(tmp_path, root, edit))


@pytest.mark.parametrize("edit, message", [
    (replace("slew_lower_pct = 20", "slew_lower_pct = 80"), "do not rise"),
    (replace("input_pct      = 50", "input_pct      = 100"), "not a share"),
    (replace("slew_derate    = 1\n", "slew_derate    = 1.01\n"), "outside"),
    (replace("slew_derate    = 1\n", ""), r"\[thresholds\] lacks 'slew_derate'"),
    (replace("[thresholds]", "[limits]"), "unknown key 'limits'"),
])
def test_bad_thresholds_are_refused(tmp_path, root, edit, message):
    with pytest.raises(config.ConfigError, match=message):
        config.load(write(tmp_path, root, edit))


def test_an_edge_file_without_a_row_at_a_grid_slew_is_refused(tmp_path, root):
    edit = replace("slew_ns    = [0.01, 0.023,", "slew_ns    = [0.01, 0.02, 0.023,")
    with pytest.raises(config.ConfigError, match="input edge of pair lo has no row at 0.02 ns"):
        config.load(write(tmp_path, root, edit))


def test_a_missing_edge_file_or_key_is_refused(tmp_path, root):
    edit = replace('input_edge = "config/edge.toml"', 'input_edge = "config/absent.toml"')
    with pytest.raises(config.ConfigError, match="absent.toml: unreadable"):
        config.load(write(tmp_path, root, edit))
    with pytest.raises(config.ConfigError, match=r"\[grid\] lacks 'input_edge'"):
        config.load(write(tmp_path, root, replace('input_edge = "config/edge.toml"\n', "")))

